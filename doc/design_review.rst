Design review findings
======================

tidegen draws SKY130 analog primitives (MOS devices, guard rings, a common-centroid differential pair, a current-mirror array and a MIM capacitor array) from typed parameters, and every primitive writes its SPICE, GDS and LEF from one object. The filter built from them is a fully differential four-OTA gm-C biquad whose lowpass output is trimmed to 10 MHz by a 5-bit DAC that sets every tail current.

Every finding changed the plan, and no requirement was eased. The fixes of the first review are in the architecture. Each case of the second review adds a rule to the part it concerns.

So far the four primitives are built (MOS devices in guard rings, the differential pair, the current-mirror array and the MIM capacitor array), with our own ring and pin checks, and CI signs them off with ``signoff run signoff/primitives.toml``. The OTA is built from them in both its forms and signed off with ``signoff run signoff/ota.toml`` (doc/ota.rst). The trim DAC is drawn and signed off with ``signoff run signoff/trim_dac.toml`` (doc/trim_dac.rst), and the biquad is laid out as one top cell, whose DRC, LVS, extraction and LEF ``signoff run signoff/biquad.toml`` checks and whose binding rows it judges on the extracted netlist at three corners with the trim and supply benches, while ``make schematic-rows`` holds the schematic to the same rows (doc/biquad.rst). The pair was redrawn after the review of the first landing. The gm/ID tables, the sizing code and the lcapy derivation of w0 and Q are written (doc/sizing.rst), and two fresh reviews of the sizing follow the earlier ones. Every finding whose part is not built yet names the row of ``signoff/pending`` that holds it until then.

First review
------------

The worked figures behind each case are given in the table of findings of the first review (Design review of the first architecture). Only limits and plan values are repeated here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 16 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - OTA 1 and OTA 2 each take the difference of two differential signals, which is four wires into a pair with two gates. Taking one wire of each node halves G and turns a CM difference into offset.
     - high
     - OTA 1 and OTA 2 are each two simple pairs on one set of loads and one CMFB. The block has six pairs and six tails in four OTAs.
     - LVS of the block, trim bench at three corners
     - Covered on the schematic. The biquad's schematic has OTA 1 and OTA 2 as the two-pair cell ``ota2`` on HP, and ``tests/test_biquad.py`` holds the signs of every pair against the ideal G-element deck. The trim bench on the schematic trims every corner within 1.7 % of 10 MHz with Q of 0.653 to 0.665 (``signoff run signoff/biquad.toml`` at commit 19d11e8). LVS and the extracted rows wait for the layout (``release1:cell:top``, ``biquad:spec:f0_trimmed``).
   * - R2
     - At tt and code 16 the old current table (tails, 1:1 CMFB, DAC branch and IREF) is over the 300 uA supply limit, and further over with six pairs.
     - high
     - CMFB and DAC branches are mirrored 1:4 and the pair is wider. The current table is kept in the plan and in the sizing report, and the sizing code fails above 300 uA or when simulation differs from the table by more than 10 %.
     - ``supply_current`` row, sizing test just past 300 uA
     - Covered in the sizing. ``tidegen.design.sizing`` keeps the current table of the plan at code 16 (224.9 uA with the quantized tail of 28.18 uA, printed by ``python -m tidegen.design.sizing``) and fails over 300 uA. ``tests/test_sizing_checks.py`` holds 300.00 uA passing and 300.01 uA failing, and ``tests/test_sizing.py`` a whole sizing with a 38.5 uA tail failing. The supply bench on the schematic reads 243.6 uA at tt, code 16, IREF included, 5.6 % under the table's 258 uA and inside its 10 % (``signoff run signoff/biquad.toml`` at commit 19d11e8). The extracted item waits for the layout (``biquad:spec:supply_current``).
   * - R3
     - A 32-code trim search with ``alterparam`` and ``reset`` on the extracted block, repeated for corners, THD, noise, Monte Carlo and faults, does not fit the 60-minute CI run on two cores.
     - high
     - TRIM sources are changed with ``alter`` and no ``reset``, AC is swept only at 10 kHz and from 3 MHz to 30 MHz, and benches that need only the trimmed code find it by bisection. THD uses a 2 ns step and ``q_spread`` has its own mc bench. Measured CPU time per bench is kept in doc/ci_budget.rst.
     - CI wall clock on a 2-core machine, doc/ci_budget.rst
     - Covered for the trim bench. benches/trim.sp sets the TRIM sources with ``alter`` and no ``reset`` and sweeps AC at 10 kHz and from 3 MHz to 30 MHz for each of the 32 codes in one run. On the schematic a run takes about 30 s of CPU at each corner (doc/ci_budget.rst), against 45 s budgeted for the extracted block. ``tidegen.calibrate`` runs the same deck on any netlist. THD, noise, PSRR and mc with their bisection are not built yet.
   * - R4
     - The CM loop sees only parasitic capacitance and has little phase margin. No AC, operating-point or THD figure can show a CM oscillation, because C1 and C2 float and THD reads V(OUTP, OUTN).
     - high
     - Binding row ``cm_step``: a 20 mV VCM step on the extracted netlist at codes 0 and 31, with at most 20 % overshoot at OUTP, OUTN, BP and HP. CM compensation capacitors count in the Q budget.
     - ``cm_step`` row at three corners
     - Covered for the OTA. Its rows ``cm_step`` and ``cm_settle`` step VCM by 20 mV at codes 0 and 31 on the extracted ``ota1`` with C1 and on the HP node driven by two ``ota2`` (11.5 % worst, on HP at ff_cold, and 0.0036 % late ringing, ``signoff run signoff/ota.toml`` at commit 4677a9d). Each OTA has a MIM capacitor from each output to its PMOS diode gate (doc/ota.rst), and the sizing counts it in Q. The filter's row waits for the biquad (``biquad:spec:cm_step*``).
   * - R5
     - The MIM corner moves a small unit more than its area term alone. With tt trimmed low in the code range, ss_hot runs out of code short of 10 MHz, and the capacitance added by extraction takes it further down.
     - high
     - The sizing code picks B and I_unit so that tt lands near code 13 or 14 with 5 % of f0 to spare at both ends before layout. It fails under 3 % after extraction and is run again on the extracted netlist.
     - Sizing tests just inside and just past 3 %, ``f0_trimmed`` row
     - Covered in the sizing. The sizing takes the MIM corner from the kit's area and edge terms (the 8.345 um unit moves +14.0 % and −13.0 %, and the kit's unit is held against ngspice in ``tests/test_corners.py``), centres tt between codes 13 and 14 and fails when an end keeps less than 5 % (3 % with ``--stage extracted``). ``tests/test_sizing_checks.py`` holds each end just inside and just past 5 % and 3 %, in both corner orders. At the sizing printed by ``python -m tidegen.design.sizing`` tt trims at code 13, ss_hot at 27 with 6.2 % beyond 10 MHz at code 31, and ff_cold at 6 with 23.7 % below at code 0. On the schematic, which lacks the routing and MIM array wiring that the sizing counts for the drawn block, tt trims at code 9, ss_hot at 20 with 20.3 % beyond 10 MHz at code 31, and ff_cold at 3 with 17.7 % below at code 0 (``signoff run signoff/biquad.toml`` at commit 19d11e8). doc/sizing.rst, section Trim on the schematic, gives why the drawn-block centring is kept. The run against the extracted netlist waits for the layout (``biquad:spec:f0_trimmed``).
   * - R6
     - The ring check merged tap, li1 and met1, so a tap gap bridged by metal read closed and a met1 rail across a ring could read open.
     - medium
     - The tap layer alone (with its implant, and inside nwell for an n-tap ring) must form one polygon with one hole around the guarded devices. The planted gap is in the tap alone.
     - Ring check tests (bridged gap reads open, crossing rail reads closed), ``guard_ring_open`` fault
     - Covered now. ``python -m tidegen.checks.rings`` takes tap with its implant (and nwell for an n-tap ring) alone. In ``tests/test_rings.py`` a tap gap of one grid step reads open, a tap gap bridged by li1 and met1 reads open, and a met1 rail across a closed ring reads closed. The fault ``guard_ring_open`` (a gap in the tap of each ring, under its li1, met1 and implant) is caught in ``signoff run signoff/primitives.toml``, which passes DRC and LVS on the patched cells.
   * - R7
     - A row that was met and is later missed (for example ``thd``) can be put back in signoff/pending. The lock passes because the locked list still holds the row, and CI stays green.
     - medium
     - A row is removed from the locked list at the review after it is first met, so the lock refuses its return.
     - Lock check of ``signoff run``
     - Covered now
   * - R8
     - W = 0.425 um passes the 5 nm input check, but a licon centred on it lands at 0.1275 um, which the DRC deck flags as off grid.
     - medium
     - The geometry helpers snap every derived coordinate to 5 nm, and enclosures are checked after snapping.
     - DRC (KLayout deck and Magic) of the reference instances ``nfet_w0425_l0155_ring`` and ``pair_pfet_w0425_l0155`` (W = 0.425 um, L = 0.155 um) in ``signoff run signoff/primitives.toml``, and ``tests/test_grid.py``, which holds every vertex of every reference instance on the 5 nm grid and the licons of those two inside their diffusion
     - Covered now. Both instances pass DRC in the sign-off run at commit 717521c.
   * - R9
     - The integrated output noise of the first sizing (4/0.5 pair with 4/0.5 loads) is mostly flicker below 1 MHz and is over the 200 uVrms stretch limit.
     - medium
     - The pair gets a gate area near 8 um² per device and the PMOS loads an L of 1 um or more. The noise bench is run on the schematic before layout.
     - ``output_noise`` row
     - Estimated in the sizing, not met. The kept sizing (``make sizing`` at commit 4677a9d) estimates 195.0 to 232.7 uVrms over the three corners with a pair of 12 um² per device (L = 1 um) and PMOS loads of L = 1 um. Pairs of L = 0.5 um reach 167 uVrms but miss the THD row (review of the sizing, S3). The OTA's own stretch row ``noise`` reads the input-referred noise of ``ota1`` at 1.036 to 1.054 times the sizing's estimate on the extracted cell (``signoff run signoff/ota.toml`` at commit 4677a9d). The filter's row waits for the noise bench (``release1:stretch:output_noise``).
   * - R10
     - Sizing code that takes G = gm instead of gm/2 makes C1 twice too large. The ideal G-element test still passes because it takes G as input, and the error first shows as f0 falling short at code 31.
     - low
     - A single-OTA bench drives a floating C1. Its unity-gain frequency must be within 10 % of G/(2π C1), and its tail VDS must equal the sizing report.
     - Single-OTA bench
     - Covered now. The OTA's row ``ugf`` holds the unity-gain frequency into a floating C1 within 10 % of G/(2π (C1 + Cout/2)), with G = gm/2 and Cout (what the OTA puts on each of its outputs, Cc included) from the kept sizing. The extracted cells read 0.944 to 0.970 (``signoff run signoff/ota.toml`` at commit 4677a9d), and a sizing that took G = gm would read 0.5. The plan's form against C1 alone reads 0.855 to 0.884, because the compensation capacitor alone puts 3 % to 6 % of C1 across the outputs (doc/ota.rst). The tail node of ``ota1`` reads 228.3 mV at tt, code 0, against 233 mV from the sizing.
   * - R11
     - ``signoff`` builds nothing, so a ``[[fault]]`` patch on the generator never reaches build/gds and no fault is caught.
     - medium
     - Every ``[[fault]]`` entry has ``build = "make views"``.
     - Faults check of ``signoff run``
     - Covered now for ``guard_ring_open``, whose entry has ``build = "make views"``. The Makefile puts the tree's own ``src`` first on ``PYTHONPATH``, because the installed package would otherwise build the fault's copy from the unpatched sources. ``release1:fault:dac_msb_half_width`` and ``release1:fault:c2_halved`` follow with their parts.

