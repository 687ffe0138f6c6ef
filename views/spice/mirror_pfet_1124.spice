* mirror_pfet_1124, written by tidegen from its logical view
.subckt mirror_pfet_1124 G D1 D2 D3 D4 S B
XD1F1 B B B B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XD1F2 B B B B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM4U1F1 D4 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM4U1F2 D4 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM3U1F1 D3 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM3U1F2 D3 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM4U2F1 D4 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM4U2F2 D4 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM1U1F1 D1 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM1U1F2 D1 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XD2F1 B B B B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XD2F2 B B B B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XD3F1 B B B B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XD3F2 B B B B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM2U1F1 D2 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM2U1F2 D2 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM4U3F1 D4 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM4U3F2 D4 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM3U2F1 D3 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM3U2F2 D3 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM4U4F1 D4 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XM4U4F2 D4 G S B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XD4F1 B B B B sky130_fd_pr__pfet_01v8 w=1.5 l=1
XD4F2 B B B B sky130_fd_pr__pfet_01v8 w=1.5 l=1
.ends mirror_pfet_1124
