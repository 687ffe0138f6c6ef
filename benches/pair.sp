Input offset of the reference pair pair_nfet_ota at the OTA's bias
* The kit's models and the cell come from signoff, or from the test that runs this deck.
.param vdd=1.8
.param tail_ua=28

* BIAS
* The drains sit where the OTA's diode-connected PMOS loads put them.
Vda da 0 {vdd-0.6}
Vdb db 0 {vdd-0.6}
Vcm cm 0 0.9
Vdiff vd 0 0
Ega ga cm vd 0 0.5
Egb gb cm vd 0 -0.5
Itail s 0 {1e-6*tail_ua}
Vb b 0 0

Xdut da db ga gb s b pair_nfet_ota

* OFFSET
.dc Vdiff -1m 1m 1m
.meas dc split_zero find par('i(vdb)-i(vda)') at=0
.meas dc split_high find par('i(vdb)-i(vda)') at=1m
.meas dc split_low find par('i(vdb)-i(vda)') at=-1m
.meas dc gm_us param='1e6*(split_high-split_low)/2e-3'
* The offset is the differential input that balances the drains, so a higher threshold on A reads positive.
* It is left to fail, as a division by zero, where the drains do not carry the tail current.
.meas dc drain_ua find par('-1e6*(i(vda)+i(vdb))') at=0
.meas dc offset_mv param='-1e3*split_zero/(1e-6*gm_us*(abs(drain_ua-tail_ua) < 0.01*tail_ua))'

.control
set num_threads=1
.endc
.end
