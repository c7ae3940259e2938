CI budget
=========

The table gives the wall and CPU time of each stage of ``make test`` as
``.ci/run`` printed them in one run: commit 4e33e45, cloned fresh on
2026-12-22 and run with ``bash .ci/run`` on the 8-core machine, with an empty
HOME. CPU time is user plus system time of the stage and all its children.

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - wall (s)
     - CPU (s)
   * - tcltest
     - tests/all.tcl (69 tests, six of them build cells in Magic)
     - 5.5
     - 6.2
   * - library
     - Magic builds, implant step and LEF of INV_X1, TAP and DFFR_X1
     - 3.1
     - 3.1
   * - range
     - DFFR_X1 at both ends of its four free widths (8 builds), each
       matched against its CDL by ``signoff extract``
     - 5.4
     - 22.2
   * - signoff
     - ``signoff run signoff/ebbs.toml`` whole
     - 8.5
     - 48.0
   * - whole run
     - the above plus the package install and tool checks of .ci/run
     - 25.5
     - 82.5

The whole run used under 1.5 CPU-minutes, against the budget of about 100.
Characterisation, the routed block, the grid, the loop and the fault reruns
are not built yet, and their rows of the plan's budget have not been measured.
