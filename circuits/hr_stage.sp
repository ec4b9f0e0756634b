* hr_stage switched-transfer stage
* Five transistors. The transfer nfet carries the charge from in to out. Its
* gate rests at in, held there by m1 from the stage's own node, and is
* lifted about twice vdd by the guarded kick phase for the transfer step
* alone, so both state-10 windows and the parked state find it off with its
* gate driven. The study's cell drives its devices straight from the clocks;
* here they float at k x vdd, so the clock reaches the gate through a
* capacitor, and m2 holds the gate up from the node above during the step.
.subckt hr_stage in out above plate kick tub vss wt=4

* transfer capacitor, 4 x 0.97 pF
xct1 out plate sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 3.9 pF keeps N/(f C) near 50 kOhm
xct2 out plate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xct3 out plate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xct4 out plate sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* charge carriers
* The p-well sits on in, the lower terminal outside the transfer step. A
* selector that moved it to the lower of in and out floated while neither
* of its devices conducted and stalled ngspice (see the design notes).
xmt out gate in in sky130_fd_pr__nfet_g5v0d10v5 w={wt} l=0.5 ad={wt*0.5} as={wt*0.5} pd={2*wt+1} ps={2*wt+1} ; 1 to 2 kOhm at 1.5 to 2.3 V of drive, near 5 ns with C_T
xmd out in in in sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; start-up bypass, conducts only while out lies a threshold below in

* gate drivers
xm1 gate out in in sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; pulls the gate to in within 1 ns once out rises
xm2 gate out above tub sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; weak keeper: at l=4 it lifted the gate 0.6 V in a transfer step, and the falling kick left the device on
xmc in in gate in sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; clamp, keeps the gate within a threshold of in
xck gate kick sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; 25 fF, three times the gate, so a 2 x vdd kick lifts it about 1.8 V
.ends hr_stage
