* test cell with one cross-coupled latch (n1, n2), a one-way buffer (n2 to n3) and a pass device
.subckt oxs_test_latch IN VGND VNB VPB VPWR OUT
X0 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 VGND n2 m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 m1 VPWR n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 VPWR n2 m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 m2 VGND n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X8 IN VPWR n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 OUT n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 OUT n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends oxs_test_latch
