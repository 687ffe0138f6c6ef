* nfet_w042_l018_upper_pins, written by tidegen from its logical view
.subckt nfet_w042_l018_upper_pins D G S B
XM1F1 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM1F2 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM1F3 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends nfet_w042_l018_upper_pins
