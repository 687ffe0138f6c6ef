* nfet_f2_none, written by tidegen from its logical view
.subckt nfet_f2_none D G S B
XM1F1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM1F2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2F1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2F2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends nfet_f2_none
