* substrate ties as the extraction writes them under an n-well
.subckt tied DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
Cw4 B untied_substrate 30e-15
Cw5 DA untied_substrate 0.3e-15
Cw6 DB untied_substrate 0.2e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends tied

* wiring resistance
.subckt wiring DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
R0 DA DA__1 12.5
Cw4 DA__1 S 1e-15
.ends wiring
