* hr_clkbuf clock buffers and kick drivers
.subckt hr_clkbuf p1 p2 ph1 ph2b ko ke kob vdd vss

* delay the plates by about 4 ns
* The plates lag the kick phases, so every transfer gate is kicked off at
* least 1 ns before the plate beside it moves.
xd1 d1b p1 vdd vss hr_clkbuf_delay
xd2 d2b p2 vdd vss hr_clkbuf_delay

* drive the odd plates (ph1), two stages
xp1an p1m d1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout about 4 into the last stage
xp1ap p1m d1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice n
xp1bn ph1 p1m vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 ns into 0.3 pF of plate stray at ss_cold
xp1bp ph1 p1m vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice n

* drive the even plates (ph2b), inverted
xp2an p2m d2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as ph1
xp2ap p2m d2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as ph1
xp2bn p2bm p2m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; third stage makes the inversion
xp2bp p2bm p2m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice n
xp2cn ph2b p2bm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as ph1
xp2cp ph2b p2bm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as ph1

* open the kick windows once the plates have moved
* A window opens when the delayed plate has moved and closes with the
* undelayed phase, so it starts after the plate edge and ends one plate
* delay before the next one, at every corner. A low phase of clk_run cut
* short by a disable ends before the plate moves and never opens it.
xs1 ph1s ph1 vdd vss hr_clkbuf_inv
xs1b ph1t ph1s vdd vss hr_clkbuf_inv
xno xo p1 ph1t vdd vss hr_clkbuf_nor
xi2 p2n p2 vdd vss hr_clkbuf_inv
xs2 ph2s ph2b vdd vss hr_clkbuf_inv
xs2b ph2t ph2s vdd vss hr_clkbuf_inv
xne xe p2n ph2t vdd vss hr_clkbuf_nor
xio xon xo vdd vss hr_clkbuf_inv

* kick phases, 0 to 2 x vdd
xko xo ko vbst vdd vss hr_clkbuf_kick
xke xe ke vbst vdd vss hr_clkbuf_kick
xkob xon kob vbst vdd vss hr_clkbuf_kick

* double vdd for the kick drivers
xdbl p1 vbst vdd vss hr_clkbuf_doubler
.ends hr_clkbuf

* delay, about 3.5 ns
* Fourteen short inverters with 1.5 um of pfet each. An RC delay of poly and
* MIM ramped so slowly at ss_cold that the plates lagged by 8 ns, and a
* runt through it at a disable stalled ngspice's time step.
.subckt hr_clkbuf_delay y a vdd vss
xi1 m1 a vdd vss hr_clkbuf_dinv
xi2 m2 m1 vdd vss hr_clkbuf_dinv
xi3 m3 m2 vdd vss hr_clkbuf_dinv
xi4 m4 m3 vdd vss hr_clkbuf_dinv
xi5 m5 m4 vdd vss hr_clkbuf_dinv
xi6 m6 m5 vdd vss hr_clkbuf_dinv
xi7 m7 m6 vdd vss hr_clkbuf_dinv
xi8 m8 m7 vdd vss hr_clkbuf_dinv
xi9 m9 m8 vdd vss hr_clkbuf_dinv
xi10 m10 m9 vdd vss hr_clkbuf_dinv
xi11 m11 m10 vdd vss hr_clkbuf_dinv
xi12 m12 m11 vdd vss hr_clkbuf_dinv
xi13 m13 m12 vdd vss hr_clkbuf_dinv
xi14 y m13 vdd vss hr_clkbuf_dinv
.ends hr_clkbuf_delay

* delay inverter, about 0.25 ns
.subckt hr_clkbuf_dinv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; twice minimum length sets the delay
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; balanced edges at ss
.ends hr_clkbuf_dinv

* inverter
.subckt hr_clkbuf_inv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice n
.ends hr_clkbuf_inv

* two-input nor
* The stack node m is tied to a rail in every state. Left floating, it rang
* to 4 V in trapezoidal steps, which the 1.8 V stress row read.
.subckt hr_clkbuf_nor y a b vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; stack of two, four times n
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; stack of two, four times n
xnm m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, ties m low while a holds the upper pfet off
.ends hr_clkbuf_nor

* kick driver, output 0 to vbst
* The kick swings 2 x vdd, so this driver uses g5v0d10v5 devices, the only
* ones outside the 1.8 V set in the buffers. A cascoded 1.8 V driver with
* wells tied to its sources stalled ngspice's time step in start-up.
.subckt hr_clkbuf_kick x o vbst vdd vss
xi xb x vdd vss hr_clkbuf_inv

* shift into the vbst domain
xna la x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 ; beats its pfet fivefold at ss_cold with vdd on its gate
xnb lb xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 ; as na
xpa la lb vbst vbst sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 ; cross-coupled load, sets the kick's falling edge
xpb lb la vbst vbst sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 ; as pa

* drive the kick line
xpo o la vbst vbst sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 ; 1 ns into 30 fF at ss_cold
xno o la vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; pulls the kick down in 0.5 ns
.ends hr_clkbuf_kick

* voltage doubler
* Cross-coupled, so every device sees at most vdd. The pfets share an
* n-well that follows the higher flying node. The nfets sit in a p-well on
* vdd inside a tub on vdd, so no junction forward-biases while vbst is
* still low.
.subckt hr_clkbuf_doubler c vbst vdd vss
xic cb c vdd vss hr_clkbuf_inv
xid cbb cb vdd vss hr_clkbuf_inv
xdan ca cbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 ns into the flying capacitor's plate
xdap ca cbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice n
xdbn cbx cb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as ca
xdbp cbx cb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as ca

* flying capacitors and reservoir
xfa a ca sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 0.97 pF, 0.1 V droop at 100 fC a cycle
xfb b cbx sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; as a
xres1 vbst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 2 x 0.97 pF reservoir
xres2 vbst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* switches
xna a b vdd vdd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; refills a from vdd while b is high
xnb b a vdd vdd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; refills b from vdd while a is high
xpa a b vbst nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; passes a to vbst while a is high
xpb b a vbst nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; passes b to vbst while b is high
xwa nw b a nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; n-well to a while a is higher
xwb nw a b nw sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; n-well to b while b is higher

* well junctions
* Estimated areas.
xjpn vdd vdd hr_pw2dn area=16 perim=16 ; switch nfets' p-well, 4 x 4 um, in a tub on vdd
xjtn vss vdd hr_ps2dn area=40 perim=26 ; that tub
xjtp vss nw hr_ps2dn area=40 perim=26 ; pfets' n-well
.ends hr_clkbuf_doubler
