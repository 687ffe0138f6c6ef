* mim_1to2_small, written by tidegen from its logical view
.subckt mim_1to2_small P1 N1 P2 N2 DUM
XC1A1 P1 N1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1B1 N1 P1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2A1 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2A2 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2B1 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2B2 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD1 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD2 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD3 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD4 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD5 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD6 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD7 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD8 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD9 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD10 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD11 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD12 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD13 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XD14 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends mim_1to2_small
