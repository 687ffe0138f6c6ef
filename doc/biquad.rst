The biquad
==========

The filter is ``Biquad`` in ``tidegen.blocks.biquad``: the four-OTA gm-C lowpass of the lecture notes (MOSFET-C and gm-C filters, section "Universal biquad section with 4 OTAs"), fully differential, with C1 and C2 in one MIM array and every tail biased from the trim DAC. It is drawn from the kept sizing, and ``make views`` writes its GDS, SPICE view, LEF and declaration view into build/. ``signoff run signoff/biquad.toml`` runs DRC, LVS, extraction and the LEF check on the top cell and judges the binding rows on its extracted netlist at tt, ss_hot and ff_cold.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - INP, INN
     - input
     - differential input, common mode at VCM
   * - OUTP, OUTN
     - output
     - lowpass output (the LP node), 50 fF to VSS on each pin in every bench
   * - VCM
     - input
     - 0.9 V common-mode reference of every CMFB
   * - IREF
     - input
     - 10 uA into the block from the bench's own source
   * - TRIM0 to TRIM4
     - input
     - trim code TRIM0 + 2 TRIM1 + 4 TRIM2 + 8 TRIM3 + 16 TRIM4, each bit at 0 V or VDD
   * - VDD, VSS
     - supply
     - 1.8 V and ground

Circuit
-------

OTA 1 and OTA 2 are the two-pair cell ``ota2``, and OTA 3 and OTA 4 the one-pair cell ``ota1`` (see The OTA). A rise of INP over INN drives current into OUTP, so a node is subtracted by taking its wires crossed.

.. list-table::
   :header-rows: 1

   * - OTA
     - cell
     - pair 1 (INP, INN)
     - pair 2 (INP, INN)
     - output (OUTP, OUTN)
     - bias
   * - 1
     - ``ota2``
     - INP, INN (adds IN)
     - OUTN, OUTP (subtracts LP)
     - HPP, HPN
     - NB, FIX1
   * - 2
     - ``ota2``
     - BPP, BPN (adds BP)
     - HPN, HPP (subtracts HP)
     - HPP, HPN
     - NB, FIX2
   * - 3
     - ``ota1``
     - HPN, HPP (subtracts HP)
     - none
     - BPP, BPN
     - NB
   * - 4
     - ``ota1``
     - BPN, BPP (subtracts BP)
     - none
     - OUTP, OUTN
     - NB

C1 and C2 are the two capacitors of one ``MimArray`` (``biquad_caps``) of square units of 8.015 um. C1 is 6 units across BPP and BPN and C2 is 18 units across OUTP and OUTN, each split into halves of opposite orientation. The ring of dummy units has both plates on VSS. At tt the units alone give 0.800 pF and 2.400 pF.

The DAC (``trim_dac``) sets one tail current I_T = I_unit (B + code), with B = 12 and I_unit = 1142.857 nA in the kept sizing. Its outputs are the following:

* NB, which feeds I_T/4 into the bias diodes of the four OTAs, one tail unit each, so that each takes I_T/16,
* FIX1 and FIX2, each drawing I_T/8 out of the FIX port of OTA 1 and OTA 2, from two tail units mirrored from NB.

The four bias diodes share NB, so an OTA's tail current differs from another's only by the mismatch of its own 16 tail units against the common gate, and not by that of a one-unit diode of its own. Q follows the G ratios, so it spreads less this way (review of the DAC and biquad plan, D2).

