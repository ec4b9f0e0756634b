* hr_phasegen phase generator
.subckt hr_phasegen clk_run p1 p2 late vdd vss

* buffer the input
xi0n ckb clk_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, light load on the controller
xi0p ckb clk_run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice n for a centred threshold
xi1n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives three small gates
xi1p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; three times n, weak ss pfet

* delay the W1 fall by about 1 ns
* Keep these stages symmetric and short. A 3 ns low phase of clk_run must
* pass them at ss_cold, and a skewed stage would shorten it by its delay.
xf1n f_1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; l=0.3 gives about 0.25 ns per stage
xf1p f_1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; three times n keeps rise and fall equal at ss
xf2n f_2 f_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xf2p f_2 f_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; as above
xf3n f_3 f_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xf3p f_3 f_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; as above
xf4n f1 f_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as above
xf4p f1 f_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; as above

* trim the W1 rise, fast reset
xs1n s_1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long n sets the slow edge
xs1p s_1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; strong p resets in 0.15 ns
xs2n s1 s_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; strong n resets in 0.1 ns
xs2p s1 s_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long p sets the slow edge

* form W1 from f1 and s1
* Each NAND stack node in this cell has a pfet on the gate of its lower nfet
* and is therefore never left floating. A 1 ns step start-up run at ff_hot put
* the floating g2m at 2.9 V, and no device could discharge it.
xg1na w1b f1 g1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stack of two, doubled
xg1nb g1m s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stack of two, doubled
xg1nc g1m s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only holds g1m at vdd
xg1pa w1b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; one p alone pulls up
xg1pb w1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; one p alone pulls up
xo1n p1 w1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 0.2 ns into the buffer input and wire
xo1p p1 w1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches n at ss

* delay the W2 opening by about 4.5 ns
* The tap must reset within a 3 ns low phase of clk_run. Otherwise a opens
* again at once and W2 leaks out while W1 is low.
xt1n t_1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long n, about 0.5 ns
xt1p t_1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; strong p resets fast
xt2n t_2 t_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; strong n resets fast
xt2p t_2 t_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long p, about 1 ns
xt3n t_3 t_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 1
xt3p t_3 t_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as stage 1
xt4n t_4 t_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 2
xt4p t_4 t_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 2
xt5n t_5 t_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 1
xt5p t_5 t_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as stage 1
xt6n tp t_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 2
xt6p tp t_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 2

* form a, closing with clk_run
* At ss_cold the chain outlasts the high phase, so W2 closes with clk_run
* instead. The delayed W1 fall then keeps the guard at that end.
xgana ab ck gam vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stack of two, doubled
xganb gam tp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stack of two, doubled
xganc gam tp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only holds gam at vdd
xgapa ab ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; one p alone pulls up
xgapb ab tp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; one p alone pulls up
xian a ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives the chain and one NAND
xiap a ab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about twice n

* time the W2 length, about 10 ns
* The skewed stages reset within about 1 ns at tt when a falls, so a short
* low phase of clk_run restarts the full length. Note that at ss_cold the
* reset overtakes the slow edge, and late stays low until clk_run stops high.
xc1n c_1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long n, about 1.5 ns
xc1p c_1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; strong p resets fast
xc2n c_2 c_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; strong n resets fast
xc2p c_2 c_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long p, about 2.5 ns
xc3n c_3 c_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 1
xc3p c_3 c_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as stage 1
xc4n c_4 c_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 2
xc4p c_4 c_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 2
xc5n c_5 c_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 1
xc5p c_5 c_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as stage 1
xc6n lr c_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 2
xc6p lr c_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as stage 2

* square up late
xl1n latb lr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, squares the slow edge
xl1p latb lr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice n
xl2n late latb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives one hd cell input
xl2p late latb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about twice n

* form W2 from a and not late
xg2na w2b a g2m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stack of two, doubled
xg2nb g2m latb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stack of two, doubled
xg2nc g2m latb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only holds g2m at vdd
xg2pa w2b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; one p alone pulls up
xg2pb w2b latb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; one p alone pulls up
xo2n p2 w2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 0.2 ns into the buffer input and wire
xo2p p2 w2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches n at ss
.ends hr_phasegen
