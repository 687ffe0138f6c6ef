# tidegen

tidegen draws SKY130 analog layout primitives from typed parameters. Each primitive is one Python object that writes its SPICE subcircuit from its logical view (devices and nets) and its GDS and LEF from its geometry, so LVS compares two views that were made apart. Transistors are drawn directly in klayout.db from the rule table in `src/tidegen/tech/sky130.py`; no kit PCell or macro is used. The first release adds a trimmable 10 MHz gm-C lowpass biquad built from these primitives.

## Set-up

On a fresh machine with the tools below, from the repository's root:

    make
    make check

`make` creates a virtual environment in `.venv`, installs the project into it (again only after `pyproject.toml` changes) and builds GDS, SPICE, LEF and the declaration view of every reference cell and block into `build/`. `make check` runs the tests, the own ring and pin checks, every sign-off configuration (primitives, OTA, trim DAC and biquad) and the schematic rows of the biquad, and then prints `signoff/pending`. `.ci/run` installs any missing Debian package and then runs the same two commands.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, LEF, specification, rebuilt views) |
| ngspice 45 | benches, with the kit's combined models |
| Magic, netgen, KLayout | run by `signoff` |
| Python 3.10 or later with klayout, pydantic, numpy, sympy and lcapy | the generators and the design calculations |

The kit is sky130A under `$PDK_ROOT`. `make` stops with a message that names a missing kit file or tool.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/primitives.toml`, `signoff/ota.toml`, `signoff/trim_dac.toml` or `signoff/biquad.toml` is signed off. `SIGNOFF OPEN` means that every failure is still on the pending list in `signoff/pending`, and it is not signed off.

## Use

```python
from tidegen.primitives.differential_pair import DifferentialPair
from tidegen.units import um

pair = DifferentialPair(name="pair_in", device="nfet_01v8", width=um(2), length=um(1),
                        pattern="DABBAD/DBAABD", ring="ptap", pin_layers={"GA": "met3", "GB": "met3"})
