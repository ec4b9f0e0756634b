* cells of the stress reader case
.subckt stage a y
xn y a n1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, size is not judged here
xd n1 y sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4 $ 1 um2 clamp
r1 n1 0 10k
.ends stage
