CI budget
=========

The table gives the wall and CPU time of each stage of ``make test`` as
``.ci/run`` printed them in one run: commit d844371, cloned fresh on
2026-12-23 and run with ``bash .ci/run`` on the 8-core machine, with an empty
HOME and ../shared beside the clone. CPU time is user plus system time of the
stage and all its children.

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - wall (s)
     - CPU (s)
   * - library
     - Magic builds, implant step and LEF of INV_X1, TAP, DFFR_X1, SDFFR_X1
       and EDFFR_X1, ``signoff extract``, characterisation at tt and ss,
       Verilog and datasheets from the Liberty files
     - 380
     - 1669
   * - tcltest
     - tests/all.tcl (376 tests and one listed miss; the acceptance,
       contention, energy and characterisation tests run ngspice, and some
       build tests run Magic)
     - 45.2
     - 85.5
   * - pytest
     - tests/test_liberty.py, liberty-parser on both Liberty files
     - 2.1
     - 2.9
   * - range
     - DFFR_X1, SDFFR_X1 and EDFFR_X1 at both ends of their four free widths
       (24 builds), each matched against its CDL by ``signoff extract``
     - 16.5
     - 68.2
   * - compare
     - energy, clock-to-Q and setup benches on the three flip-flops and
       their kit references (sg13g2_dfrbpq_1, sg13g2_sdfrbpq_1, and
       sg13g2_mux2_1 with sg13g2_dfrbpq_1) at tt and ss, with and without
       wiring capacitors; hold and leakage on the DFFR_X1 pair only
     - 148
     - 904
   * - signoff
     - ``signoff run signoff/ebbs.toml`` whole, including the re-simulation
       of the Liberty arcs, the reset-contention spec rows and the two
       planted faults
     - 54.1
     - 290
   * - whole run
     - the above plus the package install and tool checks of .ci/run
     - 650
     - 3023

The whole run used about 50 CPU-minutes against the budget of about 100, so
a 2-core runner would need roughly 25 minutes.

Characterisation is the largest stage. The constraint searches were made
cheaper when SDFFR_X1 and EDFFR_X1 joined: the tests of a search run one
after another on a single copy, each round adds one new offset inside the
current step, the outer clock slews start from the limit found at the middle
slew, and short probe decks pick the slowest side state before the full
tables are measured. In runs on one DFFR_X1 netlist with three ngspice
jobs, made while the change was written and not kept, characterisation at
tt and ss went from about 800 to about 235 CPU-seconds. The three flip-flops and INV_X1 still take about 28
CPU-minutes, over the plan's 25 for five flip-flops and nine other cells,
and SDFFR_X1 takes the largest share because its D and SCD searches run at
both levels of the other data input (``plan:characterisation-budget``).

The compare stage grew from about 400 to 904 CPU-seconds with the two new
pairs. About two thirds of its ngspice time goes to the setup searches.

The clock and clear decks of the characterisation step at most 50 ps, where
delays moved by under 1.6 ps and energies by up to 0.6% against a 4 ps
reference in a comparison made during the change. The grid, the loop and
the fault reruns of the loop are not built yet, and their rows of the plan's
budget have not been measured.
