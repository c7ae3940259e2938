CI budget
=========

The table gives the wall and CPU time of each stage of ``make test`` as
``.ci/run`` printed them in one run: commit 2972941, cloned fresh on
2026-12-22 and run with ``bash .ci/run`` on the 8-core machine, with an empty
HOME and ../shared beside the clone. CPU time is user plus system time of the
stage and all its children.

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - wall (s)
     - CPU (s)
   * - library
     - Magic builds, implant step and LEF of INV_X1, TAP and DFFR_X1,
       ``signoff extract``, characterisation at tt and ss (about 200 ngspice
       decks a corner), Verilog and datasheets from the Liberty files
     - 163
     - 918
   * - tcltest
     - tests/all.tcl (234 tests and one listed miss; the acceptance and
       contention tests run ngspice, six tests build cells in Magic)
     - 10.4
     - 13.0
   * - pytest
     - tests/test_liberty.py, liberty-parser on both Liberty files
     - 1.0
     - 1.8
   * - range
     - DFFR_X1 at both ends of its four free widths (8 builds), each
       matched against its CDL by ``signoff extract``
     - 4.3
     - 17.4
   * - compare
     - energy, clock-to-Q, setup, hold and leakage benches on DFFR_X1 and
       sg13g2_dfrbpq_1 at tt and ss, with and without wiring capacitors
     - 61.1
     - 401
   * - signoff
     - ``signoff run signoff/ebbs.toml`` whole, including the re-simulation
       of the Liberty arcs
     - 12.1
     - 67.6
   * - whole run
     - the above plus the package install and tool checks of .ci/run
     - 257
     - 1424

The whole run used about 24 CPU-minutes against the budget of about 100, so
a 2-core runner would need roughly 12 minutes.

Characterisation is the largest stage. About three quarters of its CPU time
goes to the constraint searches (setup and hold on 3 by 3 slews at both D
edges, recovery, removal and three pulse widths), each of which runs three
rounds of eight copies. At the rate of this run, five flip-flops would take
about 70 CPU-minutes for characterisation alone, against the plan's 25, so
the searches must be made cheaper before more flip-flops join
(``plan:characterisation-budget``).

The decks step at most 20 ps where energies are read and 100 ps in the
searches, which read only clock-to-Q. The plan's budget assumed 200 ps steps.
At 200 ps the CLK pin charge of the energy bench came out 2% low, and at
100 ps an input-pin energy at a 10 ps edge came out twice its value at 2 ps. The grid, the loop and the fault reruns are
not built yet, and their rows of the plan's budget have not been measured.
