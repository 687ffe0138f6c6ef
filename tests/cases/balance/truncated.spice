* a complete cell
.subckt whole DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
.ends whole

* a cell cut off before its end
.subckt cut DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
Cw4 DA DB 1e-15
