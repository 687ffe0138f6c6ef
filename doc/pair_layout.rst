Layout of the differential pair
===============================

The pair is drawn so that the whole array maps onto itself when it is turned
half a turn about its centre with A and B exchanged. Under that turn every
wire of net A lands on a wire of net B with the same shape, so DA and DB (and
GA and GB) see the same neighbours, the same crossings and the same lengths,
and their extracted capacitances agree to the extraction's rounding. A pattern
that does not read the same turned this way is refused when the object is
made, because no wiring can then make the two sides alike.

Rows
----

Every row is drawn alike, bottom to top:

============== =========================================================
Height         Contents
============== =========================================================
below the row  gate contacts of the A units on a poly bar, li1, met1 strap, and the GA track (met2) over them
over the row   three met2 tracks, DA, S and DB, one pitch (0.42 um) apart about the middle of the diffusion
above the row  gate contacts of the B units and the GB track
============== =========================================================

Every source and drain column carries met1 over the whole track block and
takes one via1 to its own track, so a DA column crosses S and DB exactly as a
DB column crosses DA and S. Rows of several are separated by a contacted tap
strip, joined to the ring on met1 at both ends. The strip and the row above it
sit as close as the spacing rule of every layer at their facing edges allows
(poly, npc, licon, li1, met1 and up), taken over all rows so that the rows stand
at one pitch. In the pair li1 and the poly contacts bind. A pair drawn without a ring
keeps these strips and draws contacted tap rails below and above the rows in
place of the ring, joined on met1 up both sides, so its rows and wires are those
of the ringed pair. Tracks of one net in different
rows are joined by met3 straps: the A nets (GA, DA) at the left edge, the B
nets at the right edge and S at both. Every track of every row runs the full
width of the array.

Neighbouring units share a source column wherever their ends allow and never
share a drain. With an even finger count every unit has sources at both ends,
so each row is one diffusion and every drain column lies between two gates of
its own unit. With an odd count a unit has a source end and a drain end. After
a break it turns its drain to the break, so every unit has one shared source
side and one drain side at the edge of a diffusion 0.27 um from the next.

Dummies
-------

A dummy has the fingers of the units beside it, and its gate, source and drain
are all on S. It carries no current, it adds only junction and poly
capacitance to the common source, and it needs no body wire inside the ring.
Its gate is contacted below and above the row (the contact above is the
half-turn image of the one below) and joined on li1 to one of its own source
columns. Where a unit shares its diffusion, the dummy's poly bar stays flush
with its gates, so it keeps 0.21 um (poly.2) from the unit's bar at any length.
A dummy between an A and a B unit needs a length of 0.27 um or more, or three
fingers or more, for its contact. Otherwise it is refused.

The centroids of A and B are checked twice. The letters of the pattern are
checked when the pattern is read, and the drawn gates after drawing, to one
grid step (0.005 um). The case from the layout review, ``DBDADABABD`` at four
fingers, is refused by the symmetry rule. Its letters are common centroid, but
turned half a turn with A and B exchanged the pattern reads ``DABABDBDAD``.

Patterns
--------

Neighbouring units of one letter in one diffusion share one gate bar, because
their bars and npc could not keep their spacing apart at short lengths. The
smallest accepted arrays are ``DABBAD/DBAABD`` (two rows of two units per
side) and ``DABBABAABD`` (one row of four per side). A single row with two
units per side, such as ``DABBAD``, is refused because its A units sit beside
the dummies and its B units beside each other. In a trial drawing of
``DABBAD`` at two fingers of 0.15 um (working tree before commit 6cf0a5a, not
kept), the extracted GA-S coupling read 0.309 fF against 0.239 fF for GB-S,
4.2 on the scale of the ``pair_balance`` row. The cases that
``tests/test_pair_layout.py`` draws or refuses are in
``tests/cases/pair/patterns.toml``.

A pattern that is both common centroid and symmetric this way has its A
centroid at the centre of the array, which no arrangement of three units per
side reaches. The sizing's pair of three units of 4/1 um per side
(doc/sizing.rst) is therefore drawn as four units of 3/1 um per side in
``DABBAD/DBAABD``, with the same 12 um² of gate. The gm/ID tables serve
fingers of 3 to 5 um.

