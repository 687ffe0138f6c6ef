* mirror_pfet_none, written by tidegen from its logical view
.subckt mirror_pfet_none G D2 S B
XD1F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=1
XD1F2 B B B B sky130_fd_pr__pfet_01v8 w=1 l=1
XM1U1F1 G G S B sky130_fd_pr__pfet_01v8 w=1 l=1
XM1U1F2 G G S B sky130_fd_pr__pfet_01v8 w=1 l=1
XM2U1F1 D2 G S B sky130_fd_pr__pfet_01v8 w=1 l=1
XM2U1F2 D2 G S B sky130_fd_pr__pfet_01v8 w=1 l=1
XD2F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=1
XD2F2 B B B B sky130_fd_pr__pfet_01v8 w=1 l=1
XD3F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=1
XD3F2 B B B B sky130_fd_pr__pfet_01v8 w=1 l=1
XM1U2F1 G G S B sky130_fd_pr__pfet_01v8 w=1 l=1
XM1U2F2 G G S B sky130_fd_pr__pfet_01v8 w=1 l=1
XM2U2F1 D2 G S B sky130_fd_pr__pfet_01v8 w=1 l=1
XM2U2F2 D2 G S B sky130_fd_pr__pfet_01v8 w=1 l=1
XD4F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=1
XD4F2 B B B B sky130_fd_pr__pfet_01v8 w=1 l=1
.ends mirror_pfet_none
