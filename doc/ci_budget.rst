CI budget
=========

CI must finish within 60 minutes on a 2-core machine. We measure each part on one core, so that the figures add up to CPU time and do not depend on how many cores the machine has. Each figure is the median of several whole-process runs pinned to one core of the 8-core machine, with the user and system time of the process and its children, unless the row says one run. The filter's THD, CM step, noise, PSRR and Monte Carlo benches and its layout faults are added with the parts that they test.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 42

   * - Part
     - Measured (median)
     - Budget
     - Command and runs
   * - ``make`` on a fresh clone, the virtual environment made and the project installed, views built
     - 35.6 s wall, 33.5 s CPU (36.3 s CPU with an empty HOME, which downloads every package)
     - 2 min
     - ``taskset -c 6 make``, one run each, commit 7118688
   * - ``make`` again, the environment present
     - 1.07 s wall, 1.06 s CPU
     - 5 s
     - ``taskset -c 6 make``, one run, commit 7118688
   * - ``make views``, 28 reference cells, the two OTA cells, the trim DAC and the laid-out biquad
     - 6.17 s wall, 6.11 s CPU
     - 5 s
     - ``make -s views``, one run, commit 1fdd0a2 (18.6 s at commit 1985a99, before the OTAs and the DAC were drawn once and the latch-up and routing checks were sped up)
   * - Ring and pin checks on every built GDS, pin via access included, the biquad's too
     - 11.9 s wall, 11.9 s CPU
     - 10 s
     - ``make -s rings pins``, one run, commit 1fdd0a2
   * - ``signoff run signoff/primitives.toml``, whole, with the guard_ring_open fault and the pair_balance command (28 cells, ten pairs)
     - 74.4 s wall, 71.7 s CPU
     - 8 min
     - ``signoff run signoff/primitives.toml``, three runs, commit be857b5
   * - ``signoff run signoff/ota.toml``, whole: DRC, LVS, extraction and LEF of ``ota1`` and ``ota2``, and the ota, cmstep and noise benches at three corners
     - 72.0 s wall, 71.4 s CPU
     - 8 min of block checks, and the benches' share of 15 min
     - ``signoff run signoff/ota.toml``, three runs, commit be857b5
   * - ``signoff run signoff/trim_dac.toml``, whole: DRC, LVS, extraction and LEF of ``trim_dac``, the dac bench at three corners and the dac_msb_half_width fault
     - 23.7 s wall, 22.8 s CPU
     - part of the 8 min of block checks, the 15 min of benches and the 20 min of faults
     - ``signoff run signoff/trim_dac.toml``, one run, commit d5d7159
   * - ``signoff run signoff/biquad.toml``, whole: DRC, LVS, extraction and LEF of the top cell, the trim bench at three corners and the supply bench at tt on the extracted block, and the three fault entries
     - 120.8 s wall, 359.3 s CPU on this machine's 8 cores
     - part of the 8 min of block checks, the 15 min of benches and the 20 min of faults
     - ``/usr/bin/time signoff run signoff/biquad.toml``, one run, commit 9af26d1. DRC took 12 s, LVS 6 s, extraction 5 s, the LEF check 2 s and the faults 81 s of the wall time
   * - ``make schematic-rows``, the trim bench at three corners and the supply bench at tt on the schematic with ``signoff sim``, held to the binding rows
     - 112.1 s wall, 111.9 s CPU on one core with ``--jobs 1``, and 41.9 s wall, 126.1 s CPU with the three jobs of its default
     - the benches' share of 15 min
     - ``/usr/bin/time taskset -c 6 .venv/bin/python -m tidegen.measure.schematic_rows --jobs 1``, one run, commit 6db64a4, and the same without ``taskset`` and ``--jobs``, three runs at a load of about 3 from other work, commit 3766194
   * - gm/ID tables rebuilt for the sign-off's comparison, 30 ngspice runs
     - 24.1 s wall, 24.1 s CPU
     - 1 min
     - ``taskset -c 7 make tables``, commit 9293ee0
   * - pytest, 1,654 tests, 2 of them kept misses
     - 137.2 s wall, 136.7 s CPU
     - 2 min
     - ``.venv/bin/python -m pytest -q``, one run, commit aff3447
   * - pytest, 1,702 tests with the declaration and layering tests, 2 of them kept misses
     - 159.4 s wall
     - 2 min
     - pytest's own figure in one ``.ci/run`` on a fresh clone, not pinned, commit ea06ef4
   * - pytest, 1,845 tests with the layout of the biquad, its block plan, the extracted nodes and the schematic rows, 2 of them kept misses
     - 157.0 s wall
     - 2 min
     - pytest's own figure in ``make check``, not pinned, commit 1fdd0a2 (240.7 s at commit eca2278, before the OTAs and the DAC were drawn once for the reference list and the latch-up, routing and ring checks were sped up)
   * - ``python -m tidegen.design.sizing``, the whole candidate search
     - 34.8 s wall, 34.8 s CPU
     - (in pytest)
     - ``.venv/bin/python -m tidegen.design.sizing``, two runs, commit 6ee6986

