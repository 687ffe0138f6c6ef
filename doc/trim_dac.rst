The trim DAC
============

The trim DAC sets the tail current of every OTA from a 5-bit code. It is one cell, ``TrimDac`` in ``tidegen.blocks.trim_dac``, drawn from our primitives and signed off on its own with ``signoff run signoff/trim_dac.toml``. One tail carries

    I_T(code) = tail_step × (base + code),   code = 0 … 31

with base = 12 and tail_step = 1142.857 nA from the kept sizing in views/sizing.toml, so I_T runs from 13.7 uA at code 0 to 49.1 uA at code 31 and is 32.0 uA at code 16.

Circuit
-------

IREF takes 10 uA from the bench's own source into an NMOS diode of unit cells. The base cells and five bit groups of 1, 2, 4, 8 and 16 cells share its gate, and each cell copies one cell's share of IREF. Every group drains into the PMOS sum diode SUM through its own series NMOS switch, whose gate is the group's TRIM bit, so a bit at VDD turns its group on and no inverter is needed. The base cells sit behind a switch with its gate on VDD, and every switch has one finger for each cell behind it, so every cell sees the same drain. The sum diode is eight PMOS units, and the NB output is eight more units on its gate, so NB carries the whole sum, I_T/4. In the filter NB feeds the one-unit NMOS bias diodes of all four OTAs, each of which takes I_T/16 and mirrors it into I_T in its 16-unit tail. Two sinks of two tail units each on NB draw I_T/8 out of FIX1 and FIX2, the fixed diode share of OTA 1 and OTA 2.

The four bias diodes share NB rather than each taking its own output, so that an OTA's tail current differs from another's only by the mismatch of its own tails against the common gate. With a one-unit diode and a two-unit PMOS output per OTA, each OTA's current carries its own error of about 3.8 % (sigma, tt), and Q, which follows the G ratios, spreads by about 2.8 % (review of the DAC and biquad plan, D2).

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IREF
     - input
     - 10 uA into the block from the bench's own source
   * - TRIM0 to TRIM4
     - input
     - trim code, TRIM0 the LSB, asserted at VDD
   * - NB
     - output
     - I_T/4 into the NB diodes of OTA 1 to OTA 4, I_T/16 each
   * - FIX1, FIX2
     - output
     - I_T/8 drawn out of the FIX port of OTA 1 and OTA 2
   * - VDD, VSS
     - supply
     - 1.8 V and ground

A cell carries tail_step/4, because (base + code) cells feed the sum diode and NB carries the same I_T/4 into four diodes of I_T/16. IREF is therefore 4 × 10 uA / tail_step cells, 35 with the kept sizing, and the constructor refuses a kept tail step for which that count is not a whole number.

.. list-table::
   :header-rows: 1

   * - part
     - primitive
     - unit
     - units
   * - IREF diode and base cells
     - ``MirrorArray`` ``trim_dac_ref``, common centroid, seven rows
     - nfet 2/4 um
     - 35 : 12
   * - bit groups
     - ``MirrorArray`` ``trim_dac_bits``, common centroid, five rows, no diode
     - nfet 2/4 um
     - 1 : 2 : 4 : 8 : 16
   * - switches
     - six ``Mosfet`` ``trim_dac_switch1`` to ``trim_dac_switch16`` and ``trim_dac_switch12``
     - nfet 1/0.5 um a finger
     - one per group and one for the base cells, a finger for each cell
   * - sum diode and NB outputs
     - ``MirrorArray`` ``trim_dac_sum``, common centroid, two rows
     - pfet 2/2 um
     - 8 : 8
   * - FIX sinks
     - ``MirrorArray`` ``trim_dac_sinks``, no diode
     - the tail unit, nfet 5/1 um
     - 2 : 2

The cells carry about 286 nA each, at gm/ID near 19 /V (tt), close to weak inversion, so they are long (L = 4 um) for matching and for output resistance against the drain voltage that the switches pass on. The IREF diode and the base cells share one array, and the bit groups another on the same gate, each point symmetric so that every entry's centroid lies at the array's centre. The switches are short because they only pass current and sit in triode with their gate at VDD. A single 1/0.5 um switch behind the 16-cell group dropped 22 mV at tt and 41 mV at ss_hot at code 31 (review of the DAC and biquad plan, D6), so each switch now has a finger for every cell and drops the few mV of one cell's current. The FIX sinks are tail units on NB, so they copy the OTAs' bias diodes at the ratio that the tails use and follow the tails over corners.

