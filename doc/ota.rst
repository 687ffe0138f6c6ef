The OTA
=======

Every OTA of the filter is one cell, ``Ota`` in ``tidegen.blocks.ota``, drawn from our primitives and signed off on its own with ``signoff run signoff/ota.toml``. It is a simple NMOS differential pair with NMOS tails and PMOS current-source loads, as the lecture notes favour for bandwidth and noise (MOSFET-C and gm-C filters, section "Transconductance amplifier based on a differential pair"). There is no cascode, so there is no extra pole.

The cell comes in two forms. ``ota1`` has one pair and serves as OTA 3 and OTA 4. ``ota2`` has two pairs with their drains joined on one set of loads and serves as OTA 1 and OTA 2, which take the difference of two differential signals.

Circuit
-------

The sizes below are those of the kept sizing in views/sizing.toml, which ``make sizing`` writes and the cell reads.

.. list-table::
   :header-rows: 1

   * - part
     - primitive
     - ota1
     - ota2
   * - input pair
     - ``DifferentialPair``, DABBAD/DBAABD, four units of nfet 3/1 per device
     - one, on TAIL
     - two, on TAIL1 and TAIL2
   * - tails and bias diode
     - ``MirrorArray``, units of nfet 5/1, three rows
     - 1 : 16 : 2 : 2 (diode, tail, CMFB tails)
     - 1 : 16 : 16 : 2 : 2 (diode, two tails, CMFB tails)
   * - CMFB pairs
     - two ``DifferentialPair``, DABBAD/DBAABD, four units of nfet 0.75/1 per device
     - OUTP and OUTN against VCM
     - the same
   * - loads and CMFB diode
     - ``MirrorArray``, units of three pfet fingers of 3.4/1
     - 1 : 4 : 4
     - 2 : 8 : 8
   * - CM compensation
     - ``MimArray``, two capacitors of two square units (4.85 um in ``ota1``, 3.385 um in ``ota2``)
     - OUTP and OUTN to PG
     - OUTP and OUTN to FIX

Device A of a pair has its gate on INP and its drain on OUTN, so a rise of INP over INN drives current into OUTP. One OTA delivers G = gm/2 into a floating load, with gm the transconductance of one pair device.

Each OTA takes its bias as currents. NB takes I_T/16 into a diode unit that sits in the tail array, common centroid with the tails, so a tail carries I_T at a ratio of 1 to 16. In the filter the four NB ports are joined and the DAC feeds I_T/4 into them, which is the one NMOS diode of the plan drawn as four units. The CMFB tails mirror from the same diode, so the CM loop tracks the trim code.

The CMFB compares each output with VCM in its own NMOS pair, each on a tail of I_T/8. The VCM sides of both pairs feed the PMOS diode, whose gate (PG) sets the loads at 1 to 4, and the output sides go to VDD. A rise of the output common mode takes current from the diode, raises PG and lowers the load current, which is the sense that closes the loop. In ``ota2`` each load must carry I_T, so the diode needs I_T/4. Half of it (I_T/8 at balance) is steered by the CMFB pairs as in ``ota1``, and the other half is drawn out of the diode node through the port FIX by the DAC.

The plan gave the CMFB pairs of OTA 1 and OTA 2 tails of I_T/8 in all, so that only I_T/16 was steered into the diode at balance, and drew a fixed 3 I_T/16, because steering all of it left the two CM loops on HP with too little phase margin (review of the changes, A1). With the compensation below that margin is no longer short, and the fixed share was cut to I_T/8 for another reason. A tail delivers only 91 % to 96 % of its mirrored current at its low VDS, while the fixed share is drawn at full current, so the CMFB must unbalance its pairs to make up the difference, and the output common mode moves with it (review of the sizing, S6). The shortfall is the same either way, but the CMFB pairs now carry twice the current, and in weak inversion twice the transconductance, so the same shortfall moves the common mode about half as far. The supply current at code 16 grows by I_T/8 (4 uA at the kept tail current of 32 uA).

CM compensation
---------------

The second pole of the CM loop sits at PG, which carries the gates of the diode and of every load unit. With L = 1 um loads it lies near 16 MHz, below the loop's crossover, and a 20 mV VCM step overshot 55 % to 115 % in short schematic runs of our own circuit at tt with 40 to 300 fF per wire. A MIM capacitor Cc from each output wire to PG gives the loop a path that bypasses the mirror pole. With 100 fF per wire the same runs stayed under 8 %. The HP node, driven by two two-pair OTAs, needs less: 50 fF per wire in each OTA gave 1.4 % to 3.2 % with half of the diode current steered, and 25 fF gave up to 9 %. So ``ota1`` has 100 fF and ``ota2`` 50 fF.

