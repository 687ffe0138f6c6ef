* mirror_nfet_2to4_3rows, written by tidegen from its logical view
.subckt mirror_nfet_2to4_3rows G D2 S B
XD1F1 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1U1F1 G G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2U1F1 D2 G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD2F1 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD3F1 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2U2F1 D2 G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2U3F1 D2 G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD4F1 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD5F1 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2U4F1 D2 G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1U2F1 G G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD6F1 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends mirror_nfet_2to4_3rows
