* trim_dac, written by tidegen from its connection table and those of its parts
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