The block holds kit devices only (nfet_01v8, pfet_01v8 and cap_mim_m3_1), no ideal element and no multiplier. ``tests/test_biquad.py`` holds the ports, the signs of every input pair (taken from the view's transistors) against the ideal G-element deck of the sizing's tests, the units of C1 and C2, the bias nets and the make-up of the view.

Layout
------

The top cell ``biquad`` places the cells that are signed off alone: ``ota2`` twice (OTA 1 and OTA 2), ``ota1`` twice (OTA 3 and OTA 4), ``trim_dac`` and the MIM array ``biquad_caps``. The four OTAs stand in a row in signal order, the MIM array stands beside OTA 4, and the DAC lies below them, under OTA 1. A horizontal bus of met3 tracks runs between the two rows. One p-tap ring surrounds the whole block and is tied to VSS at the left, inside it every primitive keeps its own ring, and every port is pinned on met3 at the left edge. BPP, BPN, HPP and HPN carry text labels on their bus tracks, so a bench can probe them under a layout fault, and they are no ports.

Each OTA takes its inputs, VCM, NB, FIX and the supplies at its left edge and gives OUTP and OUTN at its right edge. In the OTA cell the two output tracks of the channel between the pair row and the load row are joined by a short met4 link at one of their own risers, where the earlier cells joined them by a spine at the left and pinned them there. The gap between two cells holds one met4 vertical per net, and each pin reaches its vertical on a met3 stub, so HP runs from OTA 1 into OTA 2 and OTA 3, BP from OTA 3 into OTA 4, and LP from OTA 4 into the MIM array, each within the gap between them. A net that also appears in another gap (HP between OTA 2 and OTA 3, BP at OTA 2's inputs and at the MIM array, LP at OTA 1's LP pair, and the bias and supply nets) takes a bus track, and the MIM array's pins rise to the bus directly. ``tidegen.blocks.block_plan`` draws this, and its tests hold the gap joins, the order of stubs that face one gap from both sides, the labels and the ring's tie to VSS.

``Biquad`` draws the block when it is made and holds every diffusion within 14.8 um of a tap contact on the block's own flattened geometry (LU.2 and LU.3, third review C5). The declaration view names the ring of every primitive and one p-tap ring that holds all 711 devices of the block, and ``make rings pins`` holds both on the GDS (33 rings closed, 59 inner taps joined to the outer ring on metal, 13 pins on met3).

.. list-table::
   :header-rows: 1

   * - part
     - cell
     - width x height
     - area
   * - OTA 1, OTA 2
     - ``ota2``
     - 83.155 x 102.435 um
     - 8,518 um² each
   * - OTA 3, OTA 4
     - ``ota1``
     - 67.055 x 103.875 um
     - 6,965 um² each
   * - DAC
     - ``trim_dac``
     - 61.175 x 126.785 um
     - 7,756 um²
   * - C1 and C2
     - ``biquad_caps``
     - 73.715 x 98.935 um
     - 7,293 um²
   * - the block, ring included
     - ``biquad``
     - 418.225 x 254.230 um
     - 106,325 um²

The parts take 46,015 um², 43 % of the block. Most of the rest lies beside the DAC under OTA 2 to the MIM array, and the OTA cells are about half empty themselves, so the stretch row core_area (30,000 um²) misses by 3.5 times. The OTAs are redrawn for area with the THD and CM step work, which follows this step.

Hand check of f0 and Q
----------------------

With G of each OTA into a floating load and C1, C2 the whole capacitance across BP and LP::

    f0 = sqrt(G1 G3 G4 / (G2 C1 C2)) / (2π),   Q = sqrt(G1 G4 C1 / (G2 G3 C2))

``python -m tidegen.design.hand_check --code K --corner tt`` gives both at one code, and ``hand_f0(corner, code)`` in the same module returns the figures. The terms come from two places:

* G comes from a single-OTA AC bench at the code. Each form is biased from ideal sources as in the OTA benches, with I_T/16 into NB and, for ``ota2``, FIX drawn by two tail units on the OTA's own NB. The two units are two devices, as the DAC draws them, where the OTA bench takes one device of twice the width. Both outputs are held at VCM by 0 V sources, and G is half the difference of the two output currents over the differential input, which is gm/2 of one pair device. The magnitude of G is taken at 10 MHz. Pair 1 of ``ota2`` gives G1 and pair 2 gives G2, and the two must agree within 1 %, since OTA 1 and OTA 2 are the same cell on the same bias. G3 and G4 are the ``ota1`` figure.
* C1 and C2 come from the sizing's node model of the schematic (``nodes="schematic"``): the MIM units at the corner plus half of what each wire carries to ground. Each BP and LP wire carries Cc, the drains and the CMFB gate of the OTA that drives it, and the pair gates that the node drives (OTA 4's and OTA 2's pairs on BP, OTA 1's LP pair on LP). LP also carries the 50 fF bench load. The schematic has no routing and no MIM array wiring, so the model leaves out the 30 fF allowance per wire and the array's wiring that the drawn block adds.

With ``--simulate`` the same command runs the block's schematic at each code in one ngspice run and compares. f0 is taken at the −90° crossing of V(OUTP, OUTN)/V(INP, INN) in a sweep from 3 to 30 MHz, and Q is the gain there over the gain at 10 kHz, as the trim bench takes them. The hand f0 must lie within 10 % of the schematic's, and the command exits 1 otherwise.

