Trim DAC: the tail current of an OTA at every code, and the NB, FIX and supply currents
* The kit's models, the cell and vdd come from signoff, and the tail node of the kept sizing at codes 0 and 31
* (tail_node_code0_mv, tail_node_code31_mv) from the corner's params.
.param tail_w=5.0
.param tail_l=1.0
* FIX is held where the PMOS diode of OTA 2 sits, 0.65 V (ss_hot, code 31) to 0.87 V (ff_cold, code 0) in the schematic
.param fix_v=0.75
.csparam node0={1e-3*tail_node_code0_mv}
.csparam node31={1e-3*tail_node_code31_mv}
.csparam supply={vdd}

* SUPPLY, REFERENCE AND CODE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0

* The DAC's own supply current, IREF apart
Vsupply vdd dvdd 0
xdac iref trim0 trim1 trim2 trim3 trim4 dnb fix1 fix2 dvdd 0 trim_dac

* NB LOAD
* NB feeds the one tail-unit diode of each of the four OTAs through an ammeter
Vnb dnb nb 0
Xbias1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xbias2 nb nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xbias3 nb nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xbias4 nb nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Vfix1 fix1 0 {fix_v}
Vfix2 fix2 0 {fix_v}

* TAIL OF ONE OTA
* Sixteen tail units on NB with their drain held at the sizing's tail node
Vtail tail 0 0
Xtail1 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail2 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail3 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail4 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail5 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail6 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail7 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail8 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail9 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail10 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail11 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail12 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail13 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail14 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail15 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}
Xtail16 tail nb 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l}

.control
set num_threads=1
let node0_mv = 1e3*node0
let node31_mv = 1e3*node31
echo "tail_node_mv_code0 = $&node0_mv"
echo "tail_node_mv_code31 = $&node31_mv"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  * BITS AND TAIL NODE
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = supply*(rest - 2*floor(rest/2))
    alter @vtrim$bit[dc] = level
    let rest = floor(rest/2)
  end
  let node = node0 + (node31-node0)*$code/31
  alter @vtail[dc] = node
  op

  let tail_ua = -1e6*i(vtail)
  echo "tail_ua_code$code = $&tail_ua"

  * BRANCHES AT THE ENDS AND THE MIDDLE
  let chosen = $code
  if chosen = 0 | chosen = 16 | chosen = 31
    let branch_ua = 1e6*i(vnb)
    echo "nb_ua_code$code = $&branch_ua"
    foreach ota 1 2
      let branch_ua = -1e6*i(vfix$ota)
      echo "fix_ua_ota{$ota}_code$code = $&branch_ua"
    end
    let supply_ua = 1e6*i(vsupply)
    echo "idd_ua_code$code = $&supply_ua"
  end
end
.endc
.end
