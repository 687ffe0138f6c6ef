* a cell without its end
.subckt open DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
Cw4 DA DB 1e-15

* a complete cell after it
.subckt after DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
.ends after