Figures
-------

The figures are from ``python -m tidegen.design.hand_check --code 9 13 --simulate`` at commit aff3447, at tt. Code 9 is the code that the trim bench picks at tt on the schematic, where it reads 9.841 MHz and Q 0.6577 (``signoff run signoff/biquad.toml`` at commit 19d11e8), the same figures as the schematic column below.

.. list-table::
   :header-rows: 1

   * - term
     - code 9
     - code 13
   * - I_T
     - 24.000 uA
     - 28.571 uA
   * - G1, G2 (``ota2``, pairs 1 and 2)
     - 95.94 uS
     - 109.30 uS
   * - G3, G4 (``ota1``)
     - 95.94 uS
     - 109.30 uS
   * - C1, MIM units
     - 800.0 fF
     - 800.0 fF
   * - BP wire: Cc, pair drain, load drains, CMFB gate
     - 100.0, 8.2, 18.9, 15.7 fF
     - 100.0, 8.2, 18.9, 15.8 fF
   * - BP wire: two pair gates
     - 130.7 fF
     - 132.0 fF
   * - C1 in all
     - 936.8 fF
     - 937.5 fF
   * - C2, MIM units
     - 2400.0 fF
     - 2400.0 fF
   * - LP wire: Cc, pair drain, load drains, CMFB gate
     - 100.0, 8.2, 18.9, 15.7 fF
     - 100.0, 8.2, 18.9, 15.8 fF
   * - LP wire: one pair gate, bench load
     - 65.4, 50.0 fF
     - 66.0, 50.0 fF
   * - C2 in all
     - 2529.1 fF
     - 2529.5 fF
   * - hand f0, Q
     - 9.920 MHz, 0.6086
     - 11.296 MHz, 0.6088
   * - schematic f0, Q
     - 9.841 MHz, 0.6577
     - 11.190 MHz, 0.6582
   * - hand over schematic, f0 and Q
     - 1.0080, 0.9254
     - 1.0095, 0.9249

The hand f0 reads 0.8 % and 0.9 % above the schematic, and 0.8 % above the trim bench at its trimmed code, inside the 10 % window. The three G figures agree to the last digit printed, because the pairs, tails and held outputs are alike in both forms. At code 16 the bench's G lies within 0.5 % of gm/2 of one pair device at DC (``tests/test_hand_check.py``).

The hand Q reads 7.5 % low because the formula has no capacitance on HP. The node model puts 370.5 fF (code 9) and 372.1 fF (code 13) on each HP wire, and with it the sizing's lowpass gives Q of 0.6567 and 0.6571 at the same f0, within 0.2 % of the schematic. The test of the schematic at code 9 holds this within 2 %.

The short form G/(√2 C1) with the MIM value of C1 gives 13.496 and 15.375 MHz, 37 % above the schematic (36 % above the hand f0). On the sizing's nodes of the drawn block (1.084 pF across BP, 2.820 pF across LP at both codes) the same form reads 54.5 % above G/(2π sqrt(C1 C2)).

The run takes 8.8 s of CPU, and the hand check alone at one code 4.5 s (user and system time, medians of three runs pinned to one core with ``taskset``). ngspice itself takes 1.1 s for the G bench at one code and 3.4 s for the schematic at both codes, most of which is loading the block.

Hand check on the extracted block
---------------------------------

``python -m tidegen.design.hand_check --code K --corner tt --extracted build/signoff/biquad/netlists/biquad.spice`` takes C1, C2 and HP from the block's flat extraction. G still comes from the single-OTA bench on the schematic netlist (``--netlist``, which holds ``ota1`` and ``ota2``), and ``--simulate`` is refused with ``--extracted``, because it runs the schematic. ``hand_f0(corner, code, extracted=PATH)`` returns the same figures.

Each node is read from the netlist as follows:

