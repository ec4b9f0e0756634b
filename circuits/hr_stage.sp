* hr_stage switched-transfer stage
* Transfers from in to out while out sits low and in high. The gate of the
* transfer device swings between the neighbours in and next, so it sees
* about twice vdd in either state. The kick phase moves the gate against
* the plate at every edge, so the switch is off before the plate moves
* the node away from in.
.subckt hr_stage in out next nwell plate kick vss wt=10 wn=1 wp=1 wk=7

* transfer capacitor, 4 x 0.97 pF
* The met3 bottom plate faces the clock line, so its stray loads the buffer
* and not the node.
xct1 out plate sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 3.9 pF keeps N/(f C) near 50 kOhm
xct2 out plate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xct3 out plate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xct4 out plate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cbot plate vss 32f ; estimated wire load: MIM bottom plate to substrate
cnode out vss 10f ; estimated wire load: top-plate strap and gate wiring

* transfer switch and its gate driver
* The p-well sits on in, the lowest terminal outside the transfer window.
xmt out gate in in sky130_fd_pr__nfet_g5v0d10v5 w={wt} l=0.5 ad={wt*0.5} as={wt*0.5} pd={2*wt+1} ps={2*wt+1} ; about 300 Ohm at 2.4 V drive, tau near 1 ns with C_T
xmn gate out in in sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.5} as={wn*0.5} pd={2*wn+1} ps={2*wn+1} ; wins against the pull-up while every node sits high
xmp gate out next nwell sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.5} as={wp*0.5} pd={2*wp+1} ps={2*wp+1} ; charges the gate in about 2 ns, little crowbar at -vdd

* gate kick
xck gate kick sky130_fd_pr__cap_mim_m3_1 w={wk} l={wk} ; 0.1 pF at wk=7, four times the gate load
cbk kick vss 2f ; estimated wire load: bottom plate of the kick capacitor

* well junctions
* One deep n-well tub on nwell holds the p-well and the pull-up. Its
* junctions are estimated capacitances: the kit's well diodes stalled
* ngspice's time step in this circuit (see the design notes).
cpw in nwell 36f ; estimated wire load: p-well to deep n-well, 15 x 8 um
cdnw nwell vss 50f ; estimated wire load: deep n-well tub with its ring, 20 x 14 um
.ends hr_stage