Current per branch
------------------

The figures below are the extracted cell in the bench, from the sign-off run named under Figures. The sizing's table gives the branches at code 16, where I_T = 32.0 uA.

.. list-table::
   :header-rows: 1

   * - branch
     - sizing, code 16
     - tt
     - ss_hot
     - ff_cold
   * - NB, into four diodes
     - I_T/4 = 8.000 uA
     - 8.032 uA
     - 8.019 uA
     - 8.098 uA
   * - each FIX sink
     - I_T/8 = 4.000 uA
     - 4.092 uA
     - 4.109 uA
     - 4.138 uA
   * - DAC supply (sum diode and NB output)
     - I_T/4 + I_T/4 = 16 uA
     - 16.06 uA
     - 16.04 uA
     - 16.19 uA
   * - one tail, drain at the sizing's tail node
     - I_T = 32.0 uA before its low-VDS loss
     - 29.78 uA
     - 30.29 uA
     - 29.44 uA

At the ends of the code NB reads 3.464 uA and 12.287 uA at tt against 3.429 uA and 12.286 uA, and it stays within 1.9 % of I_T/4 at every corner (ff_cold, code 0, is the furthest). The FIX sinks read 1.4 % to 5.3 % above I_T/8, more at code 0 than at code 31 and most at ff_cold. IREF adds its 10 uA to the supply.

Rows
----

The DAC has no rows of the specification of its own. Its limits are ours, in signoff/trim_dac.limits.toml, and hold on the extracted netlist at the filter's three corners.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - row
     - limit
     - reason
   * - ``step``
     - 0.5 or more
     - The least rise of the tail current from one code to the next over the 31 steps, in units of the nominal tail step tail_step. The filter's ``f0_monotonic`` row asks for a rise of f0 of at least 0.1 % at every step. With gm growing as I^0.64 to I^0.8, half a unit on the 42 units of code 30 is still a rise of f0 of 0.8 % to 0.9 %, and a half-width MSB reads −7 to −8 units at code 15, so the row holds the DAC's monotonicity with room for the mismatch that the bench does not simulate.
   * - ``full_scale``
     - 0.9 to 1.1
     - The tail current at code 31 over the sizing's figure for it, tail_step × (base + 31) times the sizing's delivered share at that corner and code (review of the layout plan, K5). At ss_hot, code 31, the sizing leaves the tail 28 mV of margin and delivers 90.5 % of its mirrored current, and this is where the filter needs its largest current. A 10 % shortfall would move f0 there by about 7 %, more than ss_hot keeps beyond code 31, so the row catches a gross error of the DAC, and the filter's ``f0_trimmed`` row holds the end margin itself. The ratio against the bare table current is printed beside it.

The bench, benches/trim_dac.sp, is one ngspice run. It feeds IREF from its own 10 uA source and loads NB with four tail-unit diodes, one for each OTA, and a tail of 16 tail units, as the OTAs would. The tail's drain is held at the sizing's tail node for the corner, taken linearly in the code between its values at codes 0 and 31, which the corners carry as parameters (tail_node_code0_mv, tail_node_code31_mv). The post script refuses a run whose parameters differ from the kept sizing. FIX1 and FIX2 are held at 0.75 V, the middle of where the PMOS diode of OTA 2 sits in the schematic (0.65 V at ss_hot, code 31, to 0.87 V at ff_cold, code 0). Across that range a sink's current moves by 2.5 % at tt, code 31, and the tail not at all. For each code the bench sets the TRIM sources with ``alter`` and runs an operating point, and prints the tail current, with the NB, FIX and supply currents at codes 0, 16 and 31. ``python -m tidegen.measure.dac`` takes the least step and the full-scale ratio from the printed currents and the kept sizing at the corner that signoff names.

Figures
-------

