Input-referred noise of ota1 at code 16, 10 kHz to 100 MHz
* The kit's models, the cell and vdd come from signoff.
* One tail carries tail_step_na * (base + code) and NB takes a sixteenth of it, as in the kept sizing
.param tail_step_na=1142.857
.param base=12
.param c1_pf=0.8000
.param code=16

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vd vd 0 dc 0 ac 1
Einp inp vcm vd 0 0.5
Einn inn vcm vd 0 -0.5

* OTA1 WITH C1
Inb vdd nb {1e-9*tail_step_na*(base+code)/16}
C1 outp outn {1e-12*c1_pf}
xdut inp inn outp outn vcm nb vdd 0 ota1

.control
set num_threads=1
noise v(outp,outn) vd dec 20 10k 100meg 1
let noise_uvrms = 1e6*inoise_total
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