Benches
-------

Each bench's CPU time a run, on one core. The architecture's budgets are for the extracted block, and the biquad's benches are timed on its extraction and, for comparison, on the schematic. The trim DAC's bench is timed on its own extracted cell.

.. list-table::
   :header-rows: 1

   * - bench
     - netlist
     - tt
     - ss_hot
     - ff_cold
     - budget
     - runs
   * - trim (32 codes, AC at 10 kHz and 3 to 30 MHz)
     - biquad extracted
     - 30.5 s
     - 28.3 s
     - 34.9 s
     - 45 s
     - ngspice on the deck that ``signoff run`` wrote, with its .spiceinit, medians of three runs each pinned to one core, commit 9af26d1
   * - supply (one operating point at code 16)
     - biquad extracted
     - 1.74 s
     -
     -
     - 10 s
     - the same, three runs, commit 9af26d1
   * - trim (32 codes, AC at 10 kHz and 3 to 30 MHz)
     - biquad schematic
     - 29.1 s
     - 32.2 s
     - 26.2 s
     - 45 s
     - ngspice on the deck that ``signoff run`` wrote, three runs each, commit 19d11e8
   * - supply (one operating point at code 16)
     - biquad schematic
     - 1.67 s
     -
     -
     - 10 s
     - the same, with the sign-off's own .spiceinit, three runs, commit aff3447
   * - dac (32 operating points)
     - trim_dac extracted
     - 1.39 s
     - 1.46 s
     - 1.39 s
     - none given
     - ngspice on the sign-off's deck, five runs each, commit e89ca5a
   * - ota, cmstep, noise at ss_hot
     - ota1 and ota2 extracted
     -
     - 5.2 s, 21.1 s, 2.7 s
     -
     - cmstep of the filter 40 s
     - ``signoff sim signoff/ota.toml BENCH --corner ss_hot``, two runs, commit a13a29b, the sign-off's own start included

``signoff/biquad.toml`` names the layout, so the sign-off's own runs simulate the extracted netlist and ``make schematic-rows`` the schematic, each once.

Faults
------

Each fault entry of ``signoff/biquad.toml`` timed alone with ``signoff run CONFIG --only faults`` on a copy of the configuration that holds that entry only, one run each, commit 9af26d1. Alone, an entry also simulates its row on the clean block, which the whole run shares with its spec check, so the three together take less than their sum (81 s wall in the whole run).

.. list-table::
   :header-rows: 1

   * - entry
     - caught by
     - wall
     - CPU
   * - dac_msb_half_width
     - spec:f0_monotonic
     - 107.9 s
     - 266.6 s
   * - c2_halved_lvs
     - lvs
     - 19.9 s
     - 21.9 s
   * - c2_halved_q
     - spec:q
     - 102.6 s
     - 254.4 s

The dac_msb_half_width entry of ``signoff/trim_dac.toml`` took 31 s wall in the whole run of that configuration at commit 1985a99.

The trim bench spends most of its time in the 64 AC analyses and their operating points, and about a second in loading the block. The supply bench is almost all loading: with the kit's ngspice start-up (``set ngbehavior=hsa``, which the sign-off's .spiceinit sets) the block loads in about 1 s, and without it the same run takes 9.3 s. tidegen.calibrate starts ngspice the same way.

The trim bench on the ideal block of tests/test_calibrate.py, with the tt model cards, took 0.21 s CPU a run (seven runs of ngspice on the deck that ``tidegen.calibrate`` wrote, commit 3cb5866), of which loading the model cards is about 0.15 s. Its 32 codes ask for 3,264 AC points and 65 operating points. On the extracted block the same counts must fit the 45 s budget, and the points per decade are the setting to cut if they do not (50 a decade keep f0 within 0.03 %).

Over budget
-----------

* pytest is over its 2 minutes by 37 s at commit 1fdd0a2, with the tests of the top cell, the block plan, the extracted nodes and the schematic rows. It was over by 17 s at commit aff3447, and by about 39 s with the 46 tests of the declaration view and the layering at commit ea06ef4. At commit be857b5 it took 191.7 s CPU, because the sizing, which runs once per session, had grown from 45 s to 79 s (``time make sizing`` at commit 4677a9d). Each gm/ID table now keeps the points it has looked up, so the sizing takes 34.8 s. The tests of the DAC, the biquad, the hand check and the calibration added about 45 s, and nothing was cut for them.
* ``make views`` is over its 5 s by 1.2 s, since the trim DAC is drawn with its arrays and the biquad is drawn and routed whole.
* The ring and pin checks are over their 10 s by 1.9 s, since each loads the reference list, which draws the biquad, and the ring check follows 59 inner taps to the block's outer ring.

The tables were not measured again, because nothing that they run has changed since commit 9293ee0. The ``make`` rows were not measured again on this machine.
