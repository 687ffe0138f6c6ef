* mirror_nfet_1to6, written by tidegen from its logical view
.subckt mirror_nfet_1to6 G D2 S B
XD1F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=1
XD1F2 B B B B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U1F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U1F2 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U2F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U2F2 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U3F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U3F2 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM1U1F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM1U1F2 G G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U4F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U4F2 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U5F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U5F2 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U6F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2U6F2 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=1
XD2F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=1
XD2F2 B B B B sky130_fd_pr__nfet_01v8 w=2 l=1
.ends mirror_nfet_1to6
