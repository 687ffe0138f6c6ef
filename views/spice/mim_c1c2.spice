* mim_c1c2, written by tidegen from its logical view
.subckt mim_c1c2 P1 N1 P2 N2 DUM
XC1A1 P1 N1 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC1A2 P1 N1 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC1A3 P1 N1 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC1B1 N1 P1 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC1B2 N1 P1 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC1B3 N1 P1 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2A1 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2A2 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2A3 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2A4 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2A5 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2A6 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2B1 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2B2 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2B3 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2B4 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2B5 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2B6 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD1 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD2 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD3 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD4 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD5 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD6 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD7 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD8 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD9 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD10 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD11 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD12 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD13 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD14 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD15 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD16 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD17 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD18 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD19 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD20 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD21 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XD22 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
.ends mim_c1c2