For the differential signal PG is an AC ground, so each wire carries Cc to ground for every OTA that drives it. The sizing adds Cc to the node capacitances (each HP wire takes 2 x 50 fF, BP and LP 100 fF), so f0, Q, noise and THD include it. At HP it lowers the pole that raises Q, which is why the sizing now keeps C2 of 18 units.

Layout
------

The cell is three rows of primitives, each in its own guard ring: the tail arrays at the bottom, the CMFB pairs and input pairs in the middle, and the loads with the compensation capacitors at the top. The tail array and the loads lie on the cell's axis, and the middle row is centred on it. Every primitive has its pins on met3. A met4 riser takes each pin to a met3 track in the channel above or below its row, and no track runs over a cell. A channel holds first the tracks of the risers from below and then those from above, so the two sides never cross. A net with more than one track is joined by a met4 spine at the left edge, and every port is pinned on met3 at the left end of its track.

The floorplan is ``tidegen.blocks.floorplan``. It takes the facing gaps between cells and between a row and its tracks from the kit's rules, and the routing module ``tidegen.geometry.route`` checks every wire and via for spacing, shorts and area before the cell is written. The block holds every diffusion within reach of a tap contact on its own flattened geometry when it is made.

Limits
------

The OTA has no rows of the specification of its own. Its limits are ours, in signoff/ota.limits.toml, each taken from a row of the filter that the OTA must not use up alone. Every row holds for both cells on the extracted netlist at the filter's three corners. Bias currents come from the benches' own sources at the kept sizing's tail current I_T = I_unit (B + code), and the fixed share of ``ota2`` is drawn by a sink of two tail units on NB in the bench, as the DAC will draw it.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - row
     - limit
     - reason
   * - ``ugf``
     - 0.9 to 1.1
     - The unity-gain frequency into a floating C1 at code 16, over G/(2π C_L). G = gm/2 is the kept sizing's at the corner, and C_L is C1 plus half of what the sizing counts on each output wire of the OTA itself (Cc, the drains, the CMFB gate and 30 fF of routing). A sizing that took G = gm would read 0.5, so the row catches the error of review finding R10 before the filter exists. The plan compared with G/(2π C1) alone. Cc alone puts 50 or 25 fF across the output, 6 % or 3 % of C1, so the row counts it, and the ratio against C1 alone is printed beside it.
   * - ``dc_gain``
     - 30 dB or more
     - The lowpass gain is 1/(1 + 1/A), so the passband row of ±0.5 dB needs A of at least 17 V/V. 30 dB costs 0.27 dB. Taken at codes 0 and 31, since gm/gds falls as the current rises.
   * - ``cm_error``
     - 25 mV or less
     - The output common mode against VCM with the inputs at VCM, at codes 0, 16 and 31. It is the filter's stretch row ``cm_error`` and our own row ``inner_cm`` for HP and BP, held by one OTA.
   * - ``headroom``
     - 50 mV or more
     - VDS less VDSAT of every input-pair tail and CMFB tail at codes 0 and 31 (review finding A5). A tail out of saturation loses current and output resistance, which moves G and the common mode. VDSAT is read from a replica unit of the bench at the tail's gate and drain voltage, because extraction renumbers the devices. On the schematic the replica agrees with the real units within 0.22 mV at every corner and code.
   * - ``cm_step``
     - 20 % or less
     - The filter's binding row, on the OTA's own loops: a 20 mV VCM step at codes 0 and 31, once on ``ota1`` with C1 across its outputs and once on the HP node driven by two ``ota2`` wired as OTA 1 and OTA 2. The overshoot of each wire is taken against the final value, the mean of the last 200 ns of a 1 us run.
   * - ``cm_settle``
     - 2 % or less
     - The largest deviation from that final value within the late window, in percent of the final change. A sustained CM oscillation whose last sample lands on the final value would read as no overshoot, and this row fails it (review finding A3).
   * - ``noise`` (stretch)
     - 0.7 to 1.3
     - The input-referred noise of ``ota1`` at code 16 from 10 kHz to 100 MHz, over the sizing's flicker-aware estimate of the same (review finding R9). The filter's noise row is a stretch row, so this one is too.

The CM step measurement is ``tidegen.measure.step``, and its tests hold a step just past and just under 20 %, a sustained ringing whose last sample sits on the final value, missing and garbled waveforms, and a second-order step whose overshoot equals exp(−πζ/√(1 − ζ²)) within 0.0002 % at ζ = 0.2, 0.456 and 0.7.

