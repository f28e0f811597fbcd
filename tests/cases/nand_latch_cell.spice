* test cell whose latch (n1, n2) closes through a NAND of n2 and the side pin EN, with a one-way buffer (n2 to n3)
.subckt oxs_test_nand_latch IN EN VGND VNB VPB VPWR OUT
X0 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X2 VGND EN m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 m1 n2 m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 m2 VPWR n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X5 VPWR n2 m3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 m3 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 m3 VGND n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X10 IN VPWR n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 OUT n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 OUT n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends oxs_test_nand_latch
