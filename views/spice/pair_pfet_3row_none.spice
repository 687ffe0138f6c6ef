* pair_pfet_3row_none, written by tidegen from its logical view
.subckt pair_pfet_3row_none DA DB GA GB S B
XD1F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD1F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD1F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD1F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD1F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD1F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD1F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD1F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD2F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD2F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD2F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD2F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD2F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD2F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD2F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD2F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA1F1 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA1F2 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA1F3 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA1F4 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA1F5 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA1F6 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA1F7 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA1F8 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA2F1 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA2F2 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA2F3 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA2F4 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA2F5 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA2F6 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA2F7 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA2F8 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB1F1 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB1F2 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB1F3 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB1F4 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB1F5 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB1F6 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB1F7 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB1F8 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB2F1 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB2F2 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB2F3 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB2F4 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB2F5 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB2F6 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB2F7 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB2F8 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD3F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD3F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD3F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD3F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD3F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD3F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD3F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD3F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD4F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD4F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD4F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD4F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD4F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD4F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD4F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD4F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD5F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD5F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD5F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD5F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD5F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD5F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD5F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD5F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB3F1 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB3F2 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB3F3 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB3F4 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB3F5 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB3F6 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB3F7 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB3F8 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB4F1 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB4F2 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB4F3 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB4F4 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB4F5 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB4F6 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB4F7 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB4F8 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD6F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD6F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD6F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD6F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD6F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD6F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD6F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD6F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD7F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD7F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD7F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD7F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD7F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD7F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD7F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD7F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA3F1 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA3F2 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA3F3 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA3F4 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA3F5 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA3F6 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA3F7 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA3F8 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA4F1 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA4F2 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA4F3 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA4F4 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA4F5 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA4F6 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA4F7 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA4F8 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD8F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD8F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD8F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD8F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD8F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD8F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD8F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD8F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD9F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD9F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD9F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD9F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD9F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD9F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD9F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD9F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD10F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD10F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD10F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD10F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD10F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD10F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD10F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD10F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA5F1 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA5F2 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA5F3 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA5F4 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA5F5 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA5F6 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA5F7 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA5F8 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA6F1 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA6F2 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA6F3 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA6F4 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA6F5 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA6F6 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA6F7 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XA6F8 DA GA S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB5F1 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB5F2 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB5F3 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB5F4 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB5F5 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB5F6 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB5F7 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB5F8 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB6F1 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB6F2 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB6F3 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB6F4 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB6F5 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB6F6 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB6F7 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XB6F8 DB GB S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD11F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD11F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD11F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD11F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD11F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD11F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD11F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD11F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD12F1 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD12F2 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD12F3 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD12F4 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD12F5 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD12F6 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD12F7 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
XD12F8 S S S B sky130_fd_pr__pfet_01v8 w=1.11 l=0.205
.ends pair_pfet_3row_none
