* hoist_rail top level
.subckt hoist_rail clk en vout vdd vss

* control and clocking
xctrl clk en late clk_run dis dis_b vdd vss hr_ctrl
xphase clk_run p1 p2 late vdd vss hr_phasegen
xbuf p1 p2 ph1 ph1b ph2 ph2b vdd vss hr_clkbuf

* pump
* Odd plates ride on W1 and even plates on W2 inverted, so W1 high with W2
* low lifts every node and no stage transfers.
xs1 vdd n1 n2 n2 ph1 ph1b vss hr_stage wt=10 wk=7
xs2 n1 n2 n3 n3 ph2b ph2 vss hr_stage wt=10 wk=7
xs3 n2 n3 n4 n4 ph1 ph1b vss hr_stage wt=10 wk=7
xs4 n3 n4 vpump vwell ph2b ph2 vss hr_stage wt=30 wk=11
xout n4 n3 vpump vwell ph2 vss hr_outsw

* output
xfilt vpump vout vss hr_filter
xdis vpump vout dis vdd vss hr_discharge
.ends hoist_rail
