* stress measurement against ngspice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option seed=1

* stage with a 1.8 V device and a diode
.subckt leaf a y
xn y a n1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum length
xd n1 y sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4 ; 1 um2 clamp
r1 n1 0 10k
ib n1 0 pwl(0 0 11n 0 12n 200u 14n 200u 15n 0)
.ends

* high-voltage output device
.subckt top in out hv
x2 in mid leaf
xp out mid hv hv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum length
rm hv mid 20k
.ends

vhv hv 0 pwl(0 0 10n 3.3 20n 3.3)
vin in 0 pwl(0 0 5n 1.8 15n -0.3 20n 1.0)
x1 in out hv top
rl out 0 50k

.control
save all
tran 0.1n 20n
write stress.raw
set filetype=ascii
write stress_ascii.raw

* print reference maxima
let lv_dg = vecmax(abs(v(x1.mid) - v(in)))
let lv_ds = vecmax(abs(v(x1.mid) - v(x1.x2.n1)))
let lv_db = vecmax(abs(v(x1.mid)))
let lv_gs = vecmax(abs(v(in) - v(x1.x2.n1)))
let lv_gb = vecmax(abs(v(in)))
let lv_sb = vecmax(abs(v(x1.x2.n1)))
let pfet_src = (v(out) gt v(hv)) * v(out) + (v(out) le v(hv)) * v(hv)
let hv_gsrc = vecmax(abs(v(x1.mid) - pfet_src))
let hv_ds = vecmax(abs(v(out) - v(hv)))
let fwd_nbs = vecmax(-v(x1.x2.n1))
let fwd_nbd = vecmax(-v(x1.mid))
let fwd_pdb = vecmax(v(out) - v(hv))
let fwd_diode = vecmax(v(x1.x2.n1) - v(x1.mid))
print lv_dg lv_ds lv_db lv_gs lv_gb lv_sb hv_gsrc hv_ds
print fwd_nbs fwd_nbd fwd_pdb fwd_diode
.endc
.end
