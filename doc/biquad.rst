The biquad
==========

The filter is ``Biquad`` in ``tidegen.blocks.biquad``: the four-OTA gm-C lowpass of the lecture notes (MOSFET-C and gm-C filters, section "Universal biquad section with 4 OTAs"), fully differential, with C1 and C2 in one MIM array and every tail biased from the trim DAC. It is drawn from the kept sizing. Until the block is laid out it has a SPICE view only (build/spice/biquad.spice after ``make views``).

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

The schematic held to the rows
------------------------------

Once ``signoff/biquad.toml`` names the block's layout, ``signoff run`` judges the rows on the extracted netlist alone, while the specification measures them on the schematic too. ``make schematic-rows`` keeps the schematic to them. It simulates the trim bench at the three corners and the supply bench at tt with ``signoff sim ... --schematic`` and compares the figures of each run log with the binding rows of the limits file and our own row ``inner_cm``. A binding row that misses must stand in ``signoff/pending`` as ``biquad_schematic:ROW`` with the corner and the figure reached. The same run on a copy of the configuration that names ``build/gds/{cell}.gds`` (with no GDS built) gave the same table, so ``--schematic`` serves once the layout is named.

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

* The hand check has been run at tt only. The bench, the node model and the schematic deck take every corner, but no figures at ss_hot or ff_cold are given here.
* The schematic trims at code 9 at tt (9.841 MHz), where the sizing centres tt at code 13.5 on the drawn block's nodes, which carry the routing allowance and the MIM array's wiring that the schematic lacks. The hand check has not been run on an extracted block.
* The G bench biases each OTA from ideal sources at I_unit (B + code), so the DAC's own error is not in the hand figures. At tt, code 9, an operating point of the schematic with one NB output per OTA put 100.5 % of I_T/16 through every NB diode, which moves G by about 0.4 %. With the shared NB the DAC's bench reads NB 0.4 % over I_T/4 at code 16 (doc/trim_dac.rst).
