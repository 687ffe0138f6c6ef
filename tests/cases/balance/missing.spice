* Written by make_cases.py in this folder
* no capacitor on DA
.subckt bare_da DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DB S 4e-15
Cw1 DB B 3e-15
Cw2 GA S 2e-15
Cw3 GB S 2e-15
Cw4 GA B 2.5e-15
Cw5 GB B 2.5e-15
Cw6 DB GB 0.5e-15
Cw7 DB GA 0.05e-15
Cw8 GA GB 1e-15
Cw9 DB wd 5e-15
Cw10 GA wg 4e-15
Cw11 GB wg 4e-15
Cw12 S B 6e-15
.ends bare_da

* no capacitor on DB
.subckt bare_db DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DA B 3e-15
Cw2 GA S 2e-15
Cw3 GB S 2e-15
Cw4 GA B 2.5e-15
Cw5 GB B 2.5e-15
Cw6 DA GA 0.5e-15
Cw7 DA GB 0.05e-15
Cw8 GA GB 1e-15
Cw9 DA wd 5e-15
Cw10 GA wg 4e-15
Cw11 GB wg 4e-15
Cw12 S B 6e-15
.ends bare_db

* no capacitor on GA
.subckt bare_ga DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GB S 2e-15
Cw5 GB B 2.5e-15
Cw6 DB GB 0.5e-15
Cw7 DA GB 0.05e-15
Cw8 DA DB 1e-15
Cw9 DA wd 5e-15
Cw10 DB wd 5e-15
Cw11 GB wg 4e-15
Cw12 S B 6e-15
.ends bare_ga

* no capacitor on GB
.subckt bare_gb DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 2e-15
Cw5 GA B 2.5e-15
Cw6 DA GA 0.5e-15
Cw7 DB GA 0.05e-15
Cw8 DA DB 1e-15
Cw9 DA wd 5e-15
Cw10 DB wd 5e-15
Cw11 GA wg 4e-15
Cw12 S B 6e-15
.ends bare_gb

* no capacitor on S
.subckt bare_s DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA B 3e-15
Cw1 DB B 3e-15
Cw2 GA B 2.5e-15
Cw3 GB B 2.5e-15
Cw4 DA GA 0.5e-15
Cw5 DB GB 0.5e-15
Cw6 DA GB 0.05e-15
Cw7 DB GA 0.05e-15
Cw8 DA DB 1e-15
Cw9 GA GB 1e-15
Cw10 DA wd 5e-15
Cw11 DB wd 5e-15
Cw12 GA wg 4e-15
Cw13 GB wg 4e-15
.ends bare_s

* no capacitor on B
.subckt bare_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 GA S 2e-15
Cw3 GB S 2e-15
Cw4 DA GA 0.5e-15
Cw5 DB GB 0.5e-15
Cw6 DA GB 0.05e-15
Cw7 DB GA 0.05e-15
Cw8 DA DB 1e-15
Cw9 GA GB 1e-15
Cw10 DA wd 5e-15
Cw11 DB wd 5e-15
Cw12 GA wg 4e-15
Cw13 GB wg 4e-15
.ends bare_b

* GB is no port
.subckt no_port_gb DA DB GA S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 2e-15
Cw5 GB S 2e-15
Cw6 GA B 2.5e-15
Cw7 GB B 2.5e-15
Cw8 DA GA 0.5e-15
Cw9 DB GB 0.5e-15
Cw10 DA GB 0.05e-15
Cw11 DB GA 0.05e-15
Cw12 DA DB 1e-15
Cw13 GA GB 1e-15
Cw14 DA wd 5e-15
Cw15 DB wd 5e-15
Cw16 GA wg 4e-15
Cw17 GB wg 4e-15
Cw18 S B 6e-15
.ends no_port_gb
