* mirror_nfet_matched, written by tidegen from its logical view
.subckt mirror_nfet_matched G D2 D3 D4 S B
XD1F1 B B B B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM3U1F1 D3 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM2U1F1 D2 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM4U1F1 D4 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM4U2F1 D4 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM3U2F1 D3 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM1U1F1 G G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM4U3F1 D4 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM4U4F1 D4 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XD2F1 B B B B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XD3F1 B B B B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM4U5F1 D4 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM4U6F1 D4 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM1U2F1 G G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM3U3F1 D3 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM4U7F1 D4 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM4U8F1 D4 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM2U2F1 D2 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XM3U4F1 D3 G S B sky130_fd_pr__nfet_01v8 w=4 l=2.5
XD4F1 B B B B sky130_fd_pr__nfet_01v8 w=4 l=2.5
.ends mirror_nfet_matched
