Sizing of the biquad
====================

Every size of the filter comes from ``tidegen.design.sizing``, which reads the gm/ID tables under views/gmid/ and the kit's MIM terms and prints the tables at the end of this note. ``make sizing`` writes them to doc/sizing_report.rst, and writes the kept sizing that the blocks are drawn from (see Kept sizing below). A test fails when either file no longer matches what the code gives.

The four OTAs are identical. One simple pair delivers G = gm/2 into a floating load, so the lowpass has Q = sqrt(C1/C2) and w0 = G / sqrt(C1 C2). The lcapy derivation in ``tidegen.design.formulas`` builds the four-OTA biquad from pairs, tails, loads and an ideal CM feedback, and its test shows w0 and Q equal to sqrt(G1 G3 G4 / (G2 C1 C2)) and sqrt(G1 G4 C1 / (G2 G3 C2)) with G = gm/2 ("MOSFET-C and gm-C filters", section "Universal biquad section with 4 OTAs").

gm/ID tables
------------

``make gmid`` (``python -m tidegen.design.gmid``) runs one ngspice job per device, corner and length, spread over the cores, and writes one CSV file per device and corner. Each row gives ID/W, gm/ID, gm/gds, VTH, the gate and drain capacitance per um and the input-referred noise density times W at five frequencies from 10 kHz to 100 MHz, so flicker noise is in the table. The drain capacitance holds Cgd and the junction of one finger's drain as the primitives draw it. ``make tables`` builds the same files into build/, and the sign-off holds them equal to the committed ones.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - device
     - nfet_01v8, pfet_01v8, one finger of 4 um
   * - corner
     - tt 27 °C, ss 125 °C (ss_hot), ff −40 °C (ff_cold), with the corner's R and C files as ``signoff`` loads them
   * - L
     - 0.15, 0.25, 0.5, 1, 2 um
   * - VDS
     - 0.1, 0.2, 0.4, 0.8, 1.2 V
   * - VSB
     - 0, 0.2, 0.4 V (nfet), 0 V (pfet, whose sources all sit on their n-well)
   * - VGS
     - 0.2 to 1.3 V in 25 mV steps

The kit bins its models by finger width. Two fingers of 4 um agree with the table within 0.5 %, while one finger of 8 um is 6 % (nfet) and 15 % (pfet) off in current, so the sizing draws every device but the CMFB pair in fingers of 3 to 5 um. ``tests/test_gmid.py`` keeps the 8 um case as a listed miss. The tables reproduce the starting point of the plan. ``load_table("nfet_01v8", corner).at(0.5, 0.9, id_w=15e-6 / 4)`` (4/0.5 um at 15 uA, VDS 0.9 V) gives gm/ID 13.92, 11.59 and 16.32 /V and VGS 0.730, 0.709 and 0.745 V at tt, ss_hot and ff_cold.

How the sizes are chosen
------------------------

Tail units run at gm/ID 20 (L = 1 um) for a low saturation voltage. Loads are PMOS units of L = 1 um at gm/ID 14, which keeps the CMFB diode's VSG near 1 V so that the CMFB pairs stay saturated at 1.62 V. One tail is 16 units, a load of OTA 3 and OTA 4 is 4 PMOS units and one of OTA 1 and OTA 2 is 8, and the CMFB diode is 1 or 2 units, so every mirror is drawn from identical units.

The input pair and the CMFB pair are both drawn as the common-centroid pair "DABBAD/DBAABD", which has four units per device. The input pair's gate area is split over the four units, each of one or more fingers of 3 to 5 um (12 um² at L = 1 um gives four units of 3 um). A CMFB device comes out at 3 um of L = 1 um from gm/ID 15, and is drawn as four units of 0.75 um. These units are far narrower than the tables' fingers, so their current density is known only roughly. The CMFB margins and the CMFB gate capacitance are taken on the total width.

The pair, the tail current and the capacitor ratio are searched together. Each candidate (tail current of 28 or 32 uA at code 16, pair length 0.5 or 1 um, gate area 12, 16 or 24 um² per device, C2 of 14, 16 or 18 units against 6 of C1) is sized at three bases, and the report lists every candidate with its worst THD, noise and Q. A candidate must meet every limit below and keep the supply under 270 uA, so that the simulated total may differ from the table by 10 %. Of those, the lowest current that meets the 200 uVrms noise limit is kept, and where none does, the lowest current within 5 % of the lowest noise.

