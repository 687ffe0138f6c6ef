* biquad, written by tidegen from its connection table and those of its parts
.subckt ota2_tails G D2 D3 D4 D5 S B
XD1F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U1F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U1F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U2F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U3F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U2F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U3F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U4F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U4F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U5F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM5U1F1 D5 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U5F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U6F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XD2F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XD3F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XD4F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U6F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U7F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U7F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U8F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM4U1F1 D4 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U8F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM1U1F1 G G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U9F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM4U2F1 D4 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U9F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U10F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U10F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U11F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XD5F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XD6F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XD7F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U11F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U12F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM5U2F1 D5 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U12F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U13F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U13F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U14F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U15F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U14F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U15F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U16F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM3U16F1 D3 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XD8F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
.ends ota2_tails

.subckt ota2_pair DA DB GA GB S B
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
.ends ota2_pair

.subckt ota2_cmfb DA DB GA GB S B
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
.ends ota2_cmfb

.subckt ota2_loads G D2 D3 S B
XD1F1 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD1F2 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD1F3 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U1F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U1F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U1F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U2F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U2F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U2F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U3F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U3F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U3F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U1F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U1F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U1F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U4F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U4F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U4F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM1U1F1 G G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM1U1F2 G G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM1U1F3 G G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U2F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U2F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U2F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U3F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U3F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U3F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U4F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U4F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U4F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD2F1 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD2F2 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD2F3 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD3F1 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD3F2 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD3F3 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U5F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U5F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U5F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U6F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U6F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U6F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U7F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U7F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U7F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM1U2F1 G G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM1U2F2 G G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM1U2F3 G G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U5F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U5F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U5F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U8F1 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U8F2 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM3U8F3 D3 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U6F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U6F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U6F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U7F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U7F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U7F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U8F1 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U8F2 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XM2U8F3 D2 G S B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD4F1 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD4F2 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
XD4F3 B B B B sky130_fd_pr__pfet_01v8 w=3.4 l=1
.ends ota2_loads

.subckt ota2_cc P1 N1 P2 N2 DUM
XC1A1 P1 N1 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XC1B1 N1 P1 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XC2A1 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XC2B1 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD1 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD2 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD3 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD4 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD5 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD6 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD7 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD8 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD9 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD10 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD11 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XD12 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
.ends ota2_cc

.subckt ota2 INP1 INN1 INP2 INN2 OUTP OUTN VCM NB FIX VDD VSS
Xtails NB TAIL1 TAIL2 CT1 CT2 VSS VSS ota2_tails
Xpair1 OUTN OUTP INP1 INN1 TAIL1 VSS ota2_pair
Xpair2 OUTN OUTP INP2 INN2 TAIL2 VSS ota2_pair
Xcmfb1 VDD FIX OUTP VCM CT1 VSS ota2_cmfb
Xcmfb2 VDD FIX OUTN VCM CT2 VSS ota2_cmfb
Xloads FIX OUTN OUTP VDD VDD ota2_loads
Xcompensation OUTP FIX OUTN FIX VDD ota2_cc
.ends ota2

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

.subckt trim_dac_ref G D2 S B
XD1F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U1F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U2F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U3F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U4F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U5F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U6F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD2F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD3F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD4F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U7F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U8F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U9F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U10F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U11F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U12F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U1F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD5F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD6F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U13F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U14F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U15F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U16F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U17F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U2F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U3F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD7F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD8F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U4F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U5F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U6F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U18F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U7F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U8F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U9F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD9F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD10F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U10F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U11F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U19F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U20F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U21F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U22F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U23F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD11F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD12F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U12F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U24F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U25F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U26F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U27F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U28F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U29F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD13F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD14F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD15F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U30F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U31F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U32F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U33F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U34F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U35F1 G G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD16F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
.ends trim_dac_ref

.subckt trim_dac_bits G D1 D2 D3 D4 D5 S B
XD1F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD2F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U1F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U2F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U3F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U1F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM3U1F1 D3 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD3F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD4F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD5F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM4U1F1 D4 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U4F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U5F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U6F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM3U2F1 D3 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM4U2F1 D4 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U7F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD6F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD7F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U8F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM4U3F1 D4 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM4U4F1 D4 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM1U1F1 D1 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM4U5F1 D4 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM4U6F1 D4 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U9F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD8F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD9F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U10F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM4U7F1 D4 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM3U3F1 D3 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U11F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U12F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U13F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM4U8F1 D4 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD10F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD11F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD12F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XM3U4F1 D3 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM2U2F1 D2 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U14F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U15F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XM5U16F1 D5 G S B sky130_fd_pr__nfet_01v8 w=2 l=4
XD13F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
XD14F1 B B B B sky130_fd_pr__nfet_01v8 w=2 l=4
.ends trim_dac_bits

