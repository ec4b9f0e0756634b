* steady: output, supply current, efficiency and ripple at 4 uA into 300 pF over 200 cycles

* includes
.include circuits/hoist_rail.sp
.include build/save/steady.sp
.save i(vdd)
.param i_load=4u
.include benches/preset.sp

* options
* Ripple and drift lie far below the default tolerance on a 5 V node, so
* reltol is 1e-6. The shunt lets the operating point converge with floating
* stage nodes.
.options num_threads=1 rshunt=1e12 reltol=1e-6

* sources
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k

* device under test, the sensor's bias node and a 4 uA sink
xdut clk en vout vdd 0 hoist_rail
cload vout 0 300p
iload vout 0 {i_load}

.control
tran 1n 10u

* output and supply over the last 50 cycles
meas tran vout_v avg v(vout) from=7.5u to=10u
meas tran idd avg i(vdd) from=7.5u to=10u
let idd_ua = -idd*1e6
let efficiency_pct = 100*vout_v*4u/(v(vdd)[0]*(-idd))

* drift between the first and the last of the last 50 cycles
meas tran v_early avg v(vout) from=7.5u to=7.55u
meas tran v_late avg v(vout) from=9.95u to=10u
let drift_mv = abs(v_late-v_early)*1e3
let preset_err_mv = abs(v(vout)[0]-v_late)*1e3

* ripple within each of the last 10 cycles
let ripple = 0
let k = 0
while k < 10
  let t1 = 9.5u+k*50n
  let t2 = t1+50n
  meas tran pp pp v(vout) from=$&t1 to=$&t2
  if pp > ripple
    let ripple = pp
  end
  let k = k+1
end
let ripple_uvpp = ripple*1e6

echo "vout_v = $&vout_v"
echo "idd_ua = $&idd_ua"
echo "efficiency_pct = $&efficiency_pct"
echo "drift_mv = $&drift_mv"
echo "preset_err_mv = $&preset_err_mv"
echo "ripple_uvpp = $&ripple_uvpp"
write steady.raw
.endc
.end