* across the wires, every cap_mim_m3_1 unit between them, valued with the kit's area term and edge bias at the corner, and every C line between them,
* from each wire to ground, every C line and MIM unit to an AC ground (VDD, VSS, VCM, the other ports and every net that is no port, such as an OTA's PMOS diode gate, which carries Cc),
* apart, the C lines and units to the other signal nets (INP, INN, OUTP, OUTN, HPP, HPN, BPP, BPN), which are reported and not counted.

Extraction gives no junction or gate capacitance, so the hand check adds the transistor part of the sizing's node model of the schematic (``nodes="schematic"``, so that neither the routing allowance nor the MIM wiring estimate is counted twice) to the ground of each wire: the pair and load drains and the CMFB gates of the OTAs that drive the node, and the pair gates that it drives. LP also carries the 50 fF bench load. With C_gP and C_gN the ground of the two wires and C_ww all that lies across them, the capacitance of a node is::

    C = C_ww + C_gP C_gN / (C_gP + C_gN)

C1 is this on BP and C2 on LP. HP enters the sizing's lowpass as 2 C on each wire to ground, which is what a differential signal sees, and Q is read from it as in the schematic check. The report gives every term on each wire for the three nodes.

``python -m tidegen.measure.nodes NETLIST --corner tt`` prints the extracted part alone, one table per node (BP on BPP and BPN, LP on OUTP and OUTN, HP on HPP and HPN), with each wire's parasitic to ground by group, its MIM units to ground, its coupling to the signal nets and the total. ``--node LP`` picks nodes, ``--cell`` names the subcircuit of a file that holds several, and ``--nets`` lists every net. The reader fails on a missing file, a wire that no element touches, a C or X line that does not parse, a value that is negative, not finite or in a unit it does not read (a MIM side must be a plain number in um, as the kit's subcircuit takes it) and any other card than a capacitor, a kit device or a substrate tie. The reader itself is ``tidegen.design.extraction`` (``measure_nodes``), because the design calculations import no measurement.

On the OTA cells' own extraction (``signoff run signoff/ota.toml --only pex``, LP on OUTP and OUTN, commit e27d7ee) the table reads as follows at tt. Cc is two units on each wire, 100.00 fF in ``ota1`` and 49.98 fF in ``ota2``. The parasitic to ground, the coupling to the inputs and the parasitic across add up to the plain sum of the C lines on each wire.

.. list-table::
   :header-rows: 1

   * - cell
     - OUTP, OUTN to ground (Cc included)
     - across
     - C lines on OUTP, OUTN
     - total
   * - ``ota1``
     - 186.75, 193.31 fF
     - 20.43 fF
     - 109.69, 116.41 fF
     - 115.41 fF
   * - ``ota2``
     - 146.52, 154.43 fF
     - 28.93 fF
     - 130.59, 138.58 fF
     - 104.11 fF

On the block's own extraction (``signoff run signoff/biquad.toml`` at commit 1985a99, the netlist of that run) the hand check at tt, code 16 reads as follows. G is 118.71 uS for every OTA.

.. list-table::
   :header-rows: 1

   * - node
     - across the wires
     - each wire to ground (P, N)
     - node in all
   * - C1 on BP
     - MIM 800.0 fF, wiring 163.1 fF
     - 483.4, 499.0 fF, of which extracted 207.5, 223.1 fF, Cc 100.0 fF, devices 176.0 fF
     - 1208.6 fF
   * - C2 on LP
     - MIM 2400.0 fF, wiring 254.3 fF
     - 481.1, 503.0 fF, of which extracted 221.6, 243.5 fF, Cc 100.0 fF, devices 109.5 fF, bench 50.0 fF
     - 2900.2 fF
   * - HP
     - wiring 91.8 fF
     - 604.9, 602.5 fF, of which extracted 231.6, 229.3 fF, Cc 100.0 fF, devices 273.3 fF
     - 393.7 fF (787.4 fF per wire to ground)

The hand f0 is 10.091 MHz against 9.896 MHz from the trim bench on the same extraction at code 16 (+2.0 %), and the hand Q with HP is 0.7469 against 0.7552 (−1.1 %), both inside the 5 % that the layout plan asks (review of the layout plan, K1). Without HP the hand Q reads 0.6456, 14.5 % low. The coupling to the other signal nets (11 to 19 fF a wire) is left out.

Extracted capacitance against the sizing
----------------------------------------

The kept sizing models the drawn block with 30 fF of routing on each wire of BP, LP and HP, and with the wiring of the MIM array scaled from the extraction of ``mim_c1c2`` (96.4 fF across C1 and 215.8 fF across C2, 69.9 fF and 119.7 fF from each wire to ground). On the block's extraction (``python -m tidegen.measure.nodes`` on the netlist of the run at commit 1985a99, tt) the wiring reads as follows, without the MIM units, Cc and the transistors.

