* top cell of the stress reader case
.subckt top_cell in out vdd hv params: gain=1
x2 in mid stage
xp out mid hv nw sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 ; minimum length of the 5 V gate
xc mid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF node load
rm hv mid 20k
rw hv nw 1k
.ends top_cell
