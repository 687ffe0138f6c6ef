* mirror_nfet_none, written by tidegen from its logical view
.subckt mirror_nfet_none G D2 S B
XD1F1 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2U1F1 D2 G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2U2F1 D2 G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1U1F1 G G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2U3F1 D2 G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2U4F1 D2 G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD2F1 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends mirror_nfet_none