.. list-table::
   :header-rows: 1

   * - node
     - across, extracted
     - across, sizing
     - each wire to ground, extracted (P, N)
     - each wire to ground, sizing
   * - BP
     - 163.1 fF
     - 96.4 fF
     - 207.5, 223.1 fF
     - 99.9 fF
   * - LP
     - 254.3 fF
     - 215.8 fF
     - 221.6, 243.5 fF
     - 149.7 fF
   * - HP
     - 91.8 fF
     - none
     - 231.6, 229.3 fF
     - 30.0 fF

In all, C1 reads 1208.6 fF against the sizing's 1084.3 fF (+11.5 %) and C2 2900.2 fF against 2820.4 fF (+2.8 %), so BP gains most, as the review of the third landing found (P2). Q rises by about 4 % from C1 against C2 and by the rest from HP, which carries about twice what the sizing counts.

Most of the extra wiring lies in the OTA cells and the MIM arrays, not in the block's routing. On the OTA cells' own extraction (``signoff run signoff/ota.toml --only pex`` at commit 1985a99) each output wire carries 91 to 109 fF to ground and to the inputs, and 22 fF (``ota1``) or 32 fF (``ota2``) across. Of that, 71 to 79 fF a wire goes to PG or FIX and to VDD, which is the Cc array's buses beside its dummy ring and the load array over its n-well. Routing the outputs to the right edge and joining their two tracks with a link in place of a spine left the sum of the C lines on each wire within 4 fF of the earlier cells (109.7 to 138.6 fF, review of the third landing, P2), so the Cc array is the term to cut when the OTAs are redrawn for area. Taking the OTA cell's own figures and the sizing's MIM wiring from the BP totals leaves about 45 fF to ground and 45 fF across for the block's gaps and bus, most of it in the BP bus tracks, which run side by side from OTA 2's inputs to the MIM array.

Figures on extraction and on the schematic
------------------------------------------

``signoff run signoff/biquad.toml`` at commit 1985a99 judged every binding row on the extracted block, and every one passes at all three corners. The schematic figures are those of the same netlist (build/spice/biquad.spice is unchanged by the layout), from the run at commit 19d11e8. f0 is in MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - netlist
     - code
     - f0 trimmed
     - f0 code 0
     - f0 code 31
     - Q
     - gain
     - least step
   * - tt
     - extracted
     - 16
     - 9.896
     - 5.179
     - 13.240
     - 0.7552
     - −0.064 dB
     - 1.53 %
   * - tt
     - schematic
     - 9
     - 9.841
     - 6.357
     - 16.235
     - 0.6577
     - −0.062 dB
     - 1.53 %
   * - ss_hot
     - extracted
     - 31
     - 10.013
     - 3.941
     - 10.013
     - 0.7406
     - −0.085 dB
     - 1.49 %
   * - ss_hot
     - schematic
     - 20
     - 9.913
     - 4.736
     - 12.028
     - 0.6532
     - −0.081 dB
     - 1.49 %
   * - ff_cold
     - extracted
     - 8
     - 9.890
     - 6.543
     - 17.311
     - 0.7741
     - −0.052 dB
     - 1.61 %
   * - ff_cold
     - schematic
     - 3
     - 9.882
     - 8.225
     - 21.741
     - 0.6650
     - −0.052 dB
     - 1.60 %

Extraction lowers f0 by 17 to 20 % at a fixed code and raises Q by 13 to 16 %. The worst margin of each row on extraction:

* f0_trimmed 9.890 MHz at ff_cold, 0.190 MHz above 9.7 MHz (ss_hot reads 10.013 MHz, 0.287 MHz under 10.3 MHz),
* q 0.7741 at ff_cold, 0.0177 under 0.7918,
* passband_gain −0.085 dB at ss_hot, 0.415 dB inside −0.5 dB,
* f0_monotonic 1.492 % at ss_hot, 1.39 points over 0.1 %,
* supply_current 243.6 uA at tt, 56.4 uA under 300 uA (the same as the schematic, since the operating point does not see the wiring),
* inner_cm 8.12 mV at ff_cold, 16.9 mV under 25 mV, and the stretch row cm_error 7.82 mV at ff_cold.