The pin layers of DA and DB, and of GA and GB, must be the same. Pins stand on
the row tracks in five columns about the middle (GA, DA, S, DB, GB, left to
right), the A pins on the first row and the B pins on the last. A met1 pin
hangs off the end of its track, A nets at the left and B nets at the right,
beyond all met2. S and B have pins on both of their images (S on the first
and last row, B on the bottom and top of the ring). Every pin takes a via from
the layer above clear of other metal on both layers (``make pins``), and a
met4 pin is a whole via4 landing of 1.18 um.

Balance on the extracted netlist
--------------------------------

The own row ``pair_balance`` runs ``python -m tidegen.checks.balance`` on the
extracted netlists of the seven reference pairs. For each pair it compares the
total capacitance of DA with DB and of GA with GB, and the coupling of each to
S and to B. It prints the largest difference, in percent of the larger value.
Where both values are under 1.7 fF the difference is scaled so that 0.05 fF
reads 3, and the row's limit is 3. The figure reads only wiring capacitors.
The device capacitances are equal by the schematic.

An ngspice AC analysis of pair_nfet_ota, extracted in the test, agrees with the
reading. With the transistors taken out, a current of 1 A at 1 MHz into GA
gives 6.54763 fF, and the sum of the capacitors on GA is 6.54763 fF. GB gives
the same (``pytest tests/test_balance.py -s`` at commit 6cf0a5a). At commit 079fb51,
with the B units of a diffusion on one gate bar, both read 6.76028 fF. A doubled
capacitor or a swapped net fails the 5 % agreement in that test.

Before and after
----------------

Before: ``signoff run signoff/primitives.toml`` on the views built at commit
ab9d101. After: the same run at commit 079fb51. Three reference pairs changed
pattern, because their patterns are now refused, and two were added.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pattern
     - Area before (um²)
     - Area after (um²)
     - Wiring before (fF)
     - Wiring after (fF)
     - pair_balance before
     - pair_balance after
   * - pair_nfet_ota
     - DABBAD/DBAABD
     - 221.6
     - 98.1
     - 36.38
     - 26.99
     - 20.39
     - 0.00
   * - pair_nfet_f2
     - DABBAD, now DABBAD/DBAABD
     - 63.2
     - 98.3
     - 12.28
     - 30.34
     - 45.26
     - 0.00
   * - pair_nfet_interdigitated
     - DABABBABAD, now DABBABAABD
     - 228.9
     - 134.3
     - 45.69
     - 41.68
     - 60.08
     - 0.00
   * - pair_pfet_w0425_l0155
     - DABBAD, now DABBAD/DBAABD
     - 48.9
     - 74.6
     - 15.87
     - 33.06
     - 38.70
     - 0.30
   * - pair_pfet_2row
     - DABBAD/DBAABD
     - 267.0
     - 121.8
     - 76.82
     - 50.67
     - 40.24
     - 0.00
   * - pair_nfet_l018
     - DABBABAABD, new
     - 
     - 36.3
     - 
     - 10.39
     - 
     - 0.00
   * - pair_pfet_inner_dummy
     - DABBADBAABD, new
     - 
     - 45.0
     - 
     - 19.78
     - 
     - 0.00

The two cells that grew hold twice the units they held before, since a single
row of two units per side is refused. Per unit of gate they shrank as well.
pair_nfet_l018 and pair_pfet_inner_dummy
were added when a random draw (``make score SEED=13 COUNT=40``) found li1 and
npc spacing faults at lengths from 0.18 to 0.35 um, which the first five
pairs did not reach. After the repair that draw of 40 cells passes DRC, LVS,
extraction and the LEF check, and its 19 pairs read at most 0.36 on the
balance command. Per unit of gate they shrank as well.
The balance figures before were read by the same command from the netlists of
the run at ab9d101. The area goal of the specification's pair (at most 150
um² for pair_nfet_ota) is met at 98.1 um².

The offset row ``pair_offset`` reads 2.203 mV after the change (at 6cf0a5a and 079fb51) against 1.780 mV
before (limit 2.5 mV, hand calculation 1.979 mV). The devices are the same, and
without mismatch the offset is below 1e-9 mV at all three corners
(``signoff sim signoff/primitives.toml pair --samples 0``). The extracted
netlist numbers its devices in another order, so each of the 40 samples draws
its thresholds in another order. A sigma over 40 samples has a standard error
of about 11 %, and both figures lie within about one standard error of the hand calculation.
