* pair_nfet_l018, written by tidegen from its logical view
.subckt pair_nfet_l018 DA DB GA GB S B
XD1F1 S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XA1F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XB1F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XB2F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XA2F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XB3F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XA3F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XA4F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XB4F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XD2F1 S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
.ends pair_nfet_l018