pair.write("build")     # build/gds/pair_in.gds, build/spice/pair_in.spice, build/lef/pair_in.lef, build/decl/pair_in.toml
```

Every length carries its unit (`um(...)`, `nm(...)` or text such as `"425nm"`) and must lie on the 5 nm grid, where it is stored exactly. Text is ASCII digits with an optional decimal fraction and `um` or `nm`, with no sign, exponent or space. A cell name is 1 to 32 ASCII letters, digits and `_`, starting with a letter, because GDSII readers take structure names of up to 32 characters. A value out of range, a keyword that is no field of the primitive, a port named twice in `pin_layers` or one the cell does not have, and a set where an ordered value is needed fail when the object is made, with an error that names the field, the value (cut after 40 characters) and the allowed form or range, and nothing is written. `write` puts the four views (GDS, SPICE, LEF and the declaration of Own checks) in a staging folder inside the build folder and moves them into place only when all four are written, so a failure leaves no view behind and names the path.

| primitive | ports | parameters |
|---|---|---|
| `Mosfet` | D G S B | device, width, length, fingers, units, ring, pin_layers |
| `GuardRing` | D G S B | a `Mosfet` inside a p-tap ring (`ptap`) or an n-well with an n-tap ring (`ntap`) |
| `DifferentialPair` | DA DB GA GB S B | device, width, length, fingers, pattern, ring, pin_layers |
| `MirrorArray` | G, Dk for each output, S B | device, width, length, fingers, ratios, diode, placement, rows, pattern, ring, pin_layers |
| `MimArray` | Pk Nk for each capacitor, DUM | ratios, units, unit_size, split, pin_layers |

A pattern is one or more rows of unit letters separated by `/` (for example `DABBAD/DBAABD`). A and B are the two devices, D is a dummy with the units' fingers and every terminal on S, and every row begins and ends with a dummy. The centroids of A and B must coincide, both in the letters and in the drawn gates. The pattern must also read the same when it is turned half a turn with A and B exchanged (`DABBAD/DBAABD` and `DABBABAABD` do, `DABBAD` does not), because the pair is drawn with that symmetry so that every A wire has the shape of a B wire. Ports are placed on met2 and the body on met1 unless `pin_layers` names another metal (met1 to met4), and DA and DB, like GA and GB, take the same layer. doc/pair_layout.rst describes the layout, and the own row `pair_balance` holds its balance on the extracted netlist.

A `MirrorArray` holds units on one gate G and one source S, `ratios[k]` units for entry k, and drives port Dk from entry k (D1, D2, ... in the order of `ratios`). With `diode=True` (the default) entry 1 is the diode-connected input, its drain is G, and it has no port of its own, so `ratios=(1, 6)` gives the ports G D2 S B. `ratios` must be a tuple or a list, since its order names the ports. With `placement="common_centroid"` (the default) the units are placed point symmetric about the centre of `rows` rows, and every entry's centroid, taken on the drawn units, must coincide. Every row carries the tracks of all rows and is drawn at one height, so a point-symmetric grid is common centroid as drawn. At most one count (an entry's or the filler dummies') may be odd, and it sits at the centre of a grid with an odd number of rows and columns. A row is made one unit longer where that turns the grid odd, so `ratios=(1, 4), rows=3` is drawn as `DD2DD/D212D/DD2DD`. `placement="interdigitated"` spreads the entries evenly along the rows without that promise, which suits ratios such as 1:1:2:4. A `pattern` such as `D2221222D` (digits for entries, D for a dummy) overrides the placement and sets `rows`. A `rows` given beside it must equal its row count. Dummies have the fingers of the units and every terminal on B.

In a `Mosfet` or `MirrorArray` each unit is its own diffusion with its fingers. Gates are contacted below the diffusion and joined on met2 tracks under the row, and sources and drains rise on met1 to met2 tracks above it. Rows of one cell are joined by met1 straps at the left. A tap strip lies between rows, placed with the row above it as close as the spacing rule of every layer at their facing edges allows, and, where the fingers are long, a tap bar between units, so that no diffusion is 15 um or more from a tap (LU.2, LU.3). A size that even then leaves diffusion out of reach (fingers longer than about 25 um in units wider than about 29 um) is refused when the object is made, and more units of fewer fingers are the remedy.

Every ring option gives a cell that passes DRC, LVS, extraction and the LEF check on its own. `ring="ptap"` (nfet) and `ring="ntap"` (pfet, with its n-well) close a tap ring around the cell. `ring="none"` is meant for a block that draws one shared ring around several primitives. The cell then keeps the same rows and strips but draws its tap only as two contacted rails, below and above the rows, joined by met1 up both sides, and a pfet cell keeps its n-well over the rails. Without ring sides, a `Mosfet` or `MirrorArray` that needs tap bars gets one at both ends of every row too, and a `DifferentialPair` accepts widths up to about 27.4 um. B is pinned on the bottom rail (the pair pins it on both rails) with every ring option, and the block may join the rails to its ring.

A `MimArray` draws capacitor k as `units * ratios[k]` square sky130_fd_pr__cap_mim_m3_1 units of side `unit_size`, bottom plates on met3 and top plates on met4, between ports Pk and Nk. With `split=True` (the default) half of each capacitor's units have the top plate on Pk and the other half on Nk, so both wires of a differential node see the same bottom-plate parasitic, and each capacitor needs an even unit count. Every unit and its point mirror about the array's centre belong to one capacitor (with split, one unit of each half), so every capacitor has its centroid at the centre. One ring of dummy units, both plates on DUM, surrounds the array. Channels between the rows carry a met2 bus for every net, with DUM buses between the capacitors' pairs of buses so that neighbouring nets see the same coupling, and met1 straps at the left join them.

`make score SEED=1 COUNT=30` draws that many primitives of all five kinds with random parameters from a fixed seed (transistors with a ring or without one, mirrors with both placements, one to four rows and some given patterns, and MIM arrays) and runs DRC, LVS, extraction and the LEF check on them, and then the own ring and pin checks on every drawn cell against its own object. Draws that a constructor refuses are printed with their reason and counted apart. The score ends in one table with a column for each of the six checks, and a failure in any column fails it. It is a score for review and is not part of `make check`.

## Blocks

A block is built from named primitive instances. Its connection table (the block's net on every port of every instance) is its logical view, written as X lines to the primitives' subcircuits, which the block's SPICE file holds too, each once and named after the block (`ota1_pair`). Its GDS places each primitive once as a cell with transforms, and only the block's own ports carry labels. The netlist model (`tidegen.netlist`: transistors, capacitors, instances, subcircuits) lies below both the primitives and the writers.

`Ota(name=..., pairs=1)` is the transconductor of the filter (doc/ota.rst): NMOS input pairs on PMOS loads, NMOS tails, and its own CM feedback with a MIM compensation capacitor from each output to the PMOS diode. Its sizes come from the kept sizing in `views/sizing.toml`, which `make sizing` writes.

| form | ports |
|---|---|
| `pairs=1` (OTA 3 and OTA 4) | INP INN OUTP OUTN VCM NB VDD VSS |
| `pairs=2` (OTA 1 and OTA 2) | INP1 INN1 INP2 INN2 OUTP OUTN VCM NB FIX VDD VSS |

A rise of INP over INN drives current into OUTP. NB takes I_T/16 into the bias diode, where I_T is one tail current, and with two pairs FIX must have I_T/8 drawn out of it. A block holds no ideal element, so its bias comes from the bench's or the DAC's sources.

The layout is `tidegen.blocks.floorplan`: rows of primitives, each in its own guard ring, centred on one axis, with routing channels between the rows. Every pin is on met3, and a met4 riser takes it to a met3 track of its net in the channel above or below. Nets with several tracks are joined by met4 spines at the left edge, where every port is pinned on met3. Gaps between cells come from the kit's spacing rules of the layers that face each other, and `tidegen.geometry.route` checks every wire and via stack for spacing, shorts and area before the cell is written. A block also refuses, when it is made, any diffusion that lies out of reach of every tap contact in its flattened geometry.

`signoff run signoff/ota.toml` signs off `ota1` and `ota2` with our own limits (signoff/ota.limits.toml, derived in doc/ota.rst) at the filter's three corners, on the extracted netlists.

`TrimDac(name="trim_dac")` is the 5-bit current DAC that biases every tail (doc/trim_dac.rst). IREF takes 10 uA from the bench's own source, and the code on TRIM0 to TRIM4 (TRIM0 the LSB, asserted at VDD) sets I_T = tail_step × (base + code) from the kept sizing. NB carries I_T/4 into the one-unit NB diodes of the four OTAs, I_T/16 each, and FIX1 and FIX2 each take I_T/8 out of the FIX port of OTA 1 and OTA 2. `signoff run signoff/trim_dac.toml` signs it off with our own rows on its least step and its full scale at the filter's three corners, on the extracted netlist.

| block | ports |
|---|---|
| `TrimDac` | IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NB FIX1 FIX2 VDD VSS |
| `Biquad` | INP INN OUTP OUTN VCM IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS |

`Biquad(name="biquad")` is the four-OTA lowpass (doc/biquad.rst): OTA 1 and OTA 2 in the two-pair form on HP, OTA 3 and OTA 4 in the one-pair form on BP and LP, C1 and C2 in one `MimArray`, and the DAC. The code is TRIM0 + 2 TRIM1 + 4 TRIM2 + 8 TRIM3 + 16 TRIM4. Its layout places the four OTAs in a row in signal order with the MIM array beside them and the DAC below, inside one p-tap ring, with every port on met3 at the left edge and text labels on BPP, BPN, HPP and HPN (`tidegen.blocks.block_plan`: each OTA takes its inputs at its left edge and gives its outputs at its right edge, so each node joins the next OTA within the gap between them). `signoff run signoff/biquad.toml` runs DRC, LVS, extraction and the LEF check on the top cell, judges the specification's rows on the extracted netlist at the three corners (the trim bench and the supply bench) and plants both faults of the filter, and `make schematic-rows` holds the schematic to the same rows. `python -m tidegen.measure.nodes build/signoff/biquad/netlists/biquad.spice --corner tt` prints what the extraction puts on each wire of BP, LP and HP (to ground by group, across, and to the other signal nets), and `python -m tidegen.design.hand_check --code K --corner tt --extracted NETLIST` gives the hand f0 and Q from those nodes and the single-OTA G.

The reference cells and the blocks are listed in `src/tidegen/cells/reference.py`, and `tidegen cells` prints them. Their LEF and SPICE views are committed under `views/` and held equal to the built ones by the sign-off (`make update-views` refreshes them).

## Design calculations

The sizes of the filter come from code. `make gmid` simulates the gm/ID tables of nfet_01v8 and pfet_01v8 at the three corners into `views/gmid/` (generated files, about 7 s on 6 cores). `make sizing` (`python -m tidegen.design.sizing`, about 35 s) derives G, C1, C2, the MIM unit, the pair, tail, load and CMFB sizes, the DAC base B and unit current from f0 = 10 MHz and Q = 0.707. It prints the current table at code 16, the trim table and the VDS margins at every corner, estimates of Q, THD and noise at each corner's trimmed code, and the candidates it weighed, and writes them to `doc/sizing_report.rst`. When every limit is met it also writes `views/sizing.toml`, the kept sizing that the blocks are drawn from (`--kept`). It exits 1 when the total exceeds 300 uA, a trim end keeps less than 5 % of f0 (3 % with `--stage extracted`), a half-step exceeds 2.5 %, a VDS margin is negative, the DC gain is under 34, the THD estimate is above −43 dB or Q leaves its window narrowed by 3 %. `tidegen.design.formulas` derives the transfer functions of the four-OTA biquad with lcapy. doc/sizing.rst gives the reasoning.

## Calibration

The trim bench `benches/trim.sp` stands in for the production trim. In one ngspice run it sets the five TRIM sources of `biquad` to every code with `alter`, takes the gain at 10 kHz and an AC sweep from 3 MHz to 30 MHz at 100 points a decade, and reads f0 at the −90° crossing of V(OUTP, OUTN) against V(INP, INN) and Q as the gain there over the gain at 10 kHz. f0 is kept in whole steps of 10 Hz, so that `tidegen.calibrate` compares the same numbers as the bench. The trimmed code is the one whose f0 is nearest 10 MHz, and of two codes equally near, the lower. At that code an operating point gives the common mode of OUTP, OUTN and the inner HP and BP nets. A code whose f0 lies outside the sweep prints an ngspice error that names it and leaves every figure out, so the run is void under `signoff` too.

```python
from tidegen.calibrate import calibrate