Second review
-------------

The second review covered the plan alone. Both cases were found by reading the plan, and nothing was simulated. The figures of case 1 are I_T = 28 uA from the current table of the architecture (section Current budget at code 16, tt) and the arithmetic on it. Case 2 is a hand estimate that assumes 3 % mismatch between the two halves and half of the ripple on each wire. Its result follows from 20·log10(1/(0.5 × 0.03)) = 36.5 dB, against an input gain near 0 dB at 1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 34 16

   * - Case
     - Failing case
     - Result
     - Rule
     - Status
   * - 1
     - Each CMFB gets I_T/4. At balance I_T/8 reaches the PMOS diode, and the 1:4 mirror gives I_T/2 per load. That suits OTA 3 and OTA 4 with one pair, but OTA 1 and OTA 2 have two pairs, so each load must carry I_T. That takes all of the CMFB current into the diode and leaves the HP common mode with no upward control. With I_T = 28 uA the CMFB gets 7 uA, the diode 3.5 uA at balance and each load 14 uA, while OTA 1 and OTA 2 need 28 uA per load.
     - Holds for the plan. The arithmetic of the current table was checked by reading the plan.
     - The OTA's description gets this rule. The CMFB of OTA 1 and OTA 2 gets I_T/2, or its diode-to-load ratio is doubled. With I_T/2 the current table at code 16, tt, grows to 6·28 + 2·14 + 2·7 + 14 + 10 = 234 uA, still under 300 uA. A doubled ratio must still pass ``cm_step`` (R4). The trim bench fails when the HP or BP common mode is more than 25 mV from VCM.
     - Not built yet. ``release1:cell:ota``
   * - 2
     - The PSRR bench without mismatch sees the supply ripple cancel in the differential output, so it prints a figure that no real part has. With 3 % mismatch between the halves and half the ripple on each wire, PSRR is about 36 dB, under the 40 dB limit.
     - Holds for the plan.
     - ``psrr`` runs with device mismatch on a fixed number of seeded samples at the trimmed code and prints the lowest PSRR. The limit stays at 40 dB.
     - Not built yet. ``release1:stretch:psrr``

Review of the changes
---------------------

