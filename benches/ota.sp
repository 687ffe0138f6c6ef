Gain, unity-gain frequency, output common mode and tail headroom of ota1 and ota2
* The kit's models, the cells and vdd come from signoff.
* One tail carries tail_step_na * (base + code), NB takes a sixteenth of it, and FIX of ota2 gives up an eighth to a sink
* of two tail units on NB, as the DAC will draw it
.param tail_step_na=1142.857
.param base=12
.param c1_pf=0.8000
.param tail_w=5.0
.param tail_l=1.0
.csparam tail_step={1e-9*tail_step_na}
.csparam base={base}

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vd vd 0 dc 0 ac 1
Einp inp vcm vd 0 0.5
Einn inn vcm vd 0 -0.5

* OTA1
Inb1 vdd nb1 1u
C1a outp1 outn1 {1e-12*c1_pf}
xdut1 inp inn outp1 outn1 vcm nb1 vdd 0 ota1

* OTA2, PAIR 2 AT VCM
Inb2 vdd nb2 1u
Xfix2 fix2 nb2 0 0 sky130_fd_pr__nfet_01v8 w={2*tail_w} l={tail_l}
C1b outp2 outn2 {1e-12*c1_pf}
xdut2 inp inn vcm vcm outp2 outn2 vcm nb2 fix2 vdd 0 ota2

* TAIL REPLICAS
* The extracted netlist renumbers the tail units, so each tail node gets a replica unit at its gate and drain
* voltage, whose VDSAT is that of the units it copies.
Eg1 g1 0 nb1 0 1
Eg2 g2 0 nb2 0 1
Ed1tail d1tail 0 xdut1.tail 0 1
Ed1ct1 d1ct1 0 xdut1.ct1 0 1
Ed1ct2 d1ct2 0 xdut1.ct2 0 1
Ed2tail1 d2tail1 0 xdut2.tail1 0 1
Ed2tail2 d2tail2 0 xdut2.tail2 0 1
Ed2ct1 d2ct1 0 xdut2.ct1 0 1
Ed2ct2 d2ct2 0 xdut2.ct2 0 1
Xr1tail d1tail g1 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xr1ct1 d1ct1 g1 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xr1ct2 d1ct2 g1 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xr2tail1 d2tail1 g2 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xr2tail2 d2tail2 g2 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xr2ct1 d2ct1 g2 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xr2ct2 d2ct2 g2 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}

.control
set num_threads=1
foreach code 0 16 31
  let tail = tail_step*(base+$code)
  alter @inb1[dc] = tail/16
  alter @inb2[dc] = tail/16

  * COMMON MODE AND HEADROOM
  op
  let cm1 = 1e3*abs((v(outp1)+v(outn1))/2-v(vcm))
  let cm2 = 1e3*abs((v(outp2)+v(outn2))/2-v(vcm))
  echo "cm_error_mv_ota1_code{$code} = $&cm1"
  echo "cm_error_mv_ota2_code{$code} = $&cm2"
  * The tail node itself, to hold against the sizing's
  let node_mv = 1e3*v(xdut1.tail)
  echo "tail_node_mv_ota1_code{$code} = $&node_mv"
  foreach node tail ct1 ct2
    let margin = 1e3*(v(xdut1.$node)-@m.xr1{$node}.msky130_fd_pr__nfet_01v8[vdsat])
    echo "headroom_mv_ota1_{$node}_code{$code} = $&margin"
  end
  foreach node tail1 tail2 ct1 ct2
    let margin = 1e3*(v(xdut2.$node)-@m.xr2{$node}.msky130_fd_pr__nfet_01v8[vdsat])
    echo "headroom_mv_ota2_{$node}_code{$code} = $&margin"
  end

  * GAIN INTO C1
  ac dec 20 1 1g
  let gain1 = db(v(outp1)-v(outn1))
  let gain2 = db(v(outp2)-v(outn2))
  let dc1 = gain1[0]
  let dc2 = gain2[0]
  echo "dc_gain_db_ota1_code{$code} = $&dc1"
  echo "dc_gain_db_ota2_code{$code} = $&dc2"
  meas ac ugf_hz_ota1_code{$code} when gain1=0
  meas ac ugf_hz_ota2_code{$code} when gain2=0
end
.endc
.end
