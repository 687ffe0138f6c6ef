* mirror_nfet_rows_none, written by tidegen from its logical view
.subckt mirror_nfet_rows_none G D2 S B
XD1F1 B B B B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2U1F1 D2 G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1U1F1 G G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2F1 B B B B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD3F1 B B B B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2U2F1 D2 G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD4F1 B B B B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD5F1 B B B B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends mirror_nfet_rows_none
