* hr_clkbuf clock buffers
.subckt hr_clkbuf p1 p2 ph1 ph1b ph2 ph2b vdd vss

* drive ph1, four stages into 8 pF
xa1n n1 p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 6 fF on p1, fanout about 4
xa1p n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three times n, weak ss pfet
xa2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; fanout about 4, s1 included
xa2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; four times n
xa3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; fanout about 6 into a4
xa3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=50.3 ps=50.3 ; five times n, four fingers
xa4n ph1 n3 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=51.5 ps=51.5 ; 1.1 ns fall into 8 pF at tt, six fingers
xa4p ph1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 ad=92.8 as=92.8 pd=331.6 ps=331.6 ; 2 ns rise at ss_cold, twenty fingers

* take ph1b from n2
* It replaces the last two ph1 stages, so it switches with ph1 and not
* after it.
xs1n ph1b n2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18 ; delay of a3 and a4 into 0.1 pF
xs1p ph1b n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 ; three times n

* drive ph2b, three stages into 8 pF
* The first stage is larger than a1, so three stages take as long as the
* four of ph1.
xb1n m1 p2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; about 20 fF on p2, fanout about 5 with s2
xb1p m1 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; four times n
xb2n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; fanout about 6 into b3
xb2p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=50.3 ps=50.3 ; five times n, four fingers
xb3n ph2b m2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=51.5 ps=51.5 ; as a4
xb3p ph2b m2 vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 ad=92.8 as=92.8 pd=331.6 ps=331.6 ; as a4

* take ph2 from m1
xs2n ph2 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; delay of b2 and b3 into 0.15 pF
xs2p ph2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three times n
.ends hr_clkbuf
