* pair_nfet_interdigitated, written by tidegen from its logical view
.subckt pair_nfet_interdigitated DA DB GA GB S B
XD1F1 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD1F2 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD1F3 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD1F4 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA1F1 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA1F2 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA1F3 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA1F4 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB1F1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB1F2 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB1F3 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB1F4 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB2F1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB2F2 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB2F3 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB2F4 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA2F1 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA2F2 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA2F3 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA2F4 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB3F1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB3F2 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB3F3 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB3F4 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA3F1 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA3F2 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA3F3 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA3F4 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA4F1 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA4F2 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA4F3 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XA4F4 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB4F1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB4F2 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB4F3 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB4F4 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD2F1 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD2F2 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD2F3 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XD2F4 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends pair_nfet_interdigitated