The rules taken from the second review change the plan, and the primitives added tap strips and bars, so one fresh reviewer read only the requirements (the two locked limits files) and the plan with the three changes: twice the CMFB current in OTA 1 and OTA 2, a PSRR bench with mismatch samples, and tap strips between rows and tap bars between units for latch-up. The reviewer simulated small circuits of its own sizing (input pair nfet 8/1 with ideal tails, PMOS units 2/1, CMFB nfet 2/0.5, 40 fF per wire) in short ngspice 45 runs, one thread each, outside the repository. Those figures compare cases with each other and are not the project's own. Findings marked R were worked out by reasoning alone.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 35 15

   * - ID
     - Failing case
     - Severity
     - What we do
     - Status
   * - A1
     - Two CM loops on HP, each with I_T/2 steered, leave 7.3° of phase margin at tt, code 16, and 5.0° at ff_cold, code 31, with 79 % to 83 % overshoot in a 20 mV VCM step. A grounded capacitor that tames it (1 pF per wire still overshoots 28 %) moves Q by far more than its 12 % window. Simulated.
     - high
     - The extra diode current of OTA 1 and OTA 2 comes as a fixed share from the DAC, with only a small steered part (the reviewer's example, I_T/8 steered and 3I_T/16 fixed, gave 24° to 26° and about 50 % overshoot, as BP has, at 223.5 uA in all). The CM step bench gets an HP case with both OTAs.
     - Covered for the OTA. With the CM compensation, the HP node driven by two ``ota2`` wired as OTA 1 and OTA 2 overshoots 8.7 % to 11.5 % at codes 0 and 31 on the extracted cells (``signoff run signoff/ota.toml`` at commit 4677a9d). Half of the diode current of OTA 1 and OTA 2 is steered (I_T/8 at balance), and I_T/8 is drawn out of FIX (review of the OTA plan, O2). In the biquad the DAC draws it by two sinks of two tail units on NB, 4.09 uA at tt, code 16 (doc/trim_dac.rst). The filter's CM step waits for its bench (``biquad:spec:cm_step*``).
   * - A2
     - A 1:8 diode-to-load ratio in place of doubled current is worse, 4° to 5° of margin, and oscillates with CMFB devices of L = 2 um. Simulated.
     - medium
     - Not used.
     - ``release1:cell:ota``
   * - A3
     - A CM step measured against the last sample of the window can read a sustained oscillation as 0 % overshoot and pass. Simulated on a ringing case.
     - high
     - The final value is the mean of a late window, and late ringing of more than a few percent of the step fails.
     - Covered for the OTA. The final value is the mean of the last 200 ns of the run, and the row ``cm_settle`` fails late ringing of more than 2 % of the change. ``tests/test_ota_measure.py`` holds a sustained ringing whose last sample sits on the final value, which fails it. The filter's row waits (``biquad:spec:cm_step*``).
   * - A4
     - Failing the trim bench on 25 mV of HP or BP common-mode error voids the binding rows f0, Q, gain and monotonicity for it. Simulated (mirrors drawn with unlike widths gave −25 to −52 mV, unit mirrors −8 to −11 mV).
     - medium
     - The trim bench prints the HP and BP common mode, and a row of our own configuration holds each within 25 mV of VCM. Mirrors are drawn as identical units. The sizing code takes tail margins with the input common mode 25 mV low.
     - Covered on the schematic. The sizing takes every tail, CMFB and load margin with the input common mode 25 mV below VCM, and every mirror is drawn from identical units. The OTA's own row ``cm_error`` holds each cell's output common mode within 25 mV of VCM at codes 0, 16 and 31 (13.0 mV worst, ``ota2`` at ff_cold, ``signoff run signoff/ota.toml`` at commit 4677a9d). The trim bench prints the HP and BP common mode at the trimmed code, and our own row ``inner_cm`` in signoff/biquad.toml holds the larger within 25 mV of VCM. On the schematic it reads 7.15 to 8.24 mV (ff_cold worst, ``signoff run signoff/biquad.toml`` at commit 19d11e8), and the output's ``cm_error`` 6.84 to 7.95 mV. The extracted item waits for the layout (``biquad:spec:inner_cm``).
   * - A5
     - At twice the current, CMFB devices of unchanged size put their source node at ss_hot, code 31, down to 0.168 V, the level of the main tails. Simulated.
     - medium
     - The sizing code reports the CMFB tail VDS as well.
     - Covered. The sizing reports the CMFB tail and CMFB pair margins at codes 0 and 31 and every corner (CMFB tail worst 66 mV, in doc/sizing.rst). The OTA's row ``headroom`` holds every input-pair tail and CMFB tail at least 50 mV above VDSAT at codes 0 and 31 on the extracted cells: 81.1 mV worst, an input-pair tail at ss_hot, code 31 (``signoff run signoff/ota.toml`` at commit 4677a9d).
   * - B1
     - ngspice 45 refuses a seed of 0 with only a warning, and a circuit loaded with an ``*_mm`` section draws from an unseeded generator unless a seed of 1 or more is set first. Simulated.
     - high
     - The PSRR bench uses seeds of 1 or more. The offset bench of the primitives repeats exactly under ``signoff`` (1.779521 mV in two runs of ``signoff run signoff/primitives.toml --only spec`` on one build).
     - Not built yet. ``release1:stretch:psrr``
   * - B2
     - Mismatch switched off gives about 280 dB and passes. Simulated.
     - medium
     - The bench fails when its samples show no spread.
     - ``release1:stretch:psrr``
   * - B3
     - The lowest of N samples depends on N and the seeds (lowest of 5 spanned 72.7 to 80.1 dB over 8 seed sets on the reviewer's circuit). Simulated.
     - medium
     - N and the seeds are fixed in the bench, and the bench prints N and the seed of the worst sample.
     - ``release1:stretch:psrr``
   * - B4
     - Ten samples on the extracted block take about 50 CPU s against the 20 s budget, and q_spread at three corners about 42 CPU minutes against 14. R.
     - medium
     - The samples reuse the nominal trimmed code. The budget is settled when the benches exist.
     - ``release1:stretch:psrr``, ``release1:stretch:q_spread``
   * - C1
     - A ring check that asks the tap layer for one polygon with one hole fails once strips add tap polygons. R.
     - medium
     - The check picks the outer ring polygon, and inner taps must not touch it.
     - Covered now. Each declared guard takes its own ring polygon, outermost first, and an inner strip or bar that touches the ring gives it a second hole, which never counts as a ring. Tests hold a strip touching the ring from either side and a bar touching it from above.
   * - C2
     - A strip touching bars could form a tap polygon with a hole that passes for a ring when the ring is opened. R.
     - medium
     - Strips and bars are drawn apart (bars span only the diffusion height, strips lie between the track groups). The ring's hole must hold the dummies too.
     - Covered now. The ring's hole must hold exactly the declared devices, dummies included, so a loop of strip and bars that holds only some of them is no ring. A test holds a hole that misses a dummy.
   * - C3
     - A strip or bar that loses its met1 link to the ring is seen by no check, because LVS joins taps through the substrate or well. R.
     - medium
     - The ring check proves each inner tap joined to the ring on metal, with a test that removes a link.
     - Covered now. Every other tap polygon of the ring's kind in its hole must reach the ring through licon and li1 up to met4. A test removes the met1 link of the strip of a generated ``pair_nfet_ota``, which then fails.
   * - C4
     - Magic grows LU.2 and LU.3 by 14.915 um from the licons on a tap, not from its edge, and an uncontacted tap counts for nothing. R, from the Magic tech file.
     - low
     - Fixed. The generator measures 14.8 um from tap contacts (``tests/test_latchup.py`` holds a case at 14.75 um and one at 14.85 um, and an uncontacted tap), and strips and bars are contacted along their length.
     - Covered now
   * - C5
     - A primitive drawn with ``ring="none"`` cannot check latch-up reach itself. R.
     - medium
     - The block gets a latch-up check on its own GDS.
     - Covered for the OTA. Every primitive of the OTA keeps its own ring, the block refuses when it is made any diffusion out of reach of every tap contact in its flattened geometry (``tests/test_ota.py`` holds a refusal), and both cells pass the sign-off's DRC (``signoff run signoff/ota.toml`` at commit 4677a9d). The top cell waits (``release1:cell:top``).
   * - C6
     - Much of the parameter range is refused (long fingers in wide units). R.
     - medium
     - The refusal names width, length and fingers with the allowed region, and the README states it. The review score draws from lists of sizes that are mostly accepted.
     - Covered now
   * - C7
     - Bars drawn only where needed could give A and B units unlike neighbours. R.
     - low
     - Held already. Once any bar is needed, every gap between units gets one. The redrawn pair has no bars and refuses a width that leaves diffusion out of reach of its ring and strips.
     - Covered now

The reviewer found these to hold: the 234 uA current table, the loss of CM control in OTA 1 and OTA 2 at I_T/4 (simulated), the settling of two CM loops on one node (simulated), the systematic CM error of unit mirrors well inside 25 mV, f0 staying at w0 with a grounded capacitor on HP, the planted faults being unaffected by the CM gate, and gradient cancellation in the two-row pair with a strip between its rows.

Review of the first landing
---------------------------

A layout review of the signed-off primitives at commit dc97603 read their extraction, tried bad inputs as a new user would and drew cells from the whole parameter space with unused seeds. Its findings are listed in the design review of the plan (section Review of the first landing). L1, L2, L3 and L7 concern the differential pair and are repaired. The pair is now drawn so that the array maps onto itself turned half a turn with A and B exchanged (Layout of the differential pair).

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 35 15

   * - ID
     - Failing case
     - Severity
     - What we do
     - Status
   * - L1
     - Tracks were stacked in the order nets first appear, so A and B wires differed in neighbours and crossings. Extracted GA against GB differed by 25 % in pair_nfet_f2 (3.19 against 2.40 fF), and DA-S against DB-S by 18 % in pair_nfet_ota (4.13 against 3.40 fF).
     - high
     - Every row is drawn alike with GA below, DA, S and DB over the diffusion and GB above, A straps at the left and B straps at the right, and a pattern that is not symmetric under the half turn with A and B exchanged is refused. The own row ``pair_balance`` reads the capacitors of the extracted netlist of every reference pair (3 %, or 0.05 fF where both are under 1.7 fF).
     - Covered now. ``pair_balance`` reads 0.00 to 0.30 over seven reference pairs at commit 079fb51, against 20.4 to 60.1 over the five pairs at ab9d101. ``tests/test_balance.py`` holds the reading, and an AC run of an extracted pair agrees with it.
   * - L2
     - Dummies had one finger beside units of several, and the centroid check counted letters, so DBDADABABD at 4 fingers was accepted with the centroids 0.78 um apart.
     - medium
     - Dummies have the units' fingers, and the centroids are checked on the drawn gates to one grid step. DBDADABABD is refused by the symmetry rule.
     - Covered now. ``tests/cases/pair/patterns.toml`` and ``tests/test_pair_layout.py``.
   * - L3
     - The met1 pins of pair_pfet_2row lay 88 % under their own met2 track, so no via1 could land on them.
     - high
     - A met1 pin hangs off the end of its track beyond all met2, and a met4 pin is a whole via4 landing. The pin check holds that every pin takes a via from the layer above clear of other metal on both layers.
     - Covered now. ``make pins`` on every built GDS, with a pin covered by its own track among the failing cases of ``tests/test_pins.py``.
   * - L4
     - Every cell drawn with ``ring="none"`` failed on its own: LU.2, LU.3 and for a pfet nwell.4 in DRC, B unlabelled (Mosfet) or untied (pairs) in LVS, and no extraction. No reference cell and no score draw used the option.
     - high
     - Without a ring a cell keeps the rows, strips and pins of the ringed cell and draws its tap as two contacted rails below and above the rows, joined on met1 up both sides, under the n-well of a pfet. Arrays that need tap bars get them at both row ends as well, and B is pinned on the rails. Latch-up reach is checked when the object is made, so a pair wider than about 27.4 um is refused without a ring. A block may join the rails to its own ring (C5 still holds for the block's GDS).
     - Covered now. Eight reference cells without a ring (Mosfet, pair and mirror, nfet and pfet) sign off in CI, and ``make score`` draws every ring option (SEED=2412 COUNT=48 at commit fb33be7: 46 cells drawn, 25 of them without a ring, all pass DRC, LVS, extraction and the LEF check). Two of the eight are the ringless draws of the review of the second landing (N1, npc.2 in a pair and met1.2 in a mirror between rows without a strip), which pass now that every ring option keeps its strips.
   * - L5
     - Two random draws survived the repairs of the time. An nfet Mosfet (W 0.42 um, L 0.18 um, 3 fingers, ptap, D and S on met3, G and B on met4) broke met3.2 and met4.2. A three-row pfet pair (W 1.11 um, L 0.205 um, 8 fingers, ``DDBABBBD/DAAAAAAD/DBBBABDD``, no ring, DB and S on met4) broke met1.2 between rows.
     - high
     - The Mosfet's G and B pads met across the ring margin, 0.265 um apart against 0.3 um, because the margin was taken before the pads were drawn and the B pad was centred on the ring. Commit 6cf0a5a holds the inner pads above the cell's contents and hangs the B pads below the ring's centre, which leaves at least 0.415 um. At commit 3a79ee4 every combination of met1 to met4 for D, G, S and B at widths 0.42, 1 and 5 um, lengths 0.15, 0.18 and 1 um and 1, 3 or 4 fingers (13,824 cells, nfet with ptap and pfet with ntap) passes DRC and LVS, where 2,016 of them failed at ab9d101. The pair's rows were stacked without a strip by a gap set by poly spacing alone. Every ring option now draws the strip between rows, so no such gap is left. Its pattern is refused by the symmetry rule of L1, so it is kept with the same sizes and pins and the accepted three-row pattern ``DDAABBDD/DBBDDAAD/DDAABBDD``.
     - Covered now. ``nfet_w042_l018_upper_pins`` and ``pair_pfet_3row_none`` are reference cells that CI signs off, and the pair is among the cells of ``pair_balance``.
   * - L6
     - A name ending in a newline, misspelt keywords, a port named twice in ``pin_layers``, full-width and signed length text, unsnapped lengths near the grid, unbounded echoes, and writes that stopped half way were all accepted.
     - medium
     - Names are matched whole, ASCII, 1 to 32 characters. Unknown keywords and a port named twice are refused. Length text is ASCII digits with a fraction and ``um`` or ``nm``, stored exactly on the grid. Echoed values are cut after 40 characters. Views are staged inside the build folder and moved into place only when all three are written, and an error names the path.
     - Covered now. Each bad input is a case in ``tests/cases/inputs/``, read by ``tests/test_inputs.py`` with a neighbour just inside each limit, and the writing cases leave nothing behind.
   * - L7
     - pair_nfet_ota held 16 um² of gate in 221.6 um², with seven met2 tracks a row and every unit its own diffusion.
     - medium
     - Sources are shared, drains never, tracks lie over the diffusion, dummies are tied on li1 beside themselves and pins stand on the row tracks.
     - Covered now. The ``[[goal]]`` of at most 150 um² reads 98.1 um² (``signoff run signoff/primitives.toml`` at commit 079fb51).
   * - L8
     - Blocks need hierarchy, instances, ports and one routing module.
     - medium
     - The netlist model and the OTA cell.
     - Covered now. ``tidegen.netlist`` holds transistors, capacitors, instances and subcircuits below the primitives and the writers, and the SPICE writer imports from it alone. Blocks place cells with transforms, written as GDS instances, ports are objects with layer, box and direction, and ``tidegen.geometry.route`` draws and checks wires and via stacks from the rule table. ``ota1`` and ``ota2`` are signed off (``signoff run signoff/ota.toml`` at commit 4677a9d, SIGNOFF PASS).

Review of the sizing
--------------------

The plan changed with the first sizing, so one fresh reviewer read only the requirements (the two locked limits files), the plan and the sizing of commit 9293ee0 (doc/sizing.rst with its report). The reviewer built a transistor-level biquad of its own from those sizes, with an ideal DAC current and a topology taken from the plan, and ran it in ngspice 45 at the three corners without mismatch, outside the repository. Those figures are the reviewer's and not the project's own. The first sizing had pairs of 6 units of 4/0.5 um per side, C2 of 12 units and B = 20.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 35 15

   * - ID
     - Failing case
     - Severity
     - What we do
     - Status
   * - S1
     - cm_step fails at every corner and both code ends. After the 20 mV VCM step HP overshoots 23 to 33 %, BP 42 to 44 % and LP 38 to 40 %, against 20 %. The CMFB diode node (1 diode and 8 load units of PMOS gate, or 2 and 16) puts a pole near 17 MHz, well below the CM unity-gain frequency. Simulated.
     - high
     - The CM loop is designed with the OTA, with its own phase-margin figure and the single-OTA and HP CM step cases (less CMFB gain, less gate on the diode node, or another CMFB). Grounded CM capacitors would raise Q.
     - Covered for the OTA by its CM compensation and its rows ``cm_step`` and ``cm_settle`` (see R4). The filter's row waits (``biquad:spec:cm_step*``).
   * - S2
     - Q higher than predicted: 0.777, 0.771 and 0.786 at tt, ss_hot and ff_cold against 0.758, 0.751 and 0.766, and 0.7957 at ff_cold with drain diffusion, over the 0.7918 limit. Simulated.
     - high
     - The tables gained the drain capacitance of one finger (Cgd and junction), and the sizing counts every drain and gate on each node. With that, the first sizing reads 0.788 at ff_cold in the sizing's own estimate. C2 is now 14 units against 6, and the sizing fails when Q leaves the window narrowed by 3 %.
     - Covered in the sizing. The kept sizing reads Q = 0.725 to 0.743, held against the ideal G-element deck in ``tests/test_biquad_ideal.py``. The transistor-level Q waits for the OTA and the trim bench (``biquad:spec:q*``).
   * - S3
     - THD fails at ff_cold: −38.4 dB (tt −41.5, ss_hot −46.1) at 1 MHz and 100 mVpp. The weak-inversion pairs have a linear range of about nkT/q, and the IN pair of OTA 1 sees the whole input. Simulated.
     - high
     - The sizing estimates THD from each pair's large-signal transfer in the node equations and fails above −43 dB. It read −40.2 dB for the first sizing, 1.8 dB better than the reviewer's run, hence the 3 dB. Pairs of L = 1 um in moderate inversion were chosen (12 um² per device).
     - Covered in the sizing. The kept sizing reads −43.1 dB at ff_cold. The pair model's third harmonic is held against an ngspice sweep within 1 dB (``tests/test_sizing.py``). The filter's THD waits for the thd bench (``biquad:spec:thd*``).
   * - S4
     - Little trim range at the top for ss_hot: 6.0 % beyond 10 MHz at code 31 (5.6 % with diffusion) against 7.3 % in the report, with 3 % needed after extraction. Simulated.
     - medium
     - The sizing now counts drains and gates, and the base is chosen for the kept candidate over every B from 12 to 20.
     - Open. The kept sizing reads 6.2 % at ss_hot. On the schematic, which lacks the routing and MIM array wiring that the sizing counts for the drawn block, tt trims at code 9, ss_hot at 20 with 20.3 % beyond 10 MHz at code 31, and ff_cold at 3 with 17.7 % below at code 0 (``signoff run signoff/biquad.toml`` at commit 19d11e8). doc/sizing.rst, section Trim on the schematic, gives why the drawn-block centring is kept. The run against the extracted netlist waits for the layout (``biquad:spec:f0_trimmed``).
   * - S5
     - Noise only sized at tt, while the row holds at every corner: ss_hot reads 209.8 uVrms. Simulated.
     - medium
     - The sizing estimates noise at every corner's trimmed code.
     - Covered in the sizing, and unmet. The kept sizing reads 207 to 248 uVrms (``release1:stretch:output_noise``).
   * - S6
     - The HP common mode sits 22 to 25 mV above VCM at ff_cold, because the fixed 3/16 diode share is drawn at full current while the tails deliver 91 to 96 %. Simulated.
     - medium
     - The fixed share must follow the tail's delivered current (a share at a matched low VDS, or fewer units), or a larger part is steered.
     - Covered for the OTA. OTA 1 and OTA 2 now steer half of their diode current and draw I_T/8 out of FIX. The shortfall is the same, but the CMFB pairs carry twice the current and so about twice the transconductance, which about halves the CM shift it costs. The benches draw FIX by a sink of two tail units on NB, as the DAC will. ``ota2`` reads 13.0 mV worst in the row ``cm_error`` (``signoff run signoff/ota.toml`` at commit 4677a9d). The HP common mode of the filter waits (``biquad:spec:inner_cm*``).
   * - S7
     - The DAC is not sized: no W or L for the cells, the IREF diode of 51 cells, the switches or the PMOS mirrors. For the 15 to 16 step the cell sigma must stay under about 5.7 % (3 sigma), which in weak inversion needs WL of about 3.7 um² per cell. Reasoned.
     - medium
     - The DAC cells are sized with the trim DAC (L of 2 um or more, moderate or strong inversion), with the cell sigma and the worst DNL at the MSB in its report.
     - Not built yet. ``release1:cell:trim_dac``
   * - S8
     - The 30 fF allowance per wire is optimistic for the drains on HP, where each wire carries 144 um of PMOS and 96 um of NMOS width. Simulated (Q rose by 0.0097 at ff_cold with diffusion).
     - low to medium
     - Drains are counted from the table, and the allowance is left for routing.
     - Covered in the sizing

The reviewer found these to hold in its own circuit: tail and CMFB margins of about 95 mV or more, the CMFB diode at 0.652 V at ss_hot and code 31, trimmed codes of 14, 28 and 6, half-steps of 1.34, 0.92 and 1.80 %, a smallest step of 1.70 % without mismatch, a passband gain of −0.064 to −0.079 dB, about 214 uA from VDD and IREF at code 16, and the MIM unit and the quantization of I_unit.

Second review of the sizing
---------------------------

The fixes of S2, S3, S5 and S8 changed the plan again (C2 of 14 units, pairs of three units of 4/1 um per side, the candidate search), so a second fresh reviewer read only the requirements, the plan with a note of those changes and the sizing of commit c39d6df. It built its own transistor-level filter from the report's sizes with an ideal CM feedback and its own wiring estimates, and ran it in ngspice 45 at the three corners without mismatch, outside the repository. Its circuit put f0 at the trimmed codes at 9.867, 10.014 and 10.049 MHz against the sizing's 9.873, 10.009 and 10.033 MHz, the tail nodes within 1 mV and G at code 16, tt, at 108 uS against 107.3 uS.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 35 15

   * - ID
     - Failing case
     - Severity
     - What we do
     - Status
   * - T1
     - THD at ff_cold reads −41.6 to −42.1 dB at code 6 (two CM feedback models) against the sizing's −43.1 dB, so the estimate is 1.0 to 1.5 dB optimistic at the corner that binds, and about 2 dB is left to the −40 dB limit. THD worsens by about 0.5 dB per code lower. At tt and ss_hot the estimate is within 0.3 dB. Simulated.
     - medium
     - The 3 dB guard is kept, since no candidate of the search reaches the −44.5 dB that the reviewer suggests without losing trim range at ss_hot or pair offset margin. The thd bench on the schematic and on the extracted block decides, and a filter-level check of the estimate at ff_cold comes with the OTA.
     - Open. ``biquad:spec:thd*``
   * - T2
     - Q reads about 2 % above the sizing at every corner (0.746, 0.738 and 0.757 against 0.733, 0.725 and 0.743), still inside the sizing's narrowed window. Q rises about 0.019 per 100 fF on each HP wire, so a CM compensation capacitor at HP uses up the 3 % guard at about 55 fF per wire. Simulated.
     - medium to low
     - The OTA's CM compensation gets a capacitance budget in the Q estimate before cm_step is solved, and the predicted Q is held against a transistor-level AC run with the OTA.
     - Budgeted. The compensation is 50 fF per wire from each of OTA 1 and OTA 2 on HP and 100 fF on BP and LP, counted in the sizing's Q, and C2 is 18 units, which gives Q of 0.661 to 0.676 in the estimate (``make sizing`` at commit 4677a9d). The transistor-level Q waits (``biquad:spec:q*``).
   * - T3
     - Code 31 at ss_hot reaches 10.651 MHz (6.5 %), and 10.556 MHz with 30 fF more on each wire of BP, LP and HP. The 3 % left after extraction is reached at about 115 fF per wire above the routing allowance. Simulated and reasoned.
     - low
     - BP and LP routing is extracted early, and the trim DAC's systematic error is kept inside this margin.
     - Open. ``biquad:spec:f0_trimmed*``
   * - T4
     - The current table counts six tails at 28.18 uA, while a tail delivers 92.4 % at tt, code 16, about 12 uA less in total, which uses half of the 10 % allowed between the table and the simulated supply current. Simulated and reasoned.
     - low
     - The comparison with the supply bench takes the delivered tail current, which the sizing already reports.
     - Open. ``biquad:spec:supply_current*``

The reviewer found these to hold in its own circuit: the tail delivering 93.2 % at ss_hot, code 31 (the sizing assumed 91.6 %), the f0 ratio over the top codes, half-steps of 3.98 % and 3.76 % beside code 6 at ff_cold, a smallest step of 1.49 % without mismatch, a passband gain of −0.068 to −0.084 dB, DC gains of 51 to 64 (two pairs) and 102 to 128 (one pair), Q inside the window with C2 of 14 units, and THD at tt and ss_hot with 6 dB or more to spare.

Review of the second landing
----------------------------

A second layout review of the signed-off primitives drew 40 cells of all five kinds with an unused seed, ran 2,500 more draws through the constructors alone and ran fresh Monte Carlo decks of the pair and mirror benches on the extracted netlists. Its findings are listed in the design review of the plan (section Review of the second landing). N1 was found on cells without a ring, which the ring options of L4 redrew.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 35 15

   * - ID
     - Failing case
     - Severity
     - What we do
     - Status
   * - N1
     - Rows without a tap strip between them: an nfet pair of W 0.42 um, L 0.15 um without a ring broke npc.2 (0.18 um against 0.27 um), and a two-row interdigitated nfet mirror of the same size broke met1.2 (0.10 um), because the gap between rows followed poly spacing alone.
     - high
     - Every ring option draws a tap strip between rows, so rows never face each other. The strip and the row above it are placed by the spacing rules of every layer at their facing edges (diff, tap, poly, npc, licon, li1, mcon, met1 and up, and the implants), taken over all rows so that rows stand at one pitch. In the mirrors met1 binds, and the cells are 0.37 um shorter per strip than with the earlier fixed gaps. In the pair li1 and the poly contacts bind, 0.005 um below the earlier gap.
     - Covered now. Both reproducers are reference cells (pair_nfet_w042_none, mirror_nfet_rows_none). ``tests/test_reference.py`` holds that a tap strip spans every band between rows of every multi-row reference cell, and ``tests/test_facing.py`` holds the gap rule.
   * - N2
     - Common-centroid mirrors that the README promises were refused. Ratios (2, 4) and (4, 4) on three rows and (2, 6) on four read 0.105 um apart in y, because a row holding other nets got other tracks and another height. (1, 4) on three rows was refused for an odd filler count that a 3 by 3 grid holds.
     - medium
     - Every row carries the tracks of all rows and is drawn at one height, so a point-symmetric grid is common centroid as drawn. Where one count is odd, a row is made one unit longer if that gives a grid of odd rows and columns with the odd count at its centre, so (1, 4) on three rows is drawn as ``DD2DD/D212D/DD2DD``.
     - Covered now. ``tests/cases/mirror/patterns.toml`` holds 13 drawn and 5 refused patterns with the refusal text, and every drawn case is checked for one row pitch and coincident centroids. mirror_nfet_2to4_3rows and mirror_pfet_1to4_3rows_none are reference cells.
   * - N3
     - Inputs were taken without a word: rows beside a pattern of another row count, ratios given as a set or a dict (order arbitrary), and a B pin layer on a ring-none Mosfet, whose B pin was dropped.
     - medium
     - A pattern sets rows, and rows given beside it must equal its row count. Ratios must be a tuple or a list, and pin layers a map or a list of pairs. A pin layer for a port the cell lacks is refused with the ports it has. A ring-none Mosfet has a B pin since L4, on the layer given.
     - Covered now. ``tests/cases/inputs/silent.toml`` (11 refused and 4 accepted cases) and a test that the ring-none body pin takes its given layer.
   * - N4
     - The README's ``pip install -e`` stopped with "externally-managed-environment" on the machine's Debian python3.
     - medium
     - ``make`` creates its own virtual environment in ``.venv`` with the first python3 on PATH and installs the project there, and the README's set-up is ``make`` and ``make check``. ``.ci/run`` installs python3-venv where it is missing.
     - Covered now. The set-up was run with Debian's python3 3.13.5 first on PATH and an empty HOME: the bare ``pip install`` stops as reported, and ``make`` and ``make check`` pass (the closing note of this work gives the run).
   * - N5
     - The pair bench holds both drains at one ideal voltage with an ideal tail, so pair_offset is the pair's threshold offset alone. No bench measures the OTA's offset with its loads and tail mirror mismatched, and the lowpass output is DC coupled.
     - low
     - An OTA and filter output offset figure under mismatch, as a stretch row of our own with the filter.
     - Open. ``release1:stretch:output_offset``

``make score`` now draws all five kinds. With seed 5117 and 80 draws at commit f2ef769 it drew 74 cells (10 mirrors, 9 MIM arrays, 24 without a ring), and every one passed DRC, LVS, extraction and the LEF check. With seed 5231 and 60 draws at commit 6686a47, after the strips were placed by their facing layers, it drew 56 cells (7 mirrors, 12 MIM arrays, 9 without a ring), and every one passed. The refused draws were pairs and Mosfets out of latch-up reach, mirrors with two odd counts and MIM arrays over the area limit or with more than one odd count.

Review of the OTA plan
----------------------

The OTA changed the plan (a MIM capacitor from each OTA output to its PMOS diode gate for the CM loop, one bias diode unit in each OTA's tail array fed through NB, the fixed share of OTA 1 and OTA 2 drawn out of a port FIX, the device sizes as drawn and the block layout), so one fresh reviewer read only the requirements (the two locked limits files), the plan and a note of those changes. The reviewer built its own OTA and biquad schematics from the note and ran them in ngspice 45 at the three corners without extraction or mismatch, outside the repository. Those figures are the reviewer's and compare cases with each other. Findings marked R were worked out by reasoning alone.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 35 15

   * - ID
     - Failing case
     - Severity
     - What we do
     - Status
   * - O1
     - THD at ff_cold reads −41.1 dB against −40 dB with the pair of four 3/1 units, which runs near gm/ID 21 at the fast corner's trimmed code. tt reads −46.1 dB and ss_hot −52.3 dB, and Cc moves THD by 0.2 dB at most. Simulated.
     - high
     - The sizing keeps its 3 dB guard on its own estimate, which reads −43.1 dB at ff_cold for the kept sizing (C2 of 18 units). C2 of 16 units reads −43.5 dB with Q of 0.715. The thd bench on the schematic decides, with the trim DAC and the biquad.
     - Open. ``biquad:spec:thd*``
   * - O2
     - The HP common mode sits 24 to 27 mV above VCM at ff_cold when OTA 1 and OTA 2 steer only a quarter of their diode current and a sink of three units on NB draws the fixed share, because the tails deliver 6 % to 9 % less than their mirror ratio. An ideal current on FIX hides 6 to 13 mV of it. Simulated.
     - medium
     - Half of the diode current is steered and I_T/8 is drawn out of FIX. The CMFB pairs then carry twice the current, so the same shortfall moves the common mode about half as far (the reviewer found the same trend with a fixed share of 2.75/16). The OTA benches draw FIX by a sink of two tail units on NB.
     - Covered for the OTA and on the schematic. ``ota2`` reads 13.0 mV worst in the row ``cm_error`` (``signoff run signoff/ota.toml`` at commit 4677a9d). In the biquad's schematic HP sits 1.9 to 4.7 mV from VCM at the trimmed codes (``signoff run signoff/biquad.toml`` at commit 19d11e8). The extracted item waits (``biquad:spec:inner_cm``).
   * - O3
     - Cc on HP adds a pole that raises Q by 5.7 % at fixed C1 and C2, and the two-integrator formula does not show it. Simulated.
     - medium
     - The sizing reads Q from the lcapy derivation with the grounded HP capacitance, which holds the HP pole, and counts Cc on every node. It now keeps C2 of 18 units.
     - Covered in the sizing and on the schematic. Q is 0.661 to 0.676 in the estimate. On the schematic, which lacks the drawn block's wiring, Q reads 0.653 to 0.665 at the trimmed codes (``signoff run signoff/biquad.toml`` at commit 19d11e8). The extracted item waits (``biquad:spec:q``).
   * - O4
     - The output noise reads 215, 239 and 199 uVrms at tt, ss_hot and ff_cold with C1 of 0.87 pF, over the 200 uVrms stretch row. Cc adds 0.7 %. Simulated.
     - low
     - Unchanged: the stretch row stays unmet.
     - Open. ``release1:stretch:output_noise``
   * - O5
     - The f0 step from code 0 to code 1 is 5.05 % to 5.19 %, so a fast corner that trims at code 0 or 1 would break the plan's 2.5 % half-step. Simulated.
     - low
     - The sizing fails any corner whose half-step exceeds 2.5 %, before and after extraction. ff_cold trims at code 7.
     - Covered in the sizing
   * - O6
     - Each Cc pair drawn as a MIM array with a dummy ring costs about 800 um² per OTA, the largest item of the change. R.
     - low
     - A plain capacitor without dummies would do, since Cc need not match.
     - Open. The arrays take about 1,500 um² in ``ota1`` (``release1:stretch:core_area``)
   * - O7
     - With ports and spines at the left edge the P and N wires differ in length and neighbours, which turns common-mode signals into differential ones. The reviewer estimates 1 to 2 fF of imbalance on about 300 fF. R.
     - low
     - The P and N capacitances of the extracted OTA are compared, and a floorplan that mirrors every P wire onto its N wire is the fix.
     - Open. Measured on the extracted cells at commit 3b92a39: OUTP 109.7 fF against OUTN 116.4 fF in ``ota1`` and 130.6 against 138.6 fF in ``ota2`` (5.8 %), inputs within 1.5 fF (doc/ota.rst). ``release1:stretch:psrr``, ``release1:stretch:output_offset``

The reviewer found these to hold in its own circuits: CM steps of 0 % to 4.4 % at OUTP, BP and HP in the biquad with 30 and 150 fF per wire and no late ringing, while without Cc the step overshot 37 % to 129 % and oscillated at ss_hot, code 31; PG behaving as an AC ground for the differential signal (predicted Q 0.807, simulated 0.8074); start-up from zero supply and bias, and from outputs at 1.8 V, within 0.1 us; a code jump from 0 to 31 and back; tail nodes of 0.164 to 0.254 V with at least 95 mV above VDSAT; about 211 uA at code 16, tt; a trim reach f0(ss_hot, 31)/f0(ff_cold, 0) of 1.30; pair offset sigma of 1.58 mV over 40 copies; the two CM loops on HP not fighting; and the shared NB node reaching the differential path only through mismatch.

Review of the DAC and biquad plan
---------------------------------

The trim DAC and the biquad's schematic add to the plan (the DAC's circuit and sizes, two cell arrays on one gate, the NB and FIX outputs, and keeping the drawn-block centring when the schematic trims at code 9), so one fresh reviewer read only the requirements and a note of the plan, not the code. The reviewer built the DAC as a bare sub-circuit of its own with ideal tail drains and FIX nodes and ran it in ngspice 45 at the three corners, with one 40-sample mismatch run at tt (tt_mm models, seeds 11 and 12), outside the repository. It did not build the OTAs or the biquad. Those figures are the reviewer's. Findings marked R were worked out by hand from simulated device figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - ID
     - Failing case
     - Severity
     - What we do
     - Status
   * - D1
     - At ss_hot, code 31, a tail with its drain 28 mV above VDSAT carries 44.17 uA against the table's 49.14 uA, 10.1 % low, and even at 0.3 V every corner reads 3.9 % to 4.8 % low at code 31, because the NB diode sits at 0.59 V and the tail far lower. Simulated.
     - high
     - The DAC's ``full_scale`` row compares the tail current at code 31 with the sizing's figure, the table current times the share that the sizing itself gives the tail at that VDS (90.55 % at ss_hot, code 31), since the sizing takes that loss into G. The ratio against the bare table current is printed beside it. A replica-biased NB diode (the reviewer's fix) would change the OTA cells and is left to the centring of design step 7.
     - Covered by the row. ``full_scale`` reads 1.022 to 1.027 and the bare-table ratio 0.909 to 0.928 (``signoff run signoff/trim_dac.toml`` at commit 19d11e8).
   * - D2
     - With a one-unit NB diode and a two-unit PMOS output per OTA, each OTA's tail current carries its own error of 3.84 % (sigma, 40 samples at tt), and Q, which follows the G ratios, spreads by about 2.8 % at tt and 3.4 % at ff_cold. R from simulated sigma. One diode for every tail gives about 0.7 %.
     - medium
     - Changed. One NB output of I_T/4 feeds the one-unit diodes of all four OTAs, as the architecture's single diode that biases every tail, so an OTA differs from another only by its own tails. The FIX sinks sit on the same NB.
     - Covered in the design. ``q_spread`` is not measured yet (``release1:stretch:q_spread``).
   * - D3
     - The drawn block, once extracted, may reach only about 10.4 MHz at ss_hot, code 31, 4 % beyond 10 MHz against the 5 % asked before layout. R, approximate.
     - medium
     - The ss_hot end is held on the extracted block, where the sizing is run again and I_unit or B redrawn (design step 7). On the schematic ss_hot keeps 20.3 % beyond 10 MHz.
     - Open. ``biquad:spec:f0_trimmed``
   * - D4
     - The MSB step from code 15 to 16 spreads by 0.140 unit (tt) and 0.166 unit (ff_cold) with W 2 L 4 um cells, so the half-unit ``step`` row is 3.1 and 2.65 sigma away, about 0.4 % of dies. R, with 0.145 unit from the mismatch run.
     - low
     - Unchanged for now. W 1 L 8 um cells at the same area would give about 3.75 sigma but grow the two arrays from about 3,900 to 5,900 um², against the core area row. The DAC's mismatch is not part of its rows.
     - Open. A mismatch run of the DAC is not written (``release1:stretch:q_spread``)
   * - D5
     - The FIX sinks draw 4 % to 7 % above I_T/8 with FIX at 1.0 V, but the PMOS diode of OTA 2 sits at 0.60 to 0.73 V at tt, where the excess is −0.3 % to +2.8 %. FIX2 mirrored from NB1 does not follow OTA 2's own tails. Simulated.
     - low
     - The DAC's bench holds FIX at 0.75 V, inside the 0.65 to 0.87 V where the schematic's PMOS diode sits. Both sinks now sit on the shared NB (D2).
     - Covered. The sinks read 1.4 % to 5.3 % above I_T/8 (``signoff run signoff/trim_dac.toml`` at commit 19d11e8).
   * - D6
     - One 1/0.5 um switch behind the 16-cell group drops 22 mV at tt, 41 mV at ss_hot and 14 mV at ff_cold at code 31, not the note's 1 mV, and makes 15 to 16 the smallest nominal step at ss_hot. Simulated.
     - low
     - Changed. Every switch has one 1/0.5 um finger for each cell behind it.
     - Covered. The MSB step reads 0.904 to 0.918 units and the least step 0.864 units at code 30 (``signoff run signoff/trim_dac.toml`` at commit 19d11e8).
   * - D7
     - With ``alter`` and no reset every code starts from the previous operating point, so a wrong CM state at the first code would carry through the sweep, and an output that inverts could still show a −90° crossing. R.
     - low
     - Not changed in this step. The passband row reads the 10 kHz gain in magnitude only.
     - Open. A start-up run per corner and a phase check at 10 kHz are not written.

The reviewer found these to hold in its own circuit: SUM at 0.54 to 0.68 V and every cell drain at 0.497 V or more at ss_hot against a VDSAT of 0.103 V, with the PMOS outputs 1.03 V or more from VDD; nominal steps of 0.928 to 0.939 unit; NB within −0.3 % to +1.7 % of its ideal at every corner; an off switch leaking 8.8 pA and all leakage under 0.4 nA at ss_hot against a 142.9 nA half cell; a cell output resistance of 56 MΩ at ss_hot; 26.04 uA drawn by the DAC at tt, code 16, IREF included, against the table's 26 uA; no zero-current state of the DAC while IREF flows; f0 inside 3 to 30 MHz at every corner and code; and keeping the drawn-block centring for this step, since a schematic centred at code 13.5 would leave the extracted block near 9.1 MHz at ss_hot, code 31.

Review of the third landing
---------------------------

A review of the signed-off primitives and both OTA forms ran the set-up on a fresh clone, drew 48 cells from the whole parameter space and 37 more through ``make score``, and built a biquad of its own from the extracted OTA cells. Its findings are listed in the design review of the plan (section Review of the third landing). This table holds P1, which concerns our own ring and pin checks, and P2, whose layout half the top cell answers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - ID
     - Failing case
     - Severity
     - What we do
     - Status
   * - P1
     - The ring and pin checks took what a layout must hold only from a reference cell of the same name, so on every cell of ``make score`` and on any cell a user draws they stopped with "no reference cell named score55813_0 declares what its layout must hold" and judged nothing. Two of the four per-cell invariants were never held off the reference list.
     - high
     - ``write`` puts a declaration view ``decl/CELL.toml`` beside the LEF from the same object (its rings, a block's from its parts, and the metal of every pinned port), and both checks read it for a cell that is no reference cell. ``check_cell`` holds a written cell against its own object in one call. ``make score`` runs both checks on every drawn cell against its object and prints a ring and a pin column beside DRC, LVS, extraction and LEF, and a failure in any column fails the score.
     - Covered now. ``make score SEED=7321 COUNT=40`` at commit 1a4101e drew 36 cells (4 refused), and all pass in all six columns, with 19 rings closed. ``tests/test_declaration.py`` holds the score's ring column failing on drawn cells of a tree copy with ``guard_ring_open`` applied, the pin column failing on a declared layer other than the drawn one, and missing, empty and garbled declaration views failing with the view's path.
   * - P2
     - The sizing's Q and f0 held for the schematic OTAs but not for the drawn ones. A biquad of the extracted OTA cells read f0 5.3 % lower and Q 10 % higher than with the schematic cells (0.7335 against 0.6662 at tt, code 15), because the extracted cells put 110 to 139 fF on each output wire where the sizing allows 30 fF, and BP, which holds the small C1, gains relatively more than LP.
     - high
     - Layout half, in this step: each OTA cell gives OUTP and OUTN at its right edge, and the two output tracks of its load channel are joined by a met4 link at one of their own risers in place of a spine at the left. The block places the OTAs in signal order, so each output meets the next OTA's inputs and the MIM array within the gap between them. The sizing half (counting what the drawn block puts on each node and centring Q on what is simulated) is the centring step's.
     - Layout half done; sizing half open. On the block's extraction at commit 1985a99 every binding row passes, with Q 0.7406 to 0.7741 (0.7918 at most) and ss_hot trimming at code 31. The OTA cells' output wires kept 113.5 to 141.0 fF of C lines (within 4 fF of before), of which 71 to 79 fF lie in the Cc array and the load array, so the routing was not where the capacitance was. C1 reads 1208.6 fF against the sizing's 1084.3 fF and C2 2900.2 fF against 2820.4 fF (doc/biquad.rst, Extracted capacitance against the sizing). ``release1:stretch:q_spread``

Review of the layout plan
-------------------------

Before the block's layout, one reviewer with no part in the plan read the specification, the plan and the issues of design step 7, and worked cases through them with the figures of a biquad built from the extracted OTA cells. Nothing was simulated for that review. Its findings are listed in the design review of the plan (section Review of the layout plan). This table holds K1, K3 and K4, which the top cell answers, and K2, the order of the work that follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - ID
     - Failing case
     - Severity
     - What we do
     - Status
   * - K1
     - The hand check of f0 used G/(√2 C1) with C1 from the MIM model, which holds only for C2 = 2 C1 on ideal nodes, and read 54 to 67 % off against the trim bench.
     - high
     - The hand checks use w0 = sqrt(G1 G3 G4/(G2 C1 C2)) with the whole capacitance across BP and LP and G from the single-OTA bench at the code. On extraction C1, C2 and HP are read from the flat netlist (MIM units across and to ground, wire to wire and wire to ground) with the transistor terms of the sizing's node model added, and Q is taken from the sizing's lowpass with HP.
     - Covered now. At tt, code 16, on the extraction of commit 1985a99 the hand f0 is 10.091 MHz against 9.896 MHz from the trim bench (+2.0 %) and the hand Q 0.7469 against 0.7552 (−1.1 %), with C1 1208.6 fF, C2 2900.2 fF and 393.7 fF across HP (doc/biquad.rst). The run is documented, not a test, and was made at tt alone.
   * - K2
     - THD, the filter's CM step and the OTA redraw for area came after the centring, and each repair moves Q and f0.
     - high
     - Order: layout with faults (this step), then THD, CM step and area, then the centring, which closes on every binding row.
     - Followed. ``biquad:spec:thd*``, ``biquad:spec:cm_step*``, ``release1:stretch:core_area``
   * - K3
     - Once the layout is named, ``signoff`` holds the rows on the extracted netlist alone, and the schematic is no longer judged, though it read Q about 10 % below extraction.
     - high
     - ``make schematic-rows``, in ``make check`` after the sign-off, runs the trim bench at the three corners and the supply bench at tt on the schematic with ``signoff sim ... --schematic`` and holds the figures to the same binding rows. A miss must be listed as ``biquad_schematic:ROW`` with its corner and figure, a listed row that passes fails, and a missing, void or garbled run fails.
     - Covered now. At commit 3766194, and again at commit eca2278 with the layout named, every binding row passes on the schematic (Q 0.6532 to 0.6650, f0 9.841 to 9.913 MHz), so no ``biquad_schematic`` line is listed. On extraction Q reads 0.7406 to 0.7741, so the centring must hold both netlists inside 0.6222 to 0.7918.
   * - K4
     - The filter's two faults came last, so the block's extracted rows could land with no fault showing that f0_monotonic and q can fail on the block.
     - medium
     - Both patches come with the top cell, each entry with ``build = "make views"``: dac_msb_half_width caught by spec:f0_monotonic, and c2_halved (every second C2 unit on the dummy net, in the layout code alone) caught by lvs and by spec:q.
     - Covered now. ``signoff run signoff/biquad.toml`` at commit 1985a99 caught all three: the least step read −22.0 % to −24.6 %, LVS found 19 capacitor groups against 20, and Q read 1.104 to 1.168.
