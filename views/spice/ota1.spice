* ota1, written by tidegen from its connection table and those of its parts
.subckt ota1_tails G D2 D3 D4 S B
XD1F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U1F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U2F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U3F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U4F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U1F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM4U1F1 D4 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U5F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XD2F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XD3F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U6F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U7F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U8F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM1U1F1 G G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U9F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U10F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U11F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XD4F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XD5F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U12F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM4U2F1 D4 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U2F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U13F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U14F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U15F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U16F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XD6F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
.ends ota1_tails

.subckt ota1_pair DA DB GA GB S B
XD1F1 S S S B sky130_fd_pr__nfet_01v8 w=3 l=1
XA1F1 DA GA S B sky130_fd_pr__nfet_01v8 w=3 l=1
XB1F1 DB GB S B sky130_fd_pr__nfet_01v8 w=3 l=1
XB2F1 DB GB S B sky130_fd_pr__nfet_01v8 w=3 l=1
XA2F1 DA GA S B sky130_fd_pr__nfet_01v8 w=3 l=1
XD2F1 S S S B sky130_fd_pr__nfet_01v8 w=3 l=1
XD3F1 S S S B sky130_fd_pr__nfet_01v8 w=3 l=1
XB3F1 DB GB S B sky130_fd_pr__nfet_01v8 w=3 l=1
XA3F1 DA GA S B sky130_fd_pr__nfet_01v8 w=3 l=1
XA4F1 DA GA S B sky130_fd_pr__nfet_01v8 w=3 l=1
XB4F1 DB GB S B sky130_fd_pr__nfet_01v8 w=3 l=1
XD4F1 S S S B sky130_fd_pr__nfet_01v8 w=3 l=1
.ends ota1_pair

.subckt ota1_cmfb DA DB GA GB S B
XD1F1 S S S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
XA1F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
XB1F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
XB2F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
XA2F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
XD2F1 S S S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
XD3F1 S S S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
XB3F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
XA3F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
XA4F1 DA GA S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
XB4F1 DB GB S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
XD4F1 S S S B sky130_fd_pr__nfet_01v8 w=0.75 l=1
.ends ota1_cmfb

.subckt ota1_loads G D2 D3 S B
XD1F1 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD1F2 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD1F3 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U1F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U1F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U1F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U2F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U2F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U2F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U1F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U1F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U1F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD2F1 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD2F2 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD2F3 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD3F1 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD3F2 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD3F3 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U2F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U2F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U2F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM1U1F1 G G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM1U1F2 G G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM1U1F3 G G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U3F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U3F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U3F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD4F1 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD4F2 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD4F3 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD5F1 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD5F2 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD5F3 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U4F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U4F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U4F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U3F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U3F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U3F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U4F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U4F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U4F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD6F1 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD6F2 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD6F3 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
.ends ota1_loads

.subckt ota1_cc P1 N1 P2 N2 DUM
XC1A1 P1 N1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1B1 N1 P1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2A1 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2B1 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD1 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD2 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD3 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD4 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD5 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD6 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD7 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD8 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD9 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD10 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD11 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XD12 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends ota1_cc

.subckt ota1 INP INN OUTP OUTN VCM NB VDD VSS
Xtails NB TAIL CT1 CT2 VSS VSS ota1_tails
Xpair OUTN OUTP INP INN TAIL VSS ota1_pair
Xcmfb1 VDD PG OUTP VCM CT1 VSS ota1_cmfb
Xcmfb2 VDD PG OUTN VCM CT2 VSS ota1_cmfb
Xloads PG OUTN OUTP VDD VDD ota1_loads
Xcompensation OUTP PG OUTN PG VDD ota1_cc
.ends ota1
