Supply current of the biquad at code 16, IREF included
* The kit's models, the cells and vdd come from signoff.
* IREF comes from its own source and not from vdd, so it is added once to the current of vdd.
.param iref_ua=10
.csparam iref_ua={iref_ua}

* SUPPLY, REFERENCE AND INPUTS AT VCM
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Iref 0 iref {1e-6*iref_ua}
Coutp outp 0 50f
Coutn outn 0 50f

* CODE 16: TRIM4 ALONE
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

xdut vcm vcm outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 biquad

.control
set num_threads=1
op
let idd_ua = 1e6*(-i(vdd)) + iref_ua
echo "idd_ua = $&idd_ua"
.endc
.end