Figures
-------

The figures below are from ``signoff run signoff/ota.toml`` at commit 4677a9d (SIGNOFF PASS), on the extracted netlists of both cells. The margin is the distance to the limit. Each row's figure is the worse of the two cells.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - worst margin
   * - ``ugf``
     - 0.9 to 1.1
     - 0.947
     - 0.944
     - 0.956
     - 0.044 (ss_hot, ``ota2``)
   * - ``dc_gain``
     - 30 dB or more
     - 34.7 dB
     - 33.0 dB
     - 35.7 dB
     - 3.0 dB (ss_hot, ``ota2``, code 31)
   * - ``cm_error``
     - 25 mV or less
     - 11.2 mV
     - 9.7 mV
     - 13.0 mV
     - 12.0 mV (ff_cold, ``ota2``, code 31)
   * - ``headroom``
     - 50 mV or more
     - 88.5 mV
     - 81.1 mV
     - 94.0 mV
     - 31.1 mV (ss_hot, input-pair tail, code 31)
   * - ``cm_step``
     - 20 % or less
     - 10.1 %
     - 8.7 %
     - 11.5 %
     - 8.5 % (ff_cold, HP node)
   * - ``cm_settle``
     - 2 % or less
     - 0.0036 %
     - 0.0035 %
     - 0.0036 %
     - 2.0 %
   * - ``noise`` (stretch)
     - 0.7 to 1.3
     - 1.045
     - 1.054
     - 1.036
     - 0.246 (ss_hot)

More from the same run:

* The CM step of ``ota1`` with C1 overshoots 5.1 %, 4.1 % and 6.4 % at tt, ss_hot and ff_cold, and the HP node 10.1 %, 8.7 % and 11.5 %. The HP node overshoots more than in the short runs of our own circuit that chose Cc (2 % to 5 %). Those had no wiring and an ideal current on FIX.
* Against C1 alone the unity-gain frequency reads 0.855 to 0.884 of G/(2π C1), which would fail the plan's form of the row. The sizing's count of the OTA's own capacitance (Cc, drains, CMFB gate and 30 fF of routing per wire) brings it to 0.944 to 0.970. The 3 % to 6 % left is more capacitance than the sizing counts or less G than it predicts, and this bench cannot tell the two apart.
* The input-referred noise of ``ota1`` is 219.7, 278.6 and 179.9 uVrms at tt, ss_hot and ff_cold, 4 % to 5 % above the sizing's flicker-aware estimate.

Hand checks
-----------

* DC gain. The sizing gives the lower gain of the two forms as gm/(gds_pair + gds_load) from the tables: 57 V/V at tt. ``ota2`` at code 16, tt, reads 35.17 dB, 57.3 V/V.
* Tail node. The sizing puts the tail node of a pair at 208 mV at tt, code 0, with the inputs 25 mV below VCM. The bench holds the inputs at VCM, which raises the node by the same 25 mV through the pair's VGS, so 233 mV is expected. The extracted ``ota1`` reads 228.3 mV (``signoff sim signoff/ota.toml ota --corner tt``).
* Polarity. ``tests/test_ota.py`` drives each schematic at tt with the outputs held at VCM. A rise of INP over INN drives current into OUTP with G within 25 % of the kept sizing's, and outputs held 50 mV high or low draw current back towards VCM.

Not done yet
------------

* Mismatch. No row runs mismatch samples, so the OTA's output offset with its pairs, loads and tail mirror mismatched is not measured (``release1:stretch:output_offset``).
* The P and N wires of each net differ in length and neighbours, because ports and spines sit at the left edge and the pins of the parts lie at unlike places. Summed over the capacitors of the extracted netlists (``signoff extract signoff/ota.toml ota1 ota2`` at commit 3b92a39, read with ``tidegen.checks.balance.read_netlist``), OUTP carries 109.7 fF against 116.4 fF on OUTN in ``ota1`` (5.8 %) and 130.6 fF against 138.6 fF in ``ota2`` (5.8 %). The inputs differ by 0.9 fF (INP and INN), 1.5 fF (INP1 and INN1) and 0.6 fF (INP2 and INN2). This turns common-mode disturbance into a differential signal, which matters most for the filter's PSRR, and no row holds it yet. A floorplan that mirrors every P wire onto its N wire would remove it.
* The compensation capacitors are drawn as MIM arrays with a ring of dummy units, about 1,500 um² for ``ota1``, the largest part of the cell. Their matching does not matter, so a plain capacitor would do.
