* pfet_f2_none, written by tidegen from its logical view
.subckt pfet_f2_none D G S B
XM1F1 D G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XM1F2 D G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends pfet_f2_none
