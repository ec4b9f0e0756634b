* Cell library for the netlister tests

.subckt cell_nand2b A_N B VGND VNB VPB VPWR Y
X0 VPWR A_N a_1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VGND A_N a_1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y a_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y a_1 a_2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 a_2 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt cell_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt cell_buf A VGND VNB VPB VPWR
+ X
Xfirst A VGND VNB VPB VPWR a_1 cell_inv
Xsecond a_1 VGND VNB VPB VPWR X cell_inv
.ends

.subckt cell_tie VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
