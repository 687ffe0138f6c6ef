* mirror_pfet_1to4_3rows_none, written by tidegen from its logical view
.subckt mirror_pfet_1to4_3rows_none G D2 S B
XD1F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XD2F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XM2U1F1 D2 G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XD3F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XD4F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XD5F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XM2U2F1 D2 G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XM1U1F1 G G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XM2U3F1 D2 G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XD6F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XD7F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XD8F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XM2U4F1 D2 G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XD9F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=0.5
XD10F1 B B B B sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends mirror_pfet_1to4_3rows_none
