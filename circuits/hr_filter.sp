* hr_filter ripple filter
.subckt hr_filter vpump vout vss

* reservoir at vpump, 4 x 2.5 pF
* Each cycle's packet lands here, so the resistor carries only the average
* current. The met3 bottom plate sits on vss.
xcf1 vpump vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4 ; 10 pF gives about 20 mVpp at vpump for 4 uA
xcf2 vpump vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xcf3 vpump vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
xcf4 vpump vss sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4

* series resistor
xrf vpump vout vss sky130_fd_pr__res_xhigh_po w=1 l=9.5 ; 20 kOhm, pole with 300 pF near 26 kHz, 80 mV drop at 4 uA
.ends hr_filter