ss_hot trims at code 31, the top of the DAC, where f0 reads only 0.13 % over 10 MHz. The plan asks for 3 % beyond the trimmed code at each end after extraction, so the block is not centred yet (review of the DAC and biquad plan, D3). The sizing is run again on the extracted block in the centring step, which moves I_unit or B and the MIM unit so that both ends keep their margin and Q comes down towards 0.707.

Faults
------

Both faults of the filter are planted in a copy of the project by ``signoff run signoff/biquad.toml``, rebuilt with ``make views``, and caught on the laid-out block (run at commit 1985a99):

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
     - what the run read
   * - dac_msb_half_width
     - the DAC's MSB group drawn at half width, in the geometry alone
     - spec:f0_monotonic
     - least step −24.6 % at ss_hot, −22.0 % to −24.6 % at the three corners
   * - c2_halved_lvs
     - every second unit of C2 drawn with both plates on the dummy net, in the layout alone
     - lvs
     - 19 capacitor groups in the layout against 20 in the schematic, OUTP and OUTN each short of a plate
   * - c2_halved_q
     - the same patch
     - spec:q
     - Q 1.104 to 1.168 at the three corners against 0.74 to 0.77

The schematic held to the rows
------------------------------

``signoff/biquad.toml`` names the block's layout, so ``signoff run`` judges the rows on the extracted netlist alone, while the specification measures them on the schematic too (review of the layout plan, K3). ``make schematic-rows`` keeps the schematic to them. It simulates the trim bench at the three corners and the supply bench at tt with ``signoff sim ... --schematic`` and compares the figures of each run log with the binding rows of the limits file and our own row ``inner_cm``. A binding row that misses must stand in ``signoff/pending`` as ``biquad_schematic:ROW`` with the corner and the figure reached. ``--schematic`` runs the schematic with the layout named.

The figures below are from one run at commit 3766194. The margin is taken to the nearer limit. For ``inner_cm`` and ``cm_error`` that is the floor of 0 mV, and the margin to 25 mV is 16.76 mV and 17.05 mV (ff_cold).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - least margin
   * - trimmed code
     -
     - 9
     - 20
     - 3
     -
   * - ``f0_trimmed``
     - 9.7 to 10.3 MHz
     - 9.841 MHz
     - 9.913 MHz
     - 9.882 MHz
     - 0.1409 MHz (tt)
   * - ``q``
     - 0.6222 to 0.7918
     - 0.6577
     - 0.6532
     - 0.6650
     - 0.03098 (ss_hot)
   * - ``passband_gain``
     - −0.5 to 0.5 dB
     - −0.06216 dB
     - −0.08134 dB
     - −0.05224 dB
     - 0.4187 dB (ss_hot)
   * - ``f0_monotonic``
     - at least 0.1 %
     - 1.531 %
     - 1.491 %
     - 1.602 %
     - 1.391 % (ss_hot)
   * - ``supply_current``
     - at most 300 uA, tt only
     - 243.6 uA
     -
     -
     - 56.4 uA (tt)
   * - ``inner_cm`` (own row)
     - 0 to 25 mV
     - 7.603 mV
     - 7.152 mV
     - 8.243 mV
     - 7.152 mV (ss_hot)
   * - ``cm_error`` (stretch)
     - 0 to 25 mV
     - 7.356 mV
     - 6.836 mV
     - 7.951 mV
     - 6.836 mV (ss_hot)

Every binding row passes at every corner, so ``signoff/pending`` holds no ``biquad_schematic`` line. The figures agree with those of ``signoff run signoff/biquad.toml`` at commit 19d11e8 that the section Figures and the design review quote.

Not done yet
------------

* The hand check on the schematic has been run at tt only. The bench, the node model and the schematic deck take every corner, but no figures at ss_hot or ff_cold are given here.
* The schematic trims at code 9 at tt (9.841 MHz) and the extracted block at code 16, where the sizing centres tt at code 13.5 on the drawn block's nodes. The extracted nodes carry more than the sizing counts, and the block is not centred on them yet.
* The hand check on extraction has been run at tt, code 16 only.
* The G bench biases each OTA from ideal sources at I_unit (B + code), so the DAC's own error is not in the hand figures. At tt, code 9, an operating point of the schematic with one NB output per OTA put 100.5 % of I_T/16 through every NB diode, which moves G by about 0.4 %. With the shared NB the DAC's bench reads NB 0.4 % over I_T/4 at code 16 (doc/trim_dac.rst).
