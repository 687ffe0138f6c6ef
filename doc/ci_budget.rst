CI budget
=========

CI must finish within 60 minutes on a 2-core machine. We measure each part on one core, pinned with ``taskset``, so that the figures add up to CPU time and do not depend on how many cores the machine has. The table holds the parts that exist now. The filter's benches, the Monte Carlo runs of the block and the faults are added with the parts that they test.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Part
     - Measured
     - Budget
     - Command
   * - ``make views``, all 17 reference cells
     - 1.03 s wall, 1.02 s CPU
     - 5 s
     - ``/usr/bin/time taskset -c 7 make views``
   * - Ring and pin checks on every built GDS, pin via access included
     - 1.75 s wall, 1.74 s CPU
     - 10 s
     - ``/usr/bin/time taskset -c 7 make rings pins``
   * - ``signoff run signoff/primitives.toml``, whole, with the guard_ring_open fault and the pair_balance command
     - 36.0 s wall, 34.3 s CPU
     - 8 min
     - ``/usr/bin/time taskset -c 7 signoff run signoff/primitives.toml``
   * - gm/ID tables rebuilt for the sign-off's comparison, 30 ngspice runs
     - 24.1 s wall, 24.1 s CPU
     - 1 min
     - ``/usr/bin/time taskset -c 7 make tables``
   * - pytest, 1015 tests and 2 kept misses (1029 since commit 079fb51)
     - 83.4 s wall, 83.2 s CPU
     - 2 min
     - ``/usr/bin/time taskset -c 7 python3 -m pytest -q``

``make views`` was measured at commit 079fb51 and the tables at commit 9293ee0. The checks, the sign-off and pytest were measured at commit 854639f, the sign-off and the checks on one core while pytest ran on another, with no other work on the 8-core machine. Of the pytest time, the sizing takes 45.4 s (``python -m tidegen.design.sizing`` alone on one core) and runs once per session, which leaves pytest 37 s inside its budget. The sizing's candidate search, which spends most of its time in table lookups, is the part to make cheaper first.
