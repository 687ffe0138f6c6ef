Input offset of the reference pair
==================================

The reference pair ``pair_nfet_ota`` is the input pair of the OTA. Each side
holds four ``sky130_fd_pr__nfet_01v8`` units of W = 2 um and L = 1 um with one
finger each, placed in the common-centroid pattern ``DABBAD/DBAABD`` with four
dummies shorted on S. A side therefore has 8 um² of gate area in four
independently drawn devices. The specification (row ``pair_offset`` in
``signoff/primitives.limits.toml``) holds the sigma of its input offset over
40 mismatch samples to at most 2.5 mV.

Testbench
---------

``benches/pair.sp`` biases the pair as the OTA does at code 16 and is run by
``signoff``, which supplies the models, corner, seed and the cell's netlist.

======== =================== ===============================================
Port     Bias                Note
======== =================== ===============================================
DA, DB   ``{vdd-0.6}``       1.2 V at 1.8 V, where the PMOS diode loads sit
GA, GB   0.9 V ± vd/2        vd is swept over -1 mV, 0 and +1 mV
S        28 uA out           ideal tail source, 14 uA a side
B        0 V
======== =================== ===============================================

The bench prints ``offset_mv = -(I_A - I_B) / gm`` at vd = 0, where gm is the
slope of I_A - I_B over the ±1 mV step. This is the differential input that
balances the drains, so a higher threshold on A reads positive.
``tests/test_pair_offset.py`` plants a delvto of +1 mV on the A devices (a
renamed copy of the kit's subcircuit with 1 mV added to its delvto) and reads
+1.00 mV. Before commit 6cf0a5a the bench printed the opposite sign, which
left every sigma unchanged. The offset is left to fail as a
division by zero when the two drain currents do not add up to the tail within
1 %, and a DC sweep that does not converge aborts before any measure is
printed. The
figure is therefore a failed measure, never a zero, when there is no valid
operating point.

With no mismatch the bench prints 0.00000e+00 mV at tt and ss_hot and
-1.1e-16 mV at ff_cold, with gm of 199.4, 166.3 and 236.4 uS
(``signoff sim signoff/primitives.toml pair --schematic --samples 0``). One run
takes about 0.3 CPU seconds, nearly all of it spent loading the models
(``/usr/bin/time ngspice -b run.sp`` on the deck that signoff left in
``build/signoff/primitives.sim.pair/spec/pair/tt``).

Hand calculation
----------------

The combined models give this device one mismatch term, a threshold shift
drawn for each instance with ``AGAUSS(0,1.0,1)`` when the ``*_mm`` sections set
``MC_MM_SWITCH=1``. The kit's own figures are:

================================ ============ ==========================================================
Term                             Value        Where
================================ ============ ==========================================================
``sw_mm_vth0`` (A)               3.356 mV·um  ``continuous/models_global.spice``
``mismatch_factor``              1            section ``tt_mm`` of ``sky130.lib.spice``
delvto scaling k(W, L)           1.1794       subcircuit ``sky130_fd_pr__nfet_01v8`` in ``continuous/models_fet.spice``
================================ ============ ==========================================================

The subcircuit adds ``A * AGAUSS / sqrt(l*w*mult)`` to ``swx_vth`` and then
scales all of ``swx_vth`` by

    k(W, L) = (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999)

so one unit has a threshold sigma of k A / sqrt(W L) = 2.80 mV. The scaling
must be taken at the unit's own W and L, not at the side's total width. Each
side averages four independent units, and the offset is the difference of two
sides:

    sigma_os = sqrt(2 / n) k A / sqrt(W L) = sqrt(2/4) × 1.1794 × 3.356 mV·um / sqrt(2 um²) = 1.979 mV

``src/tidegen/design/pelgrom.py`` reads these terms from the kit's files at
run time. It refuses a device with any other mismatch draw, a delvto that is
not a plain scaling of ``swx_vth``, or a section without the switch set. The
figure was made with::

    python3 -c "from tidegen.design.pelgrom import hand_sigma; \
      print(1e3*hand_sigma('$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice', 'sky130_fd_pr__nfet_01v8', 2, 1, 4))"

What the hand figure leaves out:

- The units of a side are weighted equally, although each unit's gm moves
  with its own draw. This is a second-order effect, well under 1 % of sigma.
- The bench divides a large-signal current difference by gm. The error is of
  third order in the offset and below 0.1 % at 2 mV.
- Current-factor mismatch is not modelled for this device (the deltox and
  mulu0 terms are commented out in the kit), so nothing is omitted there.

Simulated sigma
---------------

``tests/test_pair_offset.py`` places 40 copies of the generator's schematic
netlist in one deck at the bench's bias, with section ``tt_mm`` and
``.option seed=1``. This relies on the kit drawing a separate value for every
instance, which holds: a deck of 200 single W = 2 um, L = 1 um devices that
echoes ``@m.xN.msky130_fd_pr__nfet_01v8[delvto]`` gave a sigma of 2.66 mV at
seed 3 and 2.77 mV at seed 5, against 2.80 mV from the hand calculation, and the test requires
all 40 offsets to differ. The run takes about 1.5 CPU seconds
(``/usr/bin/time ngspice -b deck.sp`` in the test's folder).

=========================================== =========== =====================================================================
Run                                         Sigma       Command
=========================================== =========== =====================================================================
Hand calculation                            1.979 mV    as above
40 copies in one deck, seed 1               1.958 mV    ``python3 -m pytest -s tests/test_pair_offset.py -k sigma``
signoff, schematic, seeds 1 to 40           1.665 mV    ``signoff sim signoff/primitives.toml pair --schematic --corner tt``
signoff, extracted layout, seeds 1 to 40    1.780 mV    ``signoff run signoff/primitives.toml`` (row ``pair_offset``), commit 717521c
signoff, extracted layout, seeds 1 to 40    2.203 mV    the same, commit 6cf0a5a, after the pair was redrawn
=========================================== =========== =====================================================================

The schematic row was run at commit 717521c. The extracted figure is the one
that signs off the row, and every figure is below the 2.5 mV limit. The
redrawn pair (Layout of the differential pair) has the same devices and no
systematic offset, and its extracted netlist numbers the devices in another
order, so the 40 samples draw their thresholds in another order. The two
extracted figures lie within about one sampling spread (11 %) of the hand figure.

The test passes when the simulated sigma lies within 0.72 to 1.30 of the hand
figure. With the hand figure this accurate, the spread is set by sampling. The
sigma of 40 normal samples has a relative spread of 1/sqrt(78), about 11 %, and
0.72 and 1.30 are its 0.5 % and 99.5 % points, 0.716 and 1.296, rounded (the
chi distribution with 39 degrees of freedom, over sqrt(39)). A factor of 2 in either direction lands
at 0.5 or 2.0 and is caught. A factor of sqrt(2), such as a mix-up between a
device and a pair, lands at 0.71 or 1.41, just outside the bounds, and is
caught only in part. The test also requires the mean offset to lie within
three standard errors of zero, and it fails when the model file is missing,
when ngspice reports an error, or when a copy's offset or drain current is
missing from the log.