* The THD row rules out L = 0.5 um. With the input pair of OTA 1 seeing the whole 100 mVpp input, every 0.5 um candidate reads −38.1 to −40.5 dB in the estimate, against a limit of −40 dB. Of the candidates with C2 of 14 to 18 units, four meet the THD row, all of L = 1 um and 12 um² per device: one at 28 uA with C2 of 14 units and three at 32 uA with C2 of 14, 16 and 18 units.
* The CM compensation raises Q, and a larger C2 brings it back. The one at 28 uA reads Q above 0.768, and the three at 32 uA meet every limit. C2 of 12 units, the plan's value, put every candidate's Q above the window once Cc was counted (``make sizing`` at 173a349), so the search no longer tries it.
* Before the CM compensation was counted, the sizing kept 12 um² at 28 uA with C2 of 14 units and Q of 0.725 to 0.743 (``make sizing`` at 72450c2). With 100 fF per wire from every OTA, no candidate met both Q and THD (``make sizing`` at 71f52be).
* The MIM unit is set so that tt lands at code 13.5. The capacitance across BP and LP counts the MIM units with the kit's area and edge terms, the wiring of the MIM array, the gates that each node drives, the drains on it, the CM compensation, an allowance of 30 fF per wire for routing, and the 50 fF bench load on each output wire. The array's wiring is scaled with the unit's side and C2's unit count from the extraction of mim_c1c2 in ``signoff run signoff/primitives.toml`` at 94f350e (115.4 fF across C1, 172.3 fF across C2, and 84 fF and 96 fF from each wire to the dummies and substrate). The drain capacitance of the two-finger load units is taken per finger without the shared drain, which overstates it by about 30 % and so reads Q a little high.
* f0 and Q are read from the derived transfer function as the trim bench reads them, the −90° crossing and the gain there over the gain at 10 kHz. The lowpass with the grounded capacitance of HP has a constant numerator, so the crossing lies where the real part of the denominator vanishes.

CM compensation
---------------

Each OTA has a MIM capacitor Cc from each output wire to the gate of its own PMOS CMFB diode (PG). PG is an AC ground for the differential signal, so Cc loads each wire to ground once for every OTA that drives it. Cc is set per form, each as two square MIM units per wire, with the side on the 5 nm grid (at least 2 um) that lands nearest the target at tt with the kit's area and edge terms. It follows the MIM corner like C1 and C2.

.. list-table::
   :header-rows: 1

   * - form
     - OTAs
     - target per wire
     - MIM units per wire
     - Cc at tt
   * - one pair
     - OTA 3 (BP), OTA 4 (LP)
     - 100 fF
     - 2 of 4.850 um
     - 100.0 fF
   * - two pairs
     - OTA 1, OTA 2 (HP)
     - 50 fF
     - 2 of 3.385 um
     - 50.0 fF

In short schematic runs a 20 mV VCM step overshoots by 55 % to 115 % without Cc and by less than 8 % with about 100 fF per wire. Each HP wire is driven by both two-pair OTAs, so it carries Cc twice. In schematic runs of the HP node with two two-pair OTAs, 50 fF per wire per OTA gave 2.3 % to 5.4 % overshoot and 25 fF gave 4 % to 11 %, so the two-pair form takes 50 fF and HP carries 100 fF per wire. BP and LP each carry 100 fF per wire from their one OTA.

At HP, Cc lowers the pole that raises Q. Across BP and LP it adds half of Cc, a larger share of C1 than of C2, which raises Q too. The kit's MIM model (``sky130_fd_pr__cap_mim_m3_1`` in the combined models) is one capacitor between its two terminals and has no bottom-plate parasitic, so none is added.

Output capacitance of one OTA
-----------------------------

The single-OTA bench compares the unity-gain frequency into a floating C1 with G / (2π (C1 + C_out/2)), where C_out is the grounded capacitance of one output wire. The sizing gives C_out per form and corner at code 16 as the sum of what it counts on that wire from the OTA itself:

* Cc of the form,
* the drain of each input pair (one or two),
* the load drains (4 or 8 units),
* the CMFB gate that senses the wire,
* the 30 fF routing allowance.

The same function gives each OTA's share of the HP, BP and LP wires, which add the gates that the node drives and one routing allowance per wire. Each HP wire therefore holds the allowance once though two OTAs drive it.

Trim and bias
-------------

The tail current is I_unit × (B + code). For the kept candidate every B from 12 to 20 is tried, and the one furthest inside its nearest limit is kept: a low B widens the range and a high B narrows the steps. The DAC cell carries a quarter of I_unit (the tail mirror is 1:4), and the IREF diode is a whole number of DAC cells, so I_unit is quantized to 4 IREF / N.

