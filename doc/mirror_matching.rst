Ratio error of the reference mirror
===================================

The reference mirror ``mirror_nfet_matched`` stands for the tail and DAC mirrors of the filter. It holds sixteen
``sky130_fd_pr__nfet_01v8`` units of W = 4 um and L = 2.5 um, one finger each, on two rows in common centroid
(``D32443144D/D44134423D``) with full dummies at the row ends. Entry 1 (two units) is the diode-connected input on
G, and the outputs are D2 (two units, 1:1), D3 (four units, 2:1) and D4 (eight units, 4:1). The specification's
stretch row ``mirror_error`` holds the sigma of the ratio error over 40 mismatch samples to at most 1 %.

Testbench
---------

``benches/mirror.sp`` feeds 28 uA into G from its own source, the tail current at code 16, so each unit carries
14 uA in strong inversion (gm/ID of 7.24 /V at tt). Each output drain is held at the voltage of G by a VCVS with a
zero-volt source as ammeter, so all units see the same gate and drain voltage and only mismatch moves the
currents. For every output the bench prints ``ratio_error_dK_pct`` = 100 ((I_out / I_in) / drawn ratio − 1).

``signoff`` takes one value of a figure per sample under a sigma row, so ``ratio_error_pct``, the locked row's
figure, is the 1:1 output D2, which has the fewest units and the largest sigma. D3 and D4 have stretch rows of our
own with the same limit. A sigma cannot see an error that every sample shares, so each output also has a binding
row of our own without mismatch at every corner, within ±0.1 %. Every error fails as a division by zero when V(G)
leaves the supply range or an output is more than 50 % off its ratio, so an open port never reads as a steady
−100 %.

Hand calculation
----------------

The kit draws a threshold shift alone for this device, on each finger on its own (the terms are given in the note "Input offset of the
reference pair", section Hand calculation). A shift dVT moves a unit's current by gm/ID · dVT, and the input's draw moves
every output alike, so

    sigma(output) = 100 · gm/ID · sigma_VT,unit · sqrt(1/n_out + 1/n_in)  %

with sigma_VT,unit = k(W, L) · 3.356 mV·um / sqrt(W L) = 1.113 mV at k(4, 2.5) = 1.049, and gm/ID from a nominal
operating point of the schematic. ``src/tidegen/design/mirror.py`` computes it from the kit's files.

Results
-------

======== ======= ============================== ===================================
Output   Hand    Monte Carlo, 40 copies, seed 1  ``signoff``, extracted, 40 samples
======== ======= ============================== ===================================
D2 (1:1) 0.806 % 0.979 %                         0.779 %
D3 (2:1) 0.698 % 0.741 %                         0.661 %
D4 (4:1) 0.637 % 0.735 %                         0.592 %
======== ======= ============================== ===================================

- Hand and Monte Carlo figures come from ``python3 -m pytest -q tests/test_mirror_bench.py -s`` at commit
  e5e63bd. The test holds each simulated sigma within 0.72 to 1.30 of the hand figure (the 99 % interval of 40
  samples, which catches a factor of 2) and the means within three standard errors of zero.
- The ``signoff`` figures come from ``signoff run signoff/primitives.toml`` at commit e5e63bd, at tt. The same
  run gives every output without mismatch within 6e-11 % at tt, ss_hot and ff_cold.
- A test resizes one unit by ±2 % on each port in turn, and the error moves on that port alone, with the sign of
  the change, so a swapped sense is caught.

Choice of L
-----------

The first size, W = 4 um and L = 2 um, gave a hand sigma of 1.031 % on D2 at 28 uA, over the row. A
``signoff run`` of a scratch configuration that held that cell alone read 0.892 % on the extracted netlist, which
met the row only by the spread of 40 samples (about ±11 %). In strong inversion the current error is about
2 sigma_VT / Vov, and Vov grows as sqrt(L/W) at a fixed current, so the error falls as 1/L and hardly moves with
W (the hand figure moved by less than 2 % for W from 3 to 5 um). L = 2.1 um would just meet the row in the hand
calculation (0.977 %), so we took L = 2.5 um (0.806 %) for margin. In the hand calculation the 2 um unit spans 1.45 % to 0.83 % over the
tail's trim range of 14 to 41 uA, so a mirror that must hold 1 % at the low end of the trim needs a longer unit
still.
