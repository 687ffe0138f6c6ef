* pair_nfet_w042_none, written by tidegen from its logical view
.subckt pair_nfet_w042_none DA DB GA GB S B
XD1F1 S S S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA2F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2F1 S S S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD3F1 S S S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB3F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA3F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA4F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB4F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD4F1 S S S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pair_nfet_w042_none