result = calibrate("build/spice/biquad.spice", "ss_hot", cell="biquad", folder="build/trim")
result.code, result.f0_mhz[result.code], result.q[result.code], result.figures["f0_min_step_pct"]
```

`calibrate(netlist, corner, cell="biquad", folder=None)` builds the deck as `signoff` does (the corner's model cards, temperature and supply, the netlist, then the bench) for any SPICE file whose subcircuit `cell` has the block's 13 ports, and runs it in `folder` or in a temporary folder. It returns the code table (`f0_mhz` and `q` for codes 0 to 31), the trimmed code and the figures below. The code is derived again from the printed table by the same rule, and the printed figures are held against the table. An ngspice error, an f0 outside the sweep, a figure that is missing, printed twice or not a number, a log cut short and a code that disagrees with the table raise `CalibrationError` with the reason. A table in which f0 falls from one code to the next is returned as measured, with `f0_min_step_pct` negative, and `result.falls` names each falling step.

| figure | meaning |
|---|---|
| f0_mhz, q, gain_db | f0, Q and the gain at 10 kHz (dB) at the trimmed code |
| code | the trimmed code |
| f0_min_step_pct | the smallest (f0(k+1)/f0(k) − 1) × 100 over k = 0 … 30 |
| f0_code0_mhz, f0_code31_mhz | f0 at both ends of the code range |
| cm_error_mv | output common mode against VCM at the trimmed code |
| hp_cm_mv, bp_cm_mv, inner_cm_mv | the same for HP and BP, and the larger of the two |

`tidegen trim NETLIST --corner tt [--cell biquad] [--out FOLDER]` prints the code table with its steps and the figures. It exits 1 with a message when the calibration fails, and when f0 falls at some step, which it names.

## Own checks

Two invariants that `signoff` does not judge are held by our own checks, which `make check` runs on every built GDS and `make score` on every drawn cell. Each reads the GDS (and the LEF) and takes from the cell's object only what must hold: the rings it declares and the metal of each port.

| command | fails when |
|---|---|
| `make rings` (`python -m tidegen.checks.rings GDS ...`) | a declared guard ring is not one closed polygon of tap diffusion (tap with psdm, or tap with nsdm inside nwell) with one hole that holds exactly the declared transistors, dummies included, or an inner tap strip or bar touches the ring or has no metal path to it. Metal over a gap does not close a ring. |
| `make pins` (`python -m tidegen.checks.pins GDS ...`) | a port's label is missing from its declared metal or lies on no shape of it in the GDS, a pin cannot take a via from the layer above clear of other metal on both layers, or its LEF pin is missing, on another layer, or not a port, or the LEF cannot be read |

`python -m tidegen.checks.balance NETLIST --cells CELL ...` is the command behind the own row `pair_balance`: it reads the capacitors of extracted pairs and prints the largest difference between their A and B nets.

`make schematic-rows` (`python -m tidegen.measure.schematic_rows`) holds the biquad's schematic to the specification's rows on the trim and supply benches, because `signoff run` judges them on the extracted netlist alone once `signoff/biquad.toml` names a layout. It runs `signoff sim signoff/biquad.toml BENCH --corner C --schematic` for the trim bench at every corner and for the supply bench at tt (each corner that the bench's rows name), three at a time (`--jobs`), and keeps each run's log as `build/schematic_rows/BENCH_C.txt` beside what `signoff sim` printed (`BENCH_C.signoff.txt`). The figures are read from the log as the bench prints them (`q = 6.5765681547e-01`), and one table gives each row at each corner with its figure, the nearer limit, the margin and the result. Stretch rows are printed and gate nothing. It exits 1 when a binding row misses at a corner and `signoff/pending` has no line `biquad_schematic:ROW` whose reason gives that corner and the figure to four digits (`ss_hot 0.6101`), when such a line stands for a row that passes at every corner, and when a run is missing, void or cut short, exits non-zero without a miss, or leaves a figure missing, unreadable, not finite or printed twice with different values. A configuration, limits file or pending list that can't be read stops it with exit 2.

The declaration travels with the cell. `write` puts it beside the LEF as `decl/CELL.toml`, from the same object as the other views. It holds the cell's name, its guard rings as kind and device count (a block lists the rings of its parts) and the metal of every pinned port. A cell that is not laid out writes none.

```toml
cell = "pair_in"
guards = [
    { kind = "ptap", devices = 12 },
]

