* pair_pfet_w0425_l0155, written by tidegen from its logical view
.subckt pair_pfet_w0425_l0155 DA DB GA GB S B
XD1F1 S S S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
XA1F1 DA GA S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
XB1F1 DB GB S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
XB2F1 DB GB S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
XA2F1 DA GA S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
XD2F1 S S S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
XD3F1 S S S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
XB3F1 DB GB S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
XA3F1 DA GA S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
XA4F1 DA GA S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
XB4F1 DB GB S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
XD4F1 S S S B sky130_fd_pr__pfet_01v8 w=0.425 l=0.155
.ends pair_pfet_w0425_l0155
