The OTA
=======

Every OTA of the filter is one cell, ``Ota`` in ``tidegen.blocks.ota``, drawn from our primitives and signed off on its own with ``signoff run signoff/ota.toml``. It is a simple NMOS differential pair with NMOS tails and PMOS current-source loads, as the lecture notes favour for bandwidth and noise (MOSFET-C and gm-C filters, section "Transconductance amplifier based on a differential pair"). There is no cascode, so there is no extra pole.

The cell comes in two forms. ``ota1`` has one pair and serves as OTA 3 and OTA 4. ``ota2`` has two pairs with their drains joined on one set of loads and serves as OTA 1 and OTA 2, which take the difference of two differential signals.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - part
     - primitive
     - ota1
     - ota2
   * - input pair
     - ``DifferentialPair``, DABBAD/DBAABD, nfet 3/1 per unit
     - one, on TAIL
     - two, on TAIL1 and TAIL2
   * - tails and bias diode
     - ``MirrorArray``, nfet 4.6/1 units, three rows
     - 1 : 16 : 2 : 2 (diode, tail, CMFB tails)
     - 1 : 16 : 16 : 2 : 2 (diode, two tails, CMFB tails)
   * - CMFB pairs
     - two ``DifferentialPair``, DABBAD/DBAABD
     - OUTP and OUTN against VCM
     - the same
   * - loads and CMFB diode
     - ``MirrorArray``, pfet 2 fingers of 4.5/1
     - 1 : 4 : 4
     - 2 : 8 : 8
   * - CM compensation
     - ``MimArray``, two capacitors of two units
     - OUTP and OUTN to PG
     - OUTP and OUTN to FIX

Device A of a pair has its gate on INP and its drain on OUTN, so a rise of INP over INN drives current into OUTP. One OTA delivers G = gm/2 into a floating load, with gm the transconductance of one pair device.

Each OTA takes its bias as currents. NB takes I_T/16 into a diode unit that sits in the tail array, common centroid with the tails, so a tail carries I_T at a ratio of 1 to 16. In the filter the four NB ports are joined and the DAC feeds I_T/4 into them, which is the one NMOS diode of the plan drawn as four units. The CMFB tails mirror from the same diode, so the CM loop tracks the trim code.

The CMFB compares each output with VCM in its own NMOS pair, each on a tail of I_T/8. The VCM sides of both pairs feed the PMOS diode, whose gate (PG) sets the loads at 1 to 4, and the output sides go to VDD. A rise of the output common mode takes current from the diode, raises PG and lowers the load current, which is the sense that closes the loop. In ``ota2`` each load must carry I_T, so the diode needs I_T/4. Half of it (I_T/8 at balance) is steered by the CMFB pairs as in ``ota1``, and the other half is drawn out of the diode node through the port FIX by the DAC.

The plan steered only I_T/8 of the CMFB tails' current in OTA 1 and OTA 2 and drew a fixed 3 I_T/16, because steering all of it left the two CM loops on HP with too little phase margin (review of the changes, A1). With the compensation below that margin is no longer short, and the fixed share was halved for another reason. A tail delivers only 91 % to 96 % of its mirrored current at its low VDS, while the fixed share is drawn at full current, so the CMFB must unbalance its pairs to make up the difference, and the output common mode moves with it (review of the sizing, S6). Steering half of the diode current halves that unbalance. The supply current at code 16 grows by I_T/8 (3.5 uA).

CM compensation
---------------

The second pole of the CM loop sits at PG, which carries the gates of the diode and of every load unit. With L = 1 um loads it is near 16 MHz, below the loop's crossover, and a 20 mV VCM step overshot 55 % to 115 % in short schematic runs at tt with 40 to 300 fF per wire. A MIM capacitor of about 100 fF from each output wire to PG gives the loop a path that bypasses the mirror pole. With it the same runs stayed under 8 %, and the HP node driven by two ``ota2`` cells under 4 %.

For the differential signal PG is an AC ground, so each wire carries Cc to ground for every OTA that drives it. The sizing adds Cc to the node capacitances (HP takes two per wire), so f0, Q, noise and THD include it.

Layout
------

The cell is three rows of primitives, each in its own guard ring: the tail arrays at the bottom, the CMFB pairs and input pairs in the middle, and the loads with the compensation capacitors at the top. The tail array and the loads lie on the cell's axis, and the middle row is centred on it. Every primitive has its pins on met3. A met4 riser takes each pin to a met3 track in the channel above or below its row, and no track runs over a cell. A channel holds first the tracks of the risers from below and then those from above, so the two sides never cross. A net with more than one track is joined by a met4 spine at the left edge, and every port is pinned on met3 at the left end of its track.

The floorplan is ``tidegen.blocks.floorplan``. It takes the facing gaps between cells and between a row and its tracks from the kit's rules, and the routing module ``tidegen.geometry.route`` checks every wire and via for spacing, shorts and area before the cell is written. The block holds every diffusion within reach of a tap contact on its own flattened geometry when it is made.
