Common-mode step of ota1 with C1 and of the HP node of two ota2, codes 0 and 31
* The kit's models, the cells and vdd come from signoff.
* One tail carries tail_step_na * (base + code), NB takes a sixteenth of it, and FIX gives up an eighth to a sink of two
* tail units on NB, as the DAC will draw it
.param tail_step_na=1142.857
.param base=12
.param c1_pf=0.8000
.param tail_w=5.0
.param tail_l=1.0
* The CM loops settle in a few hundred ns, so the late window starts 750 ns after the step
.param step_ns=50
.param late_ns=800
.param stop_ns=1000
.param print_ns=0.5
.csparam tail_step={1e-9*tail_step_na}
.csparam base={base}
.csparam step_ns={step_ns}
.csparam late_ns={late_ns}
.csparam stop_ns={stop_ns}
.csparam print_ns={print_ns}

* SUPPLY AND VCM STEP
Vdd vdd 0 {vdd}
Vcm vcm 0 pulse(0.9 0.92 {1e-9*step_ns} 1n 1n 1 2)

* CASE SINGLE: OTA1 WITH C1, INPUTS AT VCM
Inb1 vdd nb1 1u
C1 outp outn {1e-12*c1_pf}
xsingle vcm vcm outp outn vcm nb1 vdd 0 ota1

* CASE HP: OTA 1 AND OTA 2 OF THE FILTER ON ONE NODE
* Pair 2 of OTA 2 takes HP crossed, which loads the node; taken straight it latches.
Inb2 vdd nb2 1u
Xfix2 fix2 nb2 0 0 sky130_fd_pr__nfet_01v8 w={2*tail_w} l={tail_l}
xhp1 vcm vcm vcm vcm hpp hpn vcm nb2 fix2 vdd 0 ota2
Inb3 vdd nb3 1u
Xfix3 fix3 nb3 0 0 sky130_fd_pr__nfet_01v8 w={2*tail_w} l={tail_l}
xhp2 vcm vcm hpn hpp hpp hpn vcm nb3 fix3 vdd 0 ota2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "step_ns = $&step_ns"
echo "late_ns = $&late_ns"
echo "stop_ns = $&stop_ns"
let print_time = 1e-9*print_ns
let stop_time = 1e-9*stop_ns
foreach code 0 31
  let tail = tail_step*(base+$code)
  alter @inb1[dc] = tail/16
  alter @inb2[dc] = tail/16
  alter @inb3[dc] = tail/16
  tran $&print_time $&stop_time 0 $&print_time
  wrdata cmstep_code{$code}.data v(outp) v(outn) v(hpp) v(hpn)
end
.endc
.end
