Ratio error of each output of the reference mirror mirror_nfet_matched
* The kit's models and the cell come from signoff, or from the test that runs this deck.
.param vdd=1.8
* The input carries 28 uA, the OTA tail current at trim code 16, so each unit runs at 14 uA with gm/ID near 7 /V,
* in strong inversion as in the tail mirror.
.param iin_ua=28

* BIAS
Vdd vdd 0 {vdd}
Iin vdd gin {1e-6*iin_ua}
Vin gin g 0
Vs s 0 0
Vb b 0 0

* OUTPUTS AT THE INPUT VOLTAGE
Ed2 ed2 0 g 0 1
Vd2 ed2 d2 0
Ed3 ed3 0 g 0 1
Vd3 ed3 d3 0
Ed4 ed4 0 g 0 1
Vd4 ed4 d4 0

Xdut g d2 d3 d4 s b mirror_nfet_matched

* RATIO ERRORS
.dc Iin {1e-6*(iin_ua-1)} {1e-6*(iin_ua+1)} 1u
.meas dc i_in find i(vin) at={1e-6*iin_ua}
.meas dc i_d2 find i(vd2) at={1e-6*iin_ua}
.meas dc i_d3 find i(vd3) at={1e-6*iin_ua}
.meas dc i_d4 find i(vd4) at={1e-6*iin_ua}
.meas dc v_in find v(g) at={1e-6*iin_ua}
* Every error is left to fail, as a division by zero, where the input does not settle between ground and the supply or
* any output strays more than 50 % from its ratio, so an open port never reads as a steady -100 %.
.meas dc live param='(v_in > 0)*(v_in < vdd)*(abs(i_d2/(1*i_in)-1) < 0.5)*(abs(i_d3/(2*i_in)-1) < 0.5)*(abs(i_d4/(4*i_in)-1) < 0.5)'
.meas dc ratio_error_d2_pct param='100*(i_d2/(1*i_in)-1)/live'
.meas dc ratio_error_d3_pct param='100*(i_d3/(2*i_in)-1)/live'
.meas dc ratio_error_d4_pct param='100*(i_d4/(4*i_in)-1)/live'
* signoff takes one value of a figure per sample, so ratio_error_pct carries the 1:1 output, whose sigma is the largest.
.meas dc ratio_error_pct param='ratio_error_d2_pct'

.control
set num_threads=1
.endc
.end
