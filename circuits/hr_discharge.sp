* hr_discharge output pull-down
.subckt hr_discharge vpump vout dis vdd vss

* pull-downs
* Sized at ss_cold, where dis reaches only 1.1 V. About 10 uA per unit W/L
* there with 5 V on the drain.
xmv vout dis vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11 ; W/L 10 empties 300 pF from 5.5 V in about 20 us
xmp vpump dis vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; W/L 2 for the 10 pF reservoir

* well junctions
* Estimated capacitances, as in hr_stage.
cdnw vdd vss 15f ; estimated wire load: deep n-well tub on vdd
.ends hr_discharge