The sizing fails when the total at code 16 exceeds 300 uA, when code 31 at any corner reaches less than 5 % beyond 10 MHz or code 0 less than 5 % below it (3 % with ``--stage extracted``, for the run against the extracted netlist), or when the half-step beside any corner's trimmed code exceeds 2.5 %. The fast corner has the widest steps, since it trims at the lowest code. It also fails when a VDS margin below goes negative, the DC gain falls under 34, the THD estimate is above −43 dB or Q leaves the window 0.6222 to 0.7918 narrowed by 3 % at each end.

A VDS margin is the drain voltage left above max(2/(gm/ID), 4 kT/q), taken with the input common mode 25 mV below VCM (third review, A4). The tail's VDS is its pair's source node with body effect. The table also gives the current the tail loses at that low VDS against its diode, which sits at VDS = VGS, and the sizing takes that loss into G. The CMFB tail and pair margins are taken at the CMFB current, I_T/8 for each pair in both forms of the OTA (third review, A5).

Trim on the schematic
~~~~~~~~~~~~~~~~~~~~~

The trim bench (benches/trim.sp) was run on the biquad schematic at the three corners by ``signoff run signoff/biquad.toml`` at commit 19d11e8. The schematic holds the OTAs' devices and Cc, the DAC and the MIM units of C1 and C2, but not the 30 fF routing allowance per wire and the MIM array's wiring that the sizing counts for the drawn block.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - f0 trimmed (MHz)
     - f0 at 0 (MHz)
     - f0 at 31 (MHz)
     - end kept
     - Q
     - gain (dB)
     - least step
   * - tt
     - 9
     - 9.841
     - 6.357
     - 16.235
     -
     - 0.6577
     - −0.062
     - 1.53 %
   * - ss_hot
     - 20
     - 9.913
     - 4.736
     - 12.028
     - 20.3 % beyond 10 MHz at 31
     - 0.6532
     - −0.081
     - 1.49 %
   * - ff_cold
     - 3
     - 9.882
     - 8.225
     - 21.741
     - 17.7 % below 10 MHz at 0
     - 0.6650
     - −0.052
     - 1.60 %

Both ends keep far more than 5 % of f0, but tt trims at code 9 and not at 13 or 14. The kept sizing centres tt at code 13.5 on the drawn block's nodes, where it puts 9.862 MHz at code 13, and the schematic reads 11.18 MHz at code 13 because it lacks the wiring. The sizing's own functions, evaluated with the kept devices, MIM unit and B on the schematic's nodes alone (a short script outside the repository, not kept), trim tt at code 9, ss_hot at 20 and ff_cold at 3, as the schematic does.

