* The ideal G-element biquad behind the block's ports. IREF and the trim bits only need a DC path.
.subckt biquad INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
Xfilter INP INN OUTP OUTN HPP HPN BPP BPN VCM ideal_biquad
Riref IREF VSS 10k
Rtrim0 TRIM0 VSS 100k
Rtrim1 TRIM1 VSS 100k
Rtrim2 TRIM2 VSS 100k
Rtrim3 TRIM3 VSS 100k
Rtrim4 TRIM4 VSS 100k
.ends biquad
