* Flat netlist in the form of Magic's extraction, with round figures at tt (2 fF/um2, 0.15 um edge):
* a 4.85 um unit is 50 fF, 9.85 um 200 fF and 9.85 x 4.85 um 100 fF.
* BP: 400 MIM and 10 across, BPP 100 and BPN 300 to ground, 485 fF in all.
* LP: 200 MIM and 20 across, OUTP 150 and OUTN 75 to ground, 270 fF in all.
* HP: 5 across, 150 on each wire to ground, 80 fF in all.
.subckt biquad INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
X0 HPP INP xota1/tail VSS sky130_fd_pr__nfet_01v8 ad=0.42 pd=3.28 as=0.795 ps=6.53 w=3 l=1
X1 HPN INN xota1/tail VSS sky130_fd_pr__nfet_01v8
+ ad=0.42 pd=3.28 as=0.795 ps=6.53 w=3 l=1
X2 BPP HPN xota3/tail VSS sky130_fd_pr__nfet_01v8 ad=0.42 pd=3.28 as=0.795 ps=6.53 w=3 l=1
X3 VDD xota3/pg BPN VDD sky130_fd_pr__pfet_01v8 ad=0.476 pd=3.68 as=0.476 ps=3.68 w=3.4 l=1
X4 OUTP BPN xota4/tail VSS sky130_fd_pr__nfet_01v8 ad=0.42 pd=3.28 as=0.795 ps=6.53 w=3 l=1
X5 BPP BPN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X6 BPN BPP sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X7 BPP xota3/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X8 xota3/pg BPN sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X9 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 l=4.85 w=9.85
X10 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 l=9.85 w=4.85
X11 OUTP xota4/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X12 OUTN xota4/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X13 HPP xota1/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X14 HPP xota2/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X15 xota1/pg HPN sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X16 HPN xota2/pg sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X17 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
Cw0 BPP BPN 1e-14
Cw1 BPP VSS 2e-14
Cw2 BPP VDD 1.5e-14
Cw3 BPP VCM 5e-15
Cw4 BPP IREF 2e-15
Cw5 BPP xota3/pg 8e-15
Cw6 BPN VSS 1.2e-13
Cw7 BPN VDD 8e-14
Cw8 BPN a_1520_880# 5e-14
Cw9 BPP HPP 3e-15
Cw10 BPN HPN 4e-15
Cw11 BPN OUTP 1.5e-15
Cw12 OUTN OUTP 2e-14
Cw13 OUTP VSS 6e-14
Cw14 OUTP VDD 4e-14
Cw15 OUTN VSS 2.5e-14
Cw16 INP OUTN 5e-16
Cw17 HPN HPP 5e-15
Cw18 HPP VSS 4e-14
Cw19 HPP VDD 1e-14
Cw20 HPN VSS 3e-14
Cw21 HPN TRIM0 2e-14
Cw22 VDD VSS 1e-13
Cw23 INN INP 3e-15
.ends biquad
