CI budget
=========

CI must finish within 60 minutes on a 2-core machine. We measure each part on one core, so that the figures add up to CPU time and do not depend on how many cores the machine has. Each figure is the median of several whole-process runs pinned to one core of the 8-core machine, with the user and system time of the process and its children. The table holds the parts that exist now. The filter's benches, the Monte Carlo runs of the block and the faults are added with the parts that they test.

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
   * - ``make views``, 28 reference cells and the two OTA cells
     - 3.62 s wall, 3.59 s CPU
     - 5 s
     - ``farm-bench -n 5 --pin 4 -- make -s views``, commit a13a29b
   * - Ring and pin checks on every built GDS, pin via access included
     - 11.86 s wall, 11.84 s CPU
     - 10 s
     - ``farm-bench -n 5 --pin 4 -- make -s rings pins``, commit a13a29b
   * - ``signoff run signoff/primitives.toml``, whole, with the guard_ring_open fault and the pair_balance command (28 cells, ten pairs)
     - 74.4 s wall, 71.7 s CPU
     - 8 min
     - ``farm-bench -n 3 --pin 6 -- signoff run signoff/primitives.toml``, commit be857b5
   * - ``signoff run signoff/ota.toml``, whole: DRC, LVS, extraction and LEF of ``ota1`` and ``ota2``, and the ota, cmstep and noise benches at three corners
     - 72.0 s wall, 71.4 s CPU
     - 8 min of block checks, and the benches' share of 15 min
     - ``farm-bench -n 3 --pin 7 -- signoff run signoff/ota.toml``, commit be857b5
   * - ``signoff run signoff/trim_dac.toml``, whole: DRC, LVS, extraction and LEF of ``trim_dac``, the dac bench at three corners and the dac_msb_half_width fault
     - 23.1 s wall, 22.3 s CPU
     - part of the 8 min of block checks, the 15 min of benches and the 20 min of faults
     - ``farm-bench -n 3 --pin 5 -- signoff run signoff/trim_dac.toml``, commit e89ca5a
   * - gm/ID tables rebuilt for the sign-off's comparison, 30 ngspice runs
     - 24.1 s wall, 24.1 s CPU
     - 1 min
     - ``taskset -c 7 make tables``, commit 9293ee0
   * - pytest, 1469 tests and 2 kept misses
     - 136.1 s wall, 135.6 s CPU
     - 2 min
     - ``farm-bench -n 2 --pin 5 -- .venv/bin/python -m pytest -q``, commit 6ee6986
   * - ``python -m tidegen.design.sizing``, the whole candidate search
     - 34.8 s wall, 34.8 s CPU
     - (in pytest)
     - ``farm-bench -n 2 --pin 6 -- .venv/bin/python -m tidegen.design.sizing``, commit 6ee6986

Each OTA bench alone at ss_hot, on the extracted cells and with the post script, took 5.2 s CPU (ota: operating point and AC at codes 0, 16 and 31 for both cells), 21.1 s (cmstep: two 1 us transients for each of the two cases) and 2.7 s (noise), the medians of ``farm-bench -n 2 --pin 7 -- signoff sim signoff/ota.toml BENCH --corner ss_hot`` at commit a13a29b, the sign-off's own start included. The architecture's budget for the filter's cmstep bench on the extracted block is 40 s a run. The trim DAC's bench took 1.39 s (tt), 1.46 s (ss_hot) and 1.39 s (ff_cold) of CPU for its ngspice run on the extracted cell (``farm-bench -n 5 --pin 5``), and 3.1 s at ss_hot through ``signoff sim signoff/trim_dac.toml dac --corner ss_hot`` with the post script, at commit e89ca5a.

The trim bench on the ideal block of tests/test_calibrate.py, with the tt model cards, took 0.21 s CPU a run (``farm-bench -n 7 --pin 5 -- ngspice -b deck.sp`` in the folder that ``tidegen.calibrate`` wrote, commit 3cb5866), of which loading the model cards is about 0.15 s. Its 32 codes ask for 3,264 AC points and 65 operating points (one in each AC analysis and one at the trimmed code), which is what the 45 s budget of the extracted block has to carry. tests/test_calibrate.py, 50 tests, took 8.7 s CPU (``farm-bench -n 3 --pin 6``, the same commit), which the pytest row, measured before it existed, does not hold yet.

pytest is over its budget by 16 s. At commit be857b5 it took 191.7 s CPU (``farm-bench -n 2 --pin 5``), because the sizing, which runs once per session, had grown from 45 s to 79 s (``time make sizing`` at commit 4677a9d): its search tries three C2 counts where it tried two, and sizes a compensation capacitor for each OTA form. The search asked the gm/ID tables for 724,102 points, of which 172,764 are distinct, so each table now keeps the points it has looked up, and the sizing takes 34.8 s. The ring and pin checks are over theirs by 1.9 s, because each of the two commands draws every reference cell and both OTA cells when it starts (about 2 s for each OTA), to learn what each layout declares. Nothing was done about those 1.9 s in this work.

The tables were not measured again, because nothing that they run has changed since commit 9293ee0. The figures of the ``make`` rows were not measured again on this machine. The whole ``.ci/run`` on a fresh clone with an empty HOME took 2 min 29 s wall and 3 min 9 s CPU on all eight cores at commit 7118688, before the reference cells without a ring, the input cases and the OTA were added. In CPU minutes the OTA adds about 1.2 to the 4 of pytest and views and about 1.2 of sign-off, against the 8 of the block's checks and the 15 of the benches in the plan's budget.
