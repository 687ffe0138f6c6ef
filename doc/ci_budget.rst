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
   * - ``make views``, all 28 reference cells
     - 1.43 s wall, 1.41 s CPU
     - 5 s
     - ``farm-bench -n 5 --pin 7 -- make -s views``, commit 36c20b6
   * - Ring and pin checks on every built GDS, pin via access included
     - 2.12 s wall, 2.12 s CPU
     - 10 s
     - ``farm-bench -n 5 --pin 7 -- make -s rings pins``, commit 36c20b6
   * - ``signoff run signoff/primitives.toml``, whole, with the guard_ring_open fault and the pair_balance command (28 cells, ten pairs)
     - 49.7 s wall, 47.3 s CPU
     - 8 min
     - ``farm-bench -n 3 --pin 7 -- signoff run signoff/primitives.toml``, commit 36c20b6
   * - gm/ID tables rebuilt for the sign-off's comparison, 30 ngspice runs
     - 24.1 s wall, 24.1 s CPU
     - 1 min
     - ``taskset -c 7 make tables``, commit 9293ee0
   * - pytest, 1271 tests and 2 kept misses
     - 125.9 s wall, 125.2 s CPU
     - 2 min
     - ``farm-bench -n 2 --pin 6 -- .venv/bin/python -m pytest -q``, commit 9200f53

The tables were not measured again, because nothing that they run has changed since commit 9293ee0. pytest is over its budget by about 5 s on this machine (a first pair of runs at 9200f53 read 127 and 145 s, so the machine was noisy too). The same command at commit 7bf6781 (1200 tests) took 124.1 s CPU (median of two runs) in the same session, where a run at fb33be7 had taken 96.5 s in an earlier one, so the machine is slower today and the tests added since then cost about 1 s. The figures of the earlier rows were not measured again on this machine. Of the pytest time, the sizing takes 45.4 s (``python -m tidegen.design.sizing`` alone on one core, commit 854639f) and runs once per session. The sizing's candidate search, which spends most of its time in table lookups, is the part to make cheaper first. The whole ``.ci/run`` on a fresh clone with an empty HOME took 2 min 29 s wall and 3 min 9 s CPU on all eight cores at commit 7118688, before the reference cells without a ring and the input cases were added.
