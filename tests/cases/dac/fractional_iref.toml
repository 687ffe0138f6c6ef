base = 12
tail_step_na = 1100.0
c1_pf = 0.8000
mim_unit_um = 8.015
c1_units = 6
c2_units = 18

[compensation]
ota1_units = 2
ota1_unit_um = 4.85
ota1_ff = 100.00
ota2_units = 2
ota2_unit_um = 3.385
ota2_ff = 49.98

[g_us]
tt = 117.41
ss_hot = 99.84
ff_cold = 134.21

[noise_uvrms]
ota1_tt = 210.15
ota1_ss_hot = 264.31
ota1_ff_cold = 173.71
ota2_tt = 297.19
ota2_ss_hot = 373.79
ota2_ff_cold = 245.66

[output_ff]
ota1_tt = 173.07
ota1_ss_hot = 191.45
ota1_ff_cold = 156.56
ota2_tt = 150.17
ota2_ss_hot = 164.77
ota2_ff_cold = 137.29

[tail_node_mv]
tt_code0 = 207.8
tt_code31 = 147.4
ss_hot_code0 = 237.7
ss_hot_code31 = 165.3
ff_cold_code0 = 187.4
ff_cold_code31 = 135.1

[tail_delivered]
tt_code0 = 0.9314
tt_code31 = 0.8961
ss_hot_code0 = 0.9516
ss_hot_code31 = 0.9055
ff_cold_code0 = 0.9073
ff_cold_code31 = 0.8853

[part.pair]
model = "nfet_01v8"
width = 3
length = 1
fingers = 1
units = 4

[part.tail]
model = "nfet_01v8"
width = 5
length = 1
fingers = 1
units = 1

[part.load]
model = "pfet_01v8"
width = 3.4
length = 1
fingers = 3
units = 1

[part.cmfb]
model = "nfet_01v8"
width = 0.75
length = 1
fingers = 1
units = 4
