* stress reader case with two equal cells
.subckt cell d g s
xl d g s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum length
xh d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum length
xd 0 d sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4 ; 1 um2 clamp
.ends
xa da ga sa cell
xb db gb sb cell
.end
