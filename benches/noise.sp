* noise: output noise from 20 Hz to 20 kHz with the phases parked, an estimate from .noise

* includes
.include circuits/hoist_rail.sp

* options
.options num_threads=1

* sources
* en high with the clock held high parks the phases with W1 high and W2 low,
* so the discharge devices are off and no fully-on nfet_g5v0d10v5 sits in
* the path to vout.
vdd vdd 0 dc {vdd} ac 1
vclk clk_src 0 {vdd}
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 1k

* device under test and the sensor's bias node
xdut clk en vout vdd 0 hoist_rail
cload vout 0 300p

* lone filter resistor
* Its noise is checked first, because ngspice may treat the kit's
* res_xhigh_po body as a silent behavioural resistor.
vrt rt_in 0 dc 0 ac 1
xrt rt_in rt 0 sky130_fd_pr__res_xhigh_po w=1 l=9.5
crt rt 0 1p

.control
* check that the filter resistor makes noise
* 4kTR of 20 kOhm is 18 nV per root hertz, 0.55 uVrms from 100 Hz to 1 kHz.
noise v(rt) vrt dec 10 100 1k
setplot noise2
let rf_uvrms = onoise_total*1e6
echo "rf_check_uvrms = $&rf_uvrms"

noise v(vout) vdd dec 50 20 20k
setplot noise4
let vnoise = onoise_total*1e6
if rf_uvrms > 0.1
  echo "vnoise_uvrms = $&vnoise"
  echo "estimate: ngspice has no periodic noise analysis, so this is the parked circuit's noise"
else
  echo "Error: the kit's res_xhigh_po made no noise, so vnoise_uvrms would omit the filter resistor ($&vnoise uVrms without it)"
end
.endc
.end
