* one value in several notations, and a card on two lines
.subckt suffixes DA DB
+ GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4f
Cw1 DB S 4.0FF
Cw2 GA B 0.002p
Cw3 GB
+ B 2000a
Cw4 DA B 1.5e-15
Cw5 DB B .0000000015u
Cw6 GA S 0.8f
Cw7 GB S 8E-16
.ends
.end
