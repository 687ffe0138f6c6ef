* Ideal pairs of known device transconductance in place of ota1 and ota2. Each device is a VCCS from its drain wire
* to the pair's common source, so one pair delivers gm/2 into a floating load, as a simple pair does.
.subckt ideal_pair da db ga gb s vss gm=1
Ga da s ga s {gm}
Gb db s gb s {gm}
It s vss 10u
.ends ideal_pair

* NB and FIX only need a DC path, since the bias of an ideal pair is its own tail
.subckt ota1 INP INN OUTP OUTN VCM NB VDD VSS
Xpair OUTN OUTP INP INN S VSS ideal_pair gm=200u
Rnb NB VSS 1k
.ends ota1

.subckt ota2 INP1 INN1 INP2 INN2 OUTP OUTN VCM NB FIX VDD VSS
Xpair1 OUTN OUTP INP1 INN1 S1 VSS ideal_pair gm=160u
Xpair2 OUTN OUTP INP2 INN2 S2 VSS ideal_pair gm=240u
Rnb NB VSS 1k
Rfix FIX VDD 100k
.ends ota2
