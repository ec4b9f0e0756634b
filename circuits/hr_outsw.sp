* hr_outsw output transfer switch
.subckt hr_outsw n4 n3 vpump vwell ph2 vss

* output switch
xmo vpump gout n4 vwell sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41 ; 500 Ohm at -2.4 V, tau 2 ns in the 25 ns W1-low window

* gate driver
* ph2 lifts the gate as n4 falls at the start of W2, before the weak
* pull-up can, so vpump does not flow back into n4.
xmn gout n4 n3 n3 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; pulls the gate to n3 while n4 is high
xmp gout n4 vwell vwell sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; keeper to the well, sees only -vdd
xck gout ph2 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 ; 0.15 pF, four times the gate load
cbot ph2 vss 3f ; estimated wire load: bottom plate of the kick capacitor

* well selector, higher of n4 and vpump
xwa vwell vpump n4 vwell sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; only charges the well
xwb vwell n4 vpump vwell sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; only charges the well

* well junctions
* Estimated capacitances, as in hr_stage.
cpw n3 vwell 8f ; estimated wire load: p-well of the driver nfet
cdnw vwell vss 45f ; estimated wire load: tub of the switch, driver and selector
.ends hr_outsw
