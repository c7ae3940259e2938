CI budget
=========

The table gives the wall and CPU time of each stage of ``make test`` as
``.ci/run`` printed them in one run: commit a14962a, cloned fresh on
2026-12-24 and run with ``bash .ci/run`` on the 8-core machine, with an empty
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
       and EDFFR_X1, ``signoff extract``, characterisation at tt and ss, the
       timing and energy benches of the three flip-flops at tt and ss
       (``make bench``), Verilog and datasheets
     - 794
     - 2985
   * - tcltest
     - tests/all.tcl (680 tests, no listed miss; the acceptance, crosscheck,
       contention, energy, model, characterisation, pulse, write-margin and
       writes tests run ngspice, and some build tests and the write-margin
       cross-check run Magic)
     - 305
     - 443
   * - pytest
     - a virtual environment under build/ with pytest and liberty-parser,
       then tests/test_liberty.py on both Liberty files
     - 24
     - 24
   * - range
     - DFFR_X1, SDFFR_X1 and EDFFR_X1 at their all-minimum and all-maximum
       points and both ends of clk and write (18 builds), each matched
       against its CDL by ``signoff extract``
     - 15
     - 58
   * - loop-check
     - each committed sizing against the chosen point of its loop log
     - 0.5
     - 0.5
   * - corners
     - the margins, writes and functional benches of the three flip-flops
       at ff, sf and fs
     - 111
     - 191
   * - compare
     - our flip-flops beside the kit's: timing and energy read from the
       benches, clock-only energy without wiring on all three, hold and
       leakage on DFFR_X1; the kit's figures read from
       reports/kit_reference.csv
     - 34
     - 48
   * - signoff
     - ``signoff run signoff/ebbs.toml`` whole, including the re-simulation
       of the Liberty arcs, the timing, energy, margins, functional, writes,
       pulse and reset-contention benches of the rows, the functional and
       writes benches at 12 supply and temperature points per corner, the
       writes bench in 100 mismatch samples at tt and at ss, and the four
       planted faults
     - 416
     - 2818
   * - whole run
     - the above plus the package install and tool checks of .ci/run
     - 1703
     - 6571

The whole run used about 110 CPU-minutes, over the budget of about 100
(``plan:ci-budget``), so a 2-core runner would need roughly 55 minutes,
near the limit of 60. The run of 2b43f14 had used 84. Its library stage
took 2269 CPU-seconds against 2985 here, its signoff stage 2171 against
2818 and its tcltest stage 302 against 443. The next fresh-clone run, of
3c45a00 on the same day, which differs from a14962a in documents and a
test helper only, took 1318 s wall and 5233 CPU-seconds (about 87
CPU-minutes): library 2424, tcltest 303 and signoff 2231.

Part of that growth is the pulse-width work of dfdba69 and a14962a. The
characterisation of DFFR_X1, SDFFR_X1 and EDFFR_X1 at tt and ss, timed
one corner after another on one copy of the extraction on 2026-12-24
with the machine otherwise idle, took 2427 CPU-seconds with the clock
pulse searches over every pulse side state and 2310 with the code of
a440ad9, which searched one state; those runs are not kept. The signoff
stage now runs the pulse bench of each flip-flop at tt and ss (172
CPU-seconds for all six, ``tclsh tcl/bench.tcl pulse`` on 2026-12-24) and
a fourth planted fault, and tcltest adds tests/pulse.test and the
characteriser's search on a narrowed SDFFR_X1. The characterisation and
the benches account for 289 CPU-seconds; the fault and the tests were
not timed apart, and no measurement accounts for the rest of the growth.
The library stage took 1625, 3082, 2269 and 2985 CPU-seconds in the runs
of ee085ad, 73908bc, 2b43f14 and a14962a, so this machine's load moves
these figures by several hundred CPU-seconds, and the margin to the
budget is smaller than any one run shows.

Since the run of ee085ad the signoff stage has grown from 432
CPU-seconds to 2818. It runs the functional and writes benches at 24
supply and temperature points per flip-flop and the writes bench in 600
mismatch runs (three flip-flops, 100 samples at each of tt and ss). A
``signoff sim`` of SDFFR_X1's writes bench in 100 samples at tt alone, on
the cells of 57ab8e9, took 388 CPU-seconds, so the mismatch runs are the
larger part. The next cells or corners must come with a cheaper
characterisation (``plan:characterisation-budget``) and fewer mismatch
runs per row.

In the run of 73908bc the library stage took 1.8 times its CPU time in the
CI run of d844371 (1669 s) with the same three flip-flops. The
characterisation code of those two runs was timed side by side on one frozen copy of the
extracted netlists, four ngspice jobs each, while the new tables were
written: 2859 and 2896 CPU-seconds for tt and ss together. Those runs are
not kept. The new delay, transition and energy tables have 42 points in
place of 25, which the split of the arc decks by load and the single probe
slew paid for, and the minimum pulse widths are now searched below the
input ramp. In those runs the constraint searches took 71% of the ngspice
time, most of it on SDFFR_X1 and EDFFR_X1, so the characterisation stays
over its budget of 25 CPU-minutes for five flip-flops and nine other
cells (``plan:characterisation-budget``) until the searches need fewer
tests.

The compare stage fell from 904 to 82 CPU-seconds, because the kit cells
are measured only by ``make comparison`` and our cells' timing and energy
come from the library stage's benches. The signoff stage grew from 290 to
883 CPU-seconds in the run of 73908bc with the timing and energy benches of
the three flip-flops, which signoff runs on its own netlists at both
corners.

The feedback sweep (``make feedback-sweep``) is not run in CI. Its runs
on 8 cores, named in *Ebbs design note* (section Write margin and hold
strength), took 156 s wall and 1130 CPU-seconds for DFFR_X1 (2026-12-23,
51 points, 45 builds) and 397 s wall and 2845 CPU-seconds for SDFFR_X1
(2026-12-24, 53 points, 48 builds), each point a build, an extraction and the margins bench
at four corners, one ngspice run at a time.

The sizing loop (``make sweep``) is not run in CI either. Its run of
2026-12-23 on DFFR_X1 (reports/loop/DFFR_X1.csv) evaluated 688 points, 8 at
a time, each a build, an extraction, the functional check and margins at tt
and ss, the write margin at sf and fs, and the timing and energy benches at
tt and ss. After a stop at 108 points it took 3888 s wall and 23637
CPU-seconds for the other 580, about 41 CPU-seconds a point. The 108 points
before the stop took about 12 minutes wall; their CPU time was not recorded.
The whole search was therefore about 77 minutes wall.

The grid and the fault rerun of the loop are not built yet, and their
budget rows have not been measured.
