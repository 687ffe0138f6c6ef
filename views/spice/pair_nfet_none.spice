* pair_nfet_none, written by tidegen from its logical view
.subckt pair_nfet_none DA DB GA GB S B
XD1F1 S S S B sky130_fd_pr__nfet_01v8 w=2 l=1
XA1F1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=1
XB1F1 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=1
XB2F1 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=1
XA2F1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=1
XD2F1 S S S B sky130_fd_pr__nfet_01v8 w=2 l=1
XD3F1 S S S B sky130_fd_pr__nfet_01v8 w=2 l=1
XB3F1 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=1
XA3F1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=1
XA4F1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=1
XB4F1 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=1
XD4F1 S S S B sky130_fd_pr__nfet_01v8 w=2 l=1
.ends pair_nfet_none