.subckt trim_dac_switch12 D G S B
XM1F1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F3 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F4 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F5 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F6 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F7 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F8 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F9 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F10 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F11 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F12 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends trim_dac_switch12

.subckt trim_dac_switch1 D G S B
XM1F1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends trim_dac_switch1

.subckt trim_dac_switch2 D G S B
XM1F1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends trim_dac_switch2

.subckt trim_dac_switch4 D G S B
XM1F1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F3 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F4 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends trim_dac_switch4

.subckt trim_dac_switch8 D G S B
XM1F1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F3 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F4 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F5 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F6 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F7 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F8 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends trim_dac_switch8

.subckt trim_dac_switch16 D G S B
XM1F1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F3 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F4 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F5 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F6 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F7 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F8 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F9 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F10 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F11 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F12 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F13 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F14 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F15 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM1F16 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends trim_dac_switch16

.subckt trim_dac_sum G D2 S B
XD1F1 B B B B sky130_fd_pr__pfet_01v8 w=2 l=2
XM1U1F1 G G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM1U2F1 G G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM1U3F1 G G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM1U4F1 G G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM2U1F1 D2 G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM2U2F1 D2 G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM2U3F1 D2 G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM2U4F1 D2 G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XD2F1 B B B B sky130_fd_pr__pfet_01v8 w=2 l=2
XD3F1 B B B B sky130_fd_pr__pfet_01v8 w=2 l=2
XM2U5F1 D2 G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM2U6F1 D2 G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM2U7F1 D2 G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM2U8F1 D2 G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM1U5F1 G G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM1U6F1 G G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM1U7F1 G G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XM1U8F1 G G S B sky130_fd_pr__pfet_01v8 w=2 l=2
XD4F1 B B B B sky130_fd_pr__pfet_01v8 w=2 l=2
.ends trim_dac_sum

.subckt trim_dac_sinks G D1 D2 S B
XD1F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U1F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM1U1F1 D1 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM1U2F1 D1 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XM2U2F1 D2 G S B sky130_fd_pr__nfet_01v8 w=5 l=1
XD2F1 B B B B sky130_fd_pr__nfet_01v8 w=5 l=1
.ends trim_dac_sinks

.subckt trim_dac IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NB FIX1 FIX2 VDD VSS
Xreference IREF CB VSS VSS trim_dac_ref
Xbits IREF C0 C1 C2 C3 C4 VSS VSS trim_dac_bits
Xswitch_base SUM VDD CB VSS trim_dac_switch12
Xswitch0 SUM TRIM0 C0 VSS trim_dac_switch1
Xswitch1 SUM TRIM1 C1 VSS trim_dac_switch2
Xswitch2 SUM TRIM2 C2 VSS trim_dac_switch4
Xswitch3 SUM TRIM3 C3 VSS trim_dac_switch8
Xswitch4 SUM TRIM4 C4 VSS trim_dac_switch16
Xsum SUM NB VDD VDD trim_dac_sum
Xsinks NB FIX1 FIX2 VSS VSS trim_dac_sinks
.ends trim_dac

.subckt biquad_caps P1 N1 P2 N2 DUM
XC1A1 P1 N1 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC1A2 P1 N1 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC1A3 P1 N1 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC1B1 N1 P1 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC1B2 N1 P1 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC1B3 N1 P1 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2A1 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2A2 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2A3 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2A4 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2A5 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2A6 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2A7 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2A8 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2A9 P2 N2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2B1 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2B2 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2B3 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2B4 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2B5 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2B6 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2B7 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2B8 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XC2B9 N2 P2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD1 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD2 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD3 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD4 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD5 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD6 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD7 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD8 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD9 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD10 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD11 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD12 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD13 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD14 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD15 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD16 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD17 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD18 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD19 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD20 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD21 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD22 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD23 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD24 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
XD25 DUM DUM sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
.ends biquad_caps

.subckt biquad INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
Xota1 INP INN OUTN OUTP HPP HPN VCM NB FIX1 VDD VSS ota2
Xota2 BPP BPN HPN HPP HPP HPN VCM NB FIX2 VDD VSS ota2
Xota3 HPN HPP BPP BPN VCM NB VDD VSS ota1
Xota4 BPN BPP OUTP OUTN VCM NB VDD VSS ota1
Xdac IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NB FIX1 FIX2 VDD VSS trim_dac
Xcapacitors BPP BPN OUTP OUTN VSS biquad_caps
.ends biquad
