* Written by make_cases.py in this folder
* DA total and its B side 3.04 % apart, A larger
.subckt past_total_d_a DA DB GA GB S B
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
Cw15 DB wd 4.58808e-15
Cw16 GA wg 4e-15
Cw17 GB wg 4e-15
Cw18 S B 6e-15
.ends past_total_d_a

* DA total and its B side 3.04 % apart, B larger
.subckt past_total_d_b DA DB GA GB S B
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
Cw14 DA wd 4.58808e-15
Cw15 DB wd 5e-15
Cw16 GA wg 4e-15
Cw17 GB wg 4e-15
Cw18 S B 6e-15
.ends past_total_d_b

* GA total and its B side 3.04 % apart, A larger
.subckt past_total_g_a DA DB GA GB S B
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
Cw17 GB wg 3.69448e-15
Cw18 S B 6e-15
.ends past_total_g_a

* GA total and its B side 3.04 % apart, B larger
.subckt past_total_g_b DA DB GA GB S B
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
Cw16 GA wg 3.69448e-15
Cw17 GB wg 4e-15
Cw18 S B 6e-15
.ends past_total_g_b

* DA-S and its B side 3.04 % apart, A larger
.subckt past_ds_a DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 3.8784e-15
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
.ends past_ds_a

* DA-S and its B side 3.04 % apart, B larger
.subckt past_ds_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 3.8784e-15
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
.ends past_ds_b

* GA-S and its B side 3.04 % apart, A larger
.subckt past_gs_a DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 2e-15
Cw5 GB S 1.9392e-15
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
.ends past_gs_a

* GA-S and its B side 3.04 % apart, B larger
.subckt past_gs_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 1.9392e-15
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
.ends past_gs_b

* DA-B and its B side 3.04 % apart, A larger
.subckt past_db_a DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 2.9088e-15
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
.ends past_db_a

* DA-B and its B side 3.04 % apart, B larger
.subckt past_db_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 2.9088e-15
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
.ends past_db_b

* GA-B and its B side 3.04 % apart, A larger
.subckt past_gb_a DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 2e-15
Cw5 GB S 2e-15
Cw6 GA B 2.5e-15
Cw7 GB B 2.424e-15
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
.ends past_gb_a

* GA-B and its B side 3.04 % apart, B larger
.subckt past_gb_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 2e-15
Cw5 GB S 2e-15
Cw6 GA B 2.424e-15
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
.ends past_gb_b

* DA total and its B side 2.96 % apart, A larger
.subckt inside_total_d_a DA DB GA GB S B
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
Cw15 DB wd 4.59892e-15
Cw16 GA wg 4e-15
Cw17 GB wg 4e-15
Cw18 S B 6e-15
.ends inside_total_d_a

* DA total and its B side 2.96 % apart, B larger
.subckt inside_total_d_b DA DB GA GB S B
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
Cw14 DA wd 4.59892e-15
Cw15 DB wd 5e-15
Cw16 GA wg 4e-15
Cw17 GB wg 4e-15
Cw18 S B 6e-15
.ends inside_total_d_b

* GA total and its B side 2.96 % apart, A larger
.subckt inside_total_g_a DA DB GA GB S B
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
Cw17 GB wg 3.70252e-15
Cw18 S B 6e-15
.ends inside_total_g_a

* GA total and its B side 2.96 % apart, B larger
.subckt inside_total_g_b DA DB GA GB S B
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
Cw16 GA wg 3.70252e-15
Cw17 GB wg 4e-15
Cw18 S B 6e-15
.ends inside_total_g_b

* DA-S and its B side 2.96 % apart, A larger
.subckt inside_ds_a DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 3.8816e-15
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
.ends inside_ds_a

* DA-S and its B side 2.96 % apart, B larger
.subckt inside_ds_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 3.8816e-15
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
.ends inside_ds_b

* GA-S and its B side 2.96 % apart, A larger
.subckt inside_gs_a DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 2e-15
Cw5 GB S 1.9408e-15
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
.ends inside_gs_a

* GA-S and its B side 2.96 % apart, B larger
.subckt inside_gs_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 1.9408e-15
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
.ends inside_gs_b

* DA-B and its B side 2.96 % apart, A larger
.subckt inside_db_a DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 2.9112e-15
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
.ends inside_db_a

* DA-B and its B side 2.96 % apart, B larger
.subckt inside_db_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 2.9112e-15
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
.ends inside_db_b

* GA-B and its B side 2.96 % apart, A larger
.subckt inside_gb_a DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 2e-15
Cw5 GB S 2e-15
Cw6 GA B 2.5e-15
Cw7 GB B 2.426e-15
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
.ends inside_gb_a

* GA-B and its B side 2.96 % apart, B larger
.subckt inside_gb_b DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 4e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 2e-15
Cw5 GB S 2e-15
Cw6 GA B 2.426e-15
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
.ends inside_gb_b

* DA-S 3.04 % apart, GA-B 2 % apart
.subckt worst_ds DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 3.8784e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 2e-15
Cw5 GB S 2e-15
Cw6 GA B 2.5e-15
Cw7 GB B 2.45e-15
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
.ends worst_ds

* DA-S 2 % apart, GA-B 3.04 % apart
.subckt worst_gb DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 4e-15
Cw1 DB S 3.92e-15
Cw2 DA B 3e-15
Cw3 DB B 3e-15
Cw4 GA S 2e-15
Cw5 GB S 2e-15
Cw6 GA B 2.5e-15
Cw7 GB B 2.424e-15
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
.ends worst_gb
