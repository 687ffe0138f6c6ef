* pair_pfet_2row, written by tidegen from its logical view
.subckt pair_pfet_2row DA DB GA GB S B
XD1F1 S S S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD1F2 S S S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA1F1 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA1F2 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB1F1 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB1F2 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB2F1 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB2F2 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA2F1 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA2F2 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD2F1 S S S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD2F2 S S S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD3F1 S S S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD3F2 S S S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB3F1 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB3F2 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA3F1 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA3F2 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA4F1 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XA4F2 DA GA S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB4F1 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XB4F2 DB GB S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD4F1 S S S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XD4F2 S S S B sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends pair_pfet_2row