The figures are from ``signoff run signoff/trim_dac.toml`` at commit 19d11e8 (SIGNOFF PASS), on the extracted netlist. The margin is the distance to the nearer limit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - worst margin
   * - ``step``
     - 0.5 or more
     - 0.866
     - 0.864
     - 0.870
     - 0.364 (ss_hot, code 30 to 31)
   * - ``full_scale``
     - 0.9 to 1.1
     - 1.022
     - 1.025
     - 1.027
     - 0.073 (ff_cold)
   * - full scale over the table current (not a row)
     -
     - 0.916
     - 0.928
     - 0.909
     -

At ss_hot, code 31, the tail carries 45.61 uA, where the sizing's table gives 49.14 uA and its delivered share 44.50 uA. The least step lies at code 30 at every corner, and the MSB step from code 15 to 16 reads 0.909 (tt), 0.918 (ss_hot) and 0.904 (ff_cold) units. The bench took 1.39 s (tt), 1.46 s (ss_hot) and 1.39 s (ff_cold) of CPU a corner on the extracted netlist of commit e89ca5a, before the shared NB (median of five whole-process runs of its ngspice deck on one core), and 3.1 s at ss_hot with the sign-off's own start and the post script.

Hand checks
-----------

* Step. The sizing's delivered share falls from 0.931 at code 0 to 0.896 at code 31 at tt, since the tail node falls as the current rises. Taken linearly, a step near code 30 is tail_step × (share + (base + code) × d(share)/d(code)), which gives 0.848 units at tt, 0.843 at ss_hot and 0.856 at ff_cold. The bench reads 0.867, 0.864 and 0.870. Its tail delivers 0.933 of sixteen times its NB current at code 0 and 0.916 at code 31 (tt), where the sizing has 0.931 and 0.896, so its share falls less with the code. The same difference puts full scale 2 % to 3 % above the sizing's figure.
* IREF cells. 4 × 10 uA / 1142.857 nA = 35.0000, as the cell draws.
* NB share. Eight sum units and eight output units give the whole sum to NB, so the DAC's own supply is I_T/2. It reads 16.06 uA at tt, code 16.

Layout
------

The cell is four rows of primitives, each in its own guard ring: the bit groups at the bottom, the IREF and base array above them, the six switches, and the sum diode with the FIX sinks at the top. The drawn patterns are:

.. list-table::
   :header-rows: 1

   * - array
     - pattern (bottom row first)
   * - ``trim_dac_bits``
     - DD55523DD/D4555345D/D5441445D/D5435554D/DD32555DD
   * - ``trim_dac_ref``
     - D111111DD/D1111112D/D1111122D/D2221222D/D2211111D/D2111111D/DD111111D
   * - ``trim_dac_sum``
     - D11112222D/D22221111D
   * - ``trim_dac_sinks``
     - D2112D

The routing is that of the OTA's floorplan, every port pinned on met3 at the left edge. The cell is 61.965 by 126.785 um, 7,856.2 um². The sum diode's n-well and the sinks' p-tap ring share the top row, where difftap.11 sets the gap. The floorplan centred each row by rounding each cell's place on its own, and a centre on the half grid took 5 nm of that gap, which Magic reported as diff/tap.10. Each row now moves by one shift on the grid, and every other cell's views are unchanged by it.

Planted fault
-------------

tests/faults/dac_msb_half_width.patch draws the sixteen units of the MSB group with diffusion 1 um wide in the block's layout, while the connection table and the SPICE view keep 2 um. The [[fault]] entry of signoff/trim_dac.toml rebuilds the views with ``make views`` and requires the ``step`` row to fail. On the extracted netlist of the faulty layout the MSB group is worth 6.4 to 7.4 units, since a unit of half the width carries less than half the current, and the step from code 15 to 16 reads −7.54 (tt), −8.07 (ss_hot) and −6.92 (ff_cold) units, and the full scale 0.80 to 0.82. LVS fails in the faulty copy too, on the merged width of the MSB group (16 um against 32 um). The filter's ``f0_monotonic`` row must still catch the same fault once the block exists, so ``release1:fault:dac_msb_half_width`` stays on the pending list.

Not done yet
------------

* Mismatch. No row runs mismatch samples, so the DAC's differential nonlinearity with its cells and mirrors mismatched is not measured, and the half unit of ``step`` is not checked against it.
* The NB outputs are held by ideal tail-unit diodes and FIX by a fixed voltage. The DAC inside the block, with the OTAs' own diodes and wiring, is judged by the filter's rows.