We ran the sizing again against the schematic (``python -m tidegen.design.sizing --nodes schematic``, which weighs the candidates on the drawn nodes as before and then centres the kept candidate on the schematic's). It moves the MIM unit to 8.645 um and B to 13 (IREF of 36 cells), trims tt at code 14, ss_hot at 28 and ff_cold at 6, with Q of 0.641 to 0.653, and fails the sizing's own THD target, −42.7 dB at ff_cold against −43 dB, since ff_cold then trims at code 6 on less current. With C2 of 16 units and B = 13 the schematic centring would meet every limit (Q 0.68 to 0.69 on the schematic). We keep the drawn-block centring instead, for three reasons:

* The block is signed off on its extracted netlist, which carries the wiring that the schematic lacks. A schematic centred at code 13.5 would put the extracted block near code 18 at tt, and ss_hot, which needs 1.58 times the tail current of tt, would run out of codes (review of the layout plan, K5; review of the DAC and biquad plan, D3 estimates about 9.1 MHz at ss_hot, code 31, for the extracted block).
* The drawn OTAs already carry 110 to 139 fF on each output wire where the sizing allows 30 fF (review of the third landing, P2), so extraction will lower f0 further, not raise it.
* The sizing is to be closed on simulation of the drawn block, and I_unit or B redrawn there (the issues of design step 7), which the schematic centring would only move away from.

The block's extraction bore this out. ``signoff run signoff/biquad.toml`` at commit 1985a99 trims the extracted block at code 16 at tt (9.896 MHz, Q 0.7552), at code 31 at ss_hot (10.013 MHz, Q 0.7406) and at code 8 at ff_cold (9.890 MHz, Q 0.7741). Every binding row passes, but ss_hot has only 0.13 % beyond its trimmed code against the 3 % that ``--stage extracted`` asks, and Q lies 0.018 under its upper limit at ff_cold. C1 reads 11.5 % and C2 2.8 % above the sizing's drawn nodes at tt (doc/biquad.rst, Extracted capacitance against the sizing), so the centring on the extracted block must count more on BP and HP than the 30 fF allowance.

So the schematic item of every binding row passes at three corners with tt trimmed at code 9, and the check that tt trims at code 13 or 14 belongs to the extracted block.

Distortion
----------

Each pair's large-signal transfer comes from the table's ID(VGS) curve at its bias, fitted with a fifth-order polynomial in log ID, with the tail held fixed. In the node equations each OTA's current G·v is replaced by that transfer, and what it adds beyond G·v is carried to the output through the transimpedance of its node at each harmonic from 2 to 9. The node voltages are those of the linear filter at 1 MHz with 100 mVpp differential at the input. The IN and LP pairs of OTA 1 each see nearly the whole input, and their distortion cancels only in part. The estimate of −40.2 dB for the first sizing read 1.8 dB better than a transistor-level run of the same sizes (Design review findings, section Review of the sizing, S3), so the sizing asks for −43 dB. For the sizing kept before the CM compensation (12 um² per device at 28 uA, C2 of 14 units) a second reviewer's transistor-level run read −41.6 to −42.1 dB at ff_cold against the estimate's −43.1 dB, and within 0.3 dB at tt and ss_hot (section Second review of the sizing, T1).

Noise
-----

Each device's drain noise gm² S_vg(f) reaches its floating node as half a current, so it adds a quarter of its density to the differential current of its OTA. Tails and CMFB act on the common mode and are left out. The transimpedances from HP, BP and LP to the output come from the lcapy derivation, and the sum is integrated from 10 kHz to 100 MHz at each corner's trimmed code. The table's densities are joined on log-log axes between their five frequencies. The ideal-element test holds the transimpedances against ngspice's .noise within 2 %.

No candidate that meets the THD row also meets the 200 uVrms stretch limit. Those seven read 232.7 to 261.9 uVrms at their worst corner, while the 0.5 um pairs that reach 166.8 uVrms are too nonlinear. The 1 um pairs give less gm per current, so less capacitance and more kT/C for the same f0.

For the OTA benches the sizing also gives the noise of one OTA at code 16, referred to the differential input of one pair and integrated over the same band. The pair adds 2 S_vg of one device and the loads 2 S_vg (gm_load/gm_pair)². It is given for one pair on four load units per side (OTA 3 and OTA 4) and for two pairs on eight (OTA 1 and OTA 2).

Checks against a second simulation
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - held against
     - where
   * - G of one OTA and the tail node
     - ngspice operating point of the sized pair at tt, code 16: G within 2 % of gm/2 and far from gm, the node within 5 mV
     - tests/test_sizing.py
   * - the pair's third harmonic at 50 mV peak
     - ngspice DC sweep of the sized pair at tt and ff_cold, within 1 dB
     - tests/test_sizing.py
   * - f0 and Q predicted per corner
     - the ideal G-element biquad in ngspice with the sizing's capacitances, within 0.5 %
     - tests/test_biquad_ideal.py
   * - MIM capacitance per corner
     - ngspice AC current of one kit unit at each corner, within 0.1 %
     - tests/test_corners.py
   * - table values
     - a direct ngspice run of two 4 um fingers, within 0.5 %, and of the drain capacitance of one finger, within 2 %
     - tests/test_gmid.py

Kept sizing
-----------

The blocks are drawn from the kept sizing, a TOML file written by ``python -m tidegen.design.sizing --kept views/sizing.toml`` and by ``make sizing``. It is written only when the sizing meets every limit, so no block is drawn from a failing one. Its first line names the command that wrote it, and the reader fails on a missing file, a missing or unknown key or a value that is not a positive number. The reader gives Cc by the OTA's pair count and C_out by form and corner.

.. list-table::
   :header-rows: 1

   * - key
     - value
   * - base
     - B of the DAC
   * - tail_step_na
     - tail current per code (nA)
   * - c1_pf
     - MIM units of C1 alone at tt (pF)
   * - [compensation] ota1_units, ota1_unit_um, ota1_ff, ota2_units, ota2_unit_um, ota2_ff
     - Cc of the one-pair and two-pair forms: MIM units per wire, their side (um), and Cc per wire at tt (fF)
   * - [g_us] tt, ss_hot, ff_cold
     - G of one OTA at code 16 (uS)
   * - [noise_uvrms] ota1_<corner>, ota2_<corner>
     - noise of one OTA at code 16, one pair on four load units or two pairs on eight, referred to one pair's input (uVrms)
   * - [output_ff] ota1_<corner>, ota2_<corner>
     - capacitance of one output wire from the OTA itself and its routing at code 16, per form (fF)
   * - mim_unit_um, c1_units, c2_units
     - side of the MIM unit of C1 and C2 (um) and the unit count of each
   * - [tail_node_mv] <corner>_code0, <corner>_code31
     - the input-pair tail node at the ends of the code (mV), for the DAC's bench
   * - [tail_delivered] <corner>_code0, <corner>_code31
     - the share of its mirrored current that the tail delivers there, for the DAC's full-scale row
   * - [part.pair], [part.tail], [part.load], [part.cmfb]
     - model, W per finger (um), L (um), fingers and units per device as drawn

Status
------

The schematic sizing meets every limit, and the kept sizing is written from it. The figures here and in the tables at the end are from ``make sizing ENVIRONMENT= PYTHON=python3`` at commit 173a349.

The kept candidate has pairs of 12 um² per device (four units of 3/1 um), a tail of 32 uA at code 16, C2 of 18 units against 6 and B = 12. The MIM unit is 8.015 um, so C1 is 0.800 pF and C2 2.400 pF at tt, and each HP wire carries 402 fF at tt. The supply at code 16 is 254.0 uA. Three candidates meet every limit, all at 32 uA and the same supply, with C2 of 14, 16 and 18 units. None meets the 200 uVrms stretch limit, and C2 of 18 units has the lowest noise (232.7 against 238.4 and 245.4 uVrms). Its THD estimate at ff_cold is −43.1 dB, 0.1 dB inside the −43 dB that the sizing asks for, where C2 of 16 units reads −43.5 dB.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - f0 at 0 (MHz)
     - f0 trimmed (MHz)
     - f0 at 31 (MHz)
     - below at 0
     - beyond at 31
     - half-step
   * - tt
     - 13
     - 5.596
     - 9.862
     - 14.262
     - 44.0 %
     - 42.6 %
     - 1.48 %
   * - ss_hot
     - 26
     - 4.217
     - 9.986
     - 10.791
     - 57.8 %
     - 7.9 %
     - 0.86 %
   * - ff_cold
     - 7
     - 7.055
     - 10.205
     - 18.504
     - 29.5 %
     - 85.0 %
     - 2.15 %

At each corner's trimmed code:

.. list-table::
   :header-rows: 1

   * - corner
     - Q
     - THD estimate
     - output noise
     - DC gain (lowest code)
     - lowest VDS margin (code 31)
   * - tt
     - 0.6676
     - −46.5 dB
     - 209.5 uVrms
     - 57
     - tail, 39 mV
   * - ss_hot
     - 0.6611
     - −52.2 dB
     - 232.7 uVrms
     - 49
     - tail, 28 mV
   * - ff_cold
     - 0.6757
     - −43.1 dB
     - 195.0 uVrms
     - 61
     - tail, 42 mV

Q lies inside 0.6409 to 0.7680, the window narrowed by 3 %. The CMFB tail keeps at least 66 mV and the CMFB pair at least 264 mV at every corner. One OTA at code 16 reads:

.. list-table::
   :header-rows: 1

   * - corner
     - G
     - C_out, one pair
     - C_out, two pairs
   * - tt
     - 117.4 uS
     - 173.1 fF
     - 150.2 fF
   * - ss_hot
     - 99.8 uS
     - 191.5 fF
     - 164.8 fF
   * - ff_cold
     - 134.2 uS
     - 156.6 fF
     - 137.3 fF

Not done yet
------------

* The sizing has not been run against a simulated trim sweep. That needs the OTA and the trim bench, and the comparison of the current table with the simulated supply current (within 10 %) waits for the supply bench.
* The 30 fF per wire is an allowance for routing. The first extraction of the OTA replaces it.
* The tail's current loss at its low VDS is interpolated between the table's curves at 0.1 and 0.2 V. A probe at VDS = 0.15 V found the interpolated current 5 % above a direct simulation, so the loss (5 % to 11 % here) is known only to a few percent.
* The THD and noise estimates have not been held against a transistor-level bench of our own. Both reviews of the sizing ran circuits of their own.
* Cc of both forms is the value from short schematic runs. The CM loop itself is not analysed here, and the DAC is not sized (review findings S1, S6 and S7).
* The THD estimate of the kept sizing at ff_cold has 0.1 dB to the −43 dB that the sizing asks for. The second review found the estimate 1.0 to 1.5 dB optimistic at that corner for the sizing kept before, so the thd bench decides.
* The CMFB units of 0.75 um lie outside the tables' finger range, and their current has not been held against a direct simulation.

Figures
-------

.. include:: sizing_report.rst
