* Written by make_cases.py in this folder
* GA-S and GB-S under 1.7 fF, 0.051 fF apart, A larger
.subckt small_past_a DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 1e-15
Cw5 GB S 0.949e-15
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
.ends small_past_a

* GA-S and GB-S under 1.7 fF, 0.051 fF apart, B larger
.subckt small_past_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 0.949e-15
Cw5 GB S 1e-15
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
.ends small_past_b

* GA-S and GB-S under 1.7 fF, 0.049 fF apart, A larger
.subckt small_inside_a DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 1e-15
Cw5 GB S 0.951e-15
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
.ends small_inside_a

* GA-S and GB-S under 1.7 fF, 0.049 fF apart, B larger
.subckt small_inside_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 0.951e-15
Cw5 GB S 1e-15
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
.ends small_inside_b

* GA-S and GB-S 3.05 % apart but only 0.0305 fF
.subckt small_floor DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 1e-15
Cw5 GB S 0.9695e-15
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
.ends small_floor

* GA-S over 1.7 fF, GB-S under, 0.051 fF apart
.subckt straddle_a DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 1.72e-15
Cw5 GB S 1.669e-15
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
.ends straddle_a

* GB-S over 1.7 fF, GA-S under, 0.051 fF apart
.subckt straddle_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 1.669e-15
Cw5 GB S 1.72e-15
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
.ends straddle_b