[pins]
DA = "met2"
GA = "met3"
```

Both commands take the declaration of the reference cell of the GDS's top cell name, or else the declaration view in `decl/` beside the GDS's folder (`build/decl/` for `build/gds/`). `--guard ptap:12` and `--pin DA:met3` give it in place of either. A layout with no declaration fails with a message that names the cell and the view it looked for. So does a declaration view that is empty, is not TOML, lacks a key, is of another cell, or names a ring or a pin layer that does not exist. A GDS or LEF that is missing or cannot be read fails too.

From Python, `check_cell` holds the views that `write` put under a build folder against the object itself, in one call:

```python
from tidegen.checks.cell import check_cell

report = check_cell(pair, "build")
report.passed, report.lines()
```

`make score` runs both checks on every drawn cell in this way after the sign-off, and prints one row a cell with its DRC, LVS, extraction, LEF, ring and pin results. A ring column reads `none` for a cell without a ring and the count of closed rings otherwise. The planted fault `tests/faults/guard_ring_open.patch` opens the tap of every ring under its metal. The sign-off's fault run holds that the ring check then fails on the reference cells, and `tests/test_declaration.py` that the score's ring column fails on drawn cells in a patched copy of the tree.

## Repository

| folder | contents |
|---|---|
| `src/tidegen` | units, rule table, netlist model, geometry helpers and routing, primitives, blocks, writers, reference cells and blocks, own ring and pin checks, the measurements behind the benches, design calculations |
| `benches` | ngspice decks that `signoff` runs |
| `signoff` | sign-off configurations, the locked limits and the pending list |
| `views` | committed LEF and SPICE views, and the generated gm/ID tables |
| `doc` | design notes, the review table and the CI budget |
| `tests` | pytest tests, the test inputs that we write in `cases/`, files taken from elsewhere in `fixtures/` and the planted faults in `faults/` |
