* pair_pfet_inner_dummy, written by tidegen from its logical view
.subckt pair_pfet_inner_dummy DA DB GA GB S B
XD1F1 S S S B sky130_fd_pr__pfet_01v8 w=1 l=0.3
XA1F1 DA GA S B sky130_fd_pr__pfet_01v8 w=1 l=0.3
XB1F1 DB GB S B sky130_fd_pr__pfet_01v8 w=1 l=0.3
XB2F1 DB GB S B sky130_fd_pr__pfet_01v8 w=1 l=0.3
XA2F1 DA GA S B sky130_fd_pr__pfet_01v8 w=1 l=0.3
XD2F1 S S S B sky130_fd_pr__pfet_01v8 w=1 l=0.3
XB3F1 DB GB S B sky130_fd_pr__pfet_01v8 w=1 l=0.3
XA3F1 DA GA S B sky130_fd_pr__pfet_01v8 w=1 l=0.3
XA4F1 DA GA S B sky130_fd_pr__pfet_01v8 w=1 l=0.3
XB4F1 DB GB S B sky130_fd_pr__pfet_01v8 w=1 l=0.3
XD3F1 S S S B sky130_fd_pr__pfet_01v8 w=1 l=0.3
.ends pair_pfet_inner_dummy
