Design review
=============

This is the project's record of the nine findings of the design review held
on the architecture before any design work. Each row gives the failing case,
its severity, the fix as it now stands and the test or run that covers the
finding today. Where the fix is part of the cell design, the row cites *Ebbs
design note*. Where that test is not built yet, the row says so and names its
pending entry.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 14 25 6 26 26

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Input-pin energy nets to zero
     - An ideal CLK ramp takes back on the fall the charge it gave on the
       rise. A 2.8 fF CLK pin (about 4.0 fJ per cycle from a real driver)
       drops out of E_sim while the clock inverter width is free.
     - high
     - Energy per cycle counts VDD times the charge each input source
       delivers while it rises. E_model sums the same nodes.
     - tests/energy.test cases 1.1 to 1.4 drive a 10 fF capacitor from the
       bench's sources and require 14.4 fJ per cycle for CLK and 7.2 fJ for
       toggling D, with the net charge near zero. The same bench runs on
       DFFR_X1 and sg13g2_dfrbpq_1 in doc/kit_comparison.rst (``make
       compare`` in CI).
   * - 2
     - Reset fights the unclocked master keeper
     - With RESET_B low, CLK low and D against the reset value, the open
       master write gate fights the keeper for as long as reset is held
       (estimated at about 240 fJ per cycle).
     - high
     - The master data path is gated by RESET_B (and SET_B), so the value
       written during reset equals the keeper's reset value. DFFR_X1 does this
       with a NAND of D and RESET_B ahead of the master write gate (*Ebbs
       design note*, section Flip-flop topology). A
       supply-current bench holds RESET_B or SET_B low at every CLK and D
       level and bounds the current at four times the worst leakage state
       (reference states as in case A below).
     - The specification's row ``dffr_x1_contention`` of ``signoff run
       signoff/ebbs.toml`` (benches/reset_contention_DFFR_X1.sp) at tt and
       ss. tcl/contention.tcl writes that deck and those of SDFFR_X1 and
       EDFFR_X1 over every static level of their other inputs.
       tests/contention.test runs them on the schematics, and requires a
       ratio over 100 from a DFFR_X1 whose D is not gated and from an
       SDFFR_X1 gated in front of its scan mux. The set pins of later cells
       are still to come (``plan:reset-contention``).
   * - 3
     - Write margin measured on a closed loop
     - A closed latch has two DC solutions and ``.op`` picks one by its
       starting guess. A write that clears the trip point by 1 mV then reads
       like one that clears it by 300 mV, and the 0.1 VDD bound never binds.
     - high
     - Write margin is measured with the loop open, from two DC curves: the
       forward gate alone, and the storage node against a source on the
       keeper's input with the write path driving the new value; the margin
       is the side of the largest square between them on the old state's
       side. Hold strength sweeps a current into the storage node from a
       forcing value through zero. A transient at the zero crossing of the
       margin checks the DC result.
     - The rows ``CELL_write_margin`` and ``CELL_hold_strength_ss`` of
       ``signoff run signoff/ebbs.toml`` run the ``CELL_margins`` benches at
       tt and ss (*Ebbs design note*, section Write margin and hold
       strength). tests/margins.test holds the readers and pickers to hand
       cases, and tests/writecheck.test holds the master's hold at ss to
       the keeper's saturation current within 1.5 times and the sweep's DC
       zero to a closed-loop transient write. The ``[[fault]]``
       tests/faults/wide_master_keeper.patch widens DFFR_X1's keeper PMOS
       to 0.42 um for the write-margin row to catch.
   * - 4
     - Device bands do not fit 4.62 um
     - The bands as first planned add up to 4.66 um before any gate contact
       or Metal1. The generator's default gate contacts reach 0.37 um past
       the diffusion. Points that cannot be drawn would be scored.
     - high
     - Band heights are computed in template/row.tcl from the rule stack.
       The gate contacts sit on Metal1 tracks 4 and 6 with one routing track
       between them, which leaves 1.28 um between the bands (at least the
       0.62 um of NW.c plus NW.d and the 0.62 um wiring allowance). Diffusion
       sits against its rail, and the drain strips must keep M1.b from the
       0.44 um rail, so the rail-side clearance is 0.33 um rather than the
       0.27 um of the poly end cap. The bands come out at 1.13 um for NMOS and
       1.55 um for PMOS (*Ebbs design note*, section Row). The gate contact is
       on the gap side only, via coverage is 0 and every device is
       single-finger (*Ebbs design note*, section Placement). A build with any
       Magic DRC error fails, and each flip-flop is built at both ends of
       every free width (*Ebbs design note*, section Sign-off).
     - tests/row.test checks the band heights against a hand sum of the rules
       and a case just past each band limit. Magic DRC errors are counted on
       every build. ``make range`` in CI builds DFFR_X1 at the low and high
       end of each free width, requires zero Magic DRC errors and matches each
       build against its CDL with ``signoff extract``. ``signoff run
       signoff/ebbs.toml`` runs in CI. Each point of the sizing loop
       (tcl/loop.tcl) counts Magic's DRC errors on its own build, and any
       error stops the loop with no sizing written. The loop's run on
       DFFR_X1 (reports/loop/DFFR_X1.csv, 688 points) built every point
       with none. Not every combination inside the region has been built.
   * - 5
     - Platform overlay names kit cells
     - The flow's ihp-sg13g2 platform sets CTS_BUF_CELL to sg13g2_buf_2, puts
       kit decap cells in FILL_CELLS and asks for a fast library that CI does
       not build. CTS or fill would fail on every landing.
     - high
     - The overlay overrides every variable that names a kit cell or
       library.
     - Not built yet (``plan:platform-overlay``,
       ``plan:routed-block``).
   * - 6
     - Write margin not checked at a skewed corner
     - Writing 0 against a PMOS keeper sets NMOS against PMOS strength. The sf
       corner weakens the NMOS and strengthens the PMOS, so a mux stack
       trimmed to a 0.1 VDD margin at ss can fail at sf.
     - medium
     - The DC write margin runs at sf and fs for every loop point, and CI
       checks the committed sizings at sf and fs.
     - ``make corners`` in CI runs the margins benches of the committed
       sizings at sf and fs, and the feedback sweep (reports/sweep) runs
       them at tt, ss, sf and fs at every step. Every point of the sizing
       loop runs the write margin at sf and fs and holds it to the
       0.1 VDD bound (tcl/loop.tcl; tests/loop.test case loop-1.1 reads the
       bound from the specification). No row of ``signoff run`` holds the
       sf and fs figures yet, and the committed sizings' misses are listed
       (``plan:skewed-corners``).
   * - 7
     - A failed tool run becomes an infeasible point
     - ngspice crashes at the grid's best point, which then scores infinite.
       The grid and the loop both drop it and the acceptance test passes on
       second-best points. With no feasible point the loop would commit its
       start point.
     - high
     - A failed evaluation stops the loop and the grid, writes no sizing and
       exits non-zero. A run with no feasible point also fails. Case D below
       sets which results count as failed.
     - tests/loop.test: a stand-in point whose ngspice deck names the
       made-up model nokit stops the loop with no sizing written (loop-6.4),
       as do no
       feasible point (loop-6.5) and the count limit (loop-6.6). The grid
       and its failed-run case are not built yet (``plan:grid``,
       ``plan:acceptance-energy-grid``).
   * - 8
     - The acceptance grid cannot see the keeper
     - With D held the keeper does not switch, so one grid step on it moves
       the score by under 0.5% and any keeper choice passes. A swap of min
       and max on that axis could go unseen.
     - medium
     - The acceptance test frees the local clock inverter pair and the master
       write transmission gate. Both are clocked and each moves the score by
       well over 5%. The keeper is settled by the feedback sweep.
     - Not built yet (``plan:acceptance-energy-grid``,
       ``plan:fault-min-max``).
   * - 9
     - CI budget leaves out the fault rerun and assumes 2 cores are enough
     - The min and max fault reruns the loop (12 to 17 CPU-minutes). With the
       plan's own figures a 2-core runner needs about 65 minutes.
     - medium
     - The fault copy reuses the unpatched grid, the grid is 5 by 5 and the
       whole CI run must stay under about 100 CPU-minutes. CI prints each
       stage's wall and CPU time.
     - The wall and CPU time that .ci/run prints for each stage. The measured
       budget table is written later from those figures. The grid, the loop
       and the fault rerun are not built yet, so their cost has not been
       measured.

Further cases
-------------

Four more cases come from the plan itself. None of them was simulated.
Each row gives the rule we adopt.

.. list-table::
   :header-rows: 1
   :widths: 3 30 35 10 22

   * - #
     - Case
     - Rule adopted
     - Status
     - Pending entry
   * - A
     - The reset-contention bound is a multiple of the worst leakage state,
       and a contending state is itself a leakage state, so the row can never
       fail.
     - The reference leakage is taken only from states with RESET_B (and
       SET_B) high, at the same corner.
     - built for DFFR_X1, SDFFR_X1 and EDFFR_X1 (the
       ``dffr_x1_contention``, ``sdffr_x1_contention`` and
       ``edffr_x1_contention`` rows of the specification)
     - ``plan:reset-contention``
   * - B
     - Reset contention and write margin are tested only through D, never
       through a scan or enable-hold branch.
     - Reset gates the data path after the mux. The contention bench runs
       over every static input state, with both async pins low among them.
       Write margin and function are measured through every mux branch.
     - gating after the mux built in SDFFR_X1 and EDFFR_X1; contention
       bench built over every static state, and the planted SDFFR_X1 with
       its gating in front of the mux is caught by the
       ``sdffr_x1_contention`` row; the margins benches cover every mux
       branch and data value, and the functional check (``CELL_functional``
       rows in signoff/ebbs.toml) writes through D and SCD and holds with
       DE low
     - none
   * - C
     - Clock-to-Q is bounded only at 4 fF, so the loop can shrink the output
       driver.
     - Clock-to-Q and output transition are also bounded against the kit
       cell at a heavy load (the kit cell's max_capacitance), at both
       corners.
     - not built yet
     - ``plan:clock-to-q-heavy-load``
   * - D
     - A sizing that cannot write its latch stops the loop when it should be
       infeasible.
     - The write-margin and functional benches run first. A completed run
       that shows a failed write is logged as infeasible and its timing
       benches are skipped. Any other missing measure still stops the loop.
     - built in the sizing loop (tcl/loop.tcl); tests/loop.test reads a
       skipped measure (loop-4.2), a missing one (loop-4.3) and a garbled
       one (loop-4.4), and ranks failed writes by their shortfall
       (loop-3.7, loop-3.8)
     - none

Review of the compact placement change
--------------------------------------

As first proposed, the compact placement change put gates at the kit's rule
pitch instead of on site columns, moved devices to the gap side of their bands,
locked the limits file and took in the rules of cases A to D. Its review
reported the five findings below. The placement as it now stands is described
in *Ebbs design note*, section Placement.

.. list-table::
   :header-rows: 1
   :widths: 3 14 25 6 26 26

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Devices at the gap side leave one Metal1 track across the cell
     - A 0.30 um NMOS at the gap side has its contact at 1.23 to 1.39 um,
       over track 3, and 0.63 um PMOS devices cover tracks 7 and 8. Only track
       5 then runs the full width, while DFFR_X1 needs three long tracks at
       once.
     - high
     - Diffusion stays against its rail, and cells are compacted along x only
       (*Ebbs design note*, sections Row and Placement).
     - The redrawn DFFR_X1, with its diffusion against the rails, passing drc
       and lvs in ``signoff run signoff/ebbs.toml``.
   * - E2
     - Metal2 straps land off the router's tracks
     - From a 0.105 um cell edge, contacted nodes fall at 0.255, 0.765 and
       1.275 um, which is 0.075 um off the Metal2 tracks. A strap 0.06 um off
       its track blocks two router tracks, in the rows where the pins sit.
     - medium
     - Every strap and its Via1 are placed on a Metal2 track. The contact
       under a strap may sit up to 0.095 um off the track, and the diffusion
       spacing takes up the rest (*Ebbs design note*, section Placement).
     - The layout procedures place every strap and Via1 on a Metal2 track and
       refuse an x off a track (tcl/layout.tcl, ``on_track``).
       tests/placement.test covers the strap tolerance. The routed block's
       pin-access report is not built yet (``plan:pin-access``).
   * - E3
     - The heavy-load clock-to-Q bound is a tie the grid cannot move
     - DFFR_X1 starts with the kit cell's output widths, which the acceptance
       grid does not change. Whether its heavy-load clock-to-Q lies above the
       kit cell's is then decided by parasitics at all 25 grid points, and if
       it does, the grid has no feasible point.
     - high
     - The kit cell's output widths are the lower bounds of the Q driver, and
       DFFR_X1 holds its Q driver at them (0.74 um NMOS, 1.12 um PMOS).
       Heavy-load clock-to-Q and output transition are logged beside the kit
       cell's with no constraint row, in place of the bound adopted for case
       C.
     - Not built yet (``plan:clock-to-q-heavy-load``).
   * - E4
     - Settled bounds cannot be moved into the locked file later
     - Moving a row into the locked limits file makes the project's copy
       differ from the lock, and every run fails. A row left in the main file
       is never locked.
     - medium
     - The lock changes only at a review, as a whole set of spec rows written
       at once (pending where the bench is missing), and the new lock is
       copied into the project before any other change. Until then a new spec
       row stands in signoff/ebbs.toml.
     - The lock check of ``signoff run`` compares signoff/ebbs.limits.toml
       with the lock. New spec rows stay in signoff/ebbs.toml.
   * - E5
     - Skipping timing still stops the loop
     - Points of the grid with a narrow write gate fail the write and skip
       clock-to-Q and setup. The result reader then fails each such point on
       its missing values, and the acceptance test fails.
     - medium
     - Each corner runs in two phases. The functional check and the DC
       margins run first, and the timing benches only after a successful
       write. The reader marks skipped measures and tells them apart from
       missing ones.
     - tcl/loop.tcl runs the functional check and the margins first at
       each corner, and the timing and energy benches only when every write
       succeeded. tests/loop.test cases loop-4.2 to loop-4.6 read skipped,
       missing, garbled and inconsistent measures, and loop-2.5 scores a
       failed write without its skipped timing.

Review of the locked specification
----------------------------------

The specification's bounds were locked as one set of rows for the five
flip-flops, with the reference figures of the kit's cells, area as a goal,
and a search that scores infeasible points by their total violation. Its
review ran Magic builds and ngspice DC and transient runs on DFFR_X1's
extracted netlist and reported the five findings below. The limits file
(signoff/ebbs.limits.toml) is now the lock's copy.

.. list-table::
   :header-rows: 1
   :widths: 3 14 25 6 26 26

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Graded stacks put points that cannot be drawn inside the box
     - With widths of W0 g^k and g = 0.5, a 0.15 um keeper_n gives a
       0.075 um device, under the kit's minimum, and SDFFR_X1's three-high
       mux stack gives 0.14 um. A build error then stops the loop on its first
       step down in taper. With every width free, the single range ends grow
       to about 210 builds.
     - high
     - A stack is its innermost width (at least 0.15 um) and its taper, and
       the rail device is the widest. A point whose rail device no longer fits
       its band is outside the region and never evaluated. CI builds the
       all-minimum and all-maximum points and the ends of the acceptance
       widths, and ``make sweep`` builds every single end before its loop.
     - tests/stack.test covers the grading and the rail limit, and
       tests/loop.test case loop-5.3 treats a taper that puts the rail
       device past its limit as a wall. ``make range`` in CI builds each
       flip-flop at its all-minimum and all-maximum points and the ends of
       its clock and write widths. ``make sweep`` builds every single end
       of DFFR_X1 before its loop. SDFFR_X1 and EDFFR_X1 have no loop yet
       (``plan:loop``, ``plan:sweep``).
   * - F2
     - A negative one-point write margin does not mean a failed write
     - DFFR_X1 at its start widths with m2 held at its old level settles m1
       0.051 VDD short of the forward trip point at ss, yet the closed-loop
       write passes in 0.66 ns, because the keeper weakens as m2 moves.
     - high
     - The write margin comes from two open-loop transfer curves, as the
       side of the largest square between them where the old state would
       sit. The closed-loop functional check decides whether timing runs,
       and failed writes rank by their margin shortfall.
     - The ``CELL_margins`` benches (tcl/margins.tcl) in the
       ``CELL_write_margin`` rows of ``signoff run signoff/ebbs.toml``, and
       the transient at the DC zero of the feedback sweep in
       tests/writecheck.test. The sizing loop runs the functional check
       before timing and ranks failed writes by their shortfall
       (tests/loop.test, loop-3.8). The rows of SDFFR_X1 and EDFFR_X1 miss
       their bound and are pending with their values.
   * - F3
     - A 5 uA hold bound never binds
     - With 0.15 um keepers the master holds 18.2 uA at ss, 3.6 times that
       bound, so the keeper would always end at its floor.
     - medium
     - The bound is the weakest latch of sg13g2_dfrbpq_1 at ss by the same
       bench, 19.7 uA, in the ``CELL_hold_strength_ss`` rows.
     - The ``CELL_hold_strength_ss`` rows of ``signoff run
       signoff/ebbs.toml``, on the ``CELL_margins`` benches. DFFR_X1 meets
       the bound, and the rows of SDFFR_X1 and EDFFR_X1 are pending with
       their values.
   * - F4
     - Area goals fail on landing and the loop cannot move them
     - SDFFR_X1 is 29 sites (64.31 um2) against a goal of 63.50 um2, which
       allows 28. DFFS_X1 and DFFRS_X1 do not exist yet.
     - medium
     - Each goal that is missed or not measured is pending with its value.
       Removing a site from SDFFR_X1 is layout work of its own.
     - The goals check of ``signoff run signoff/ebbs.toml``, with
       ``ebbs:goals:SDFFR_X1.area_um2``, ``ebbs:goals:DFFS_X1.area_um2`` and
       ``ebbs:goals:DFFRS_X1.area_um2`` in signoff/pending.
   * - F5
     - Setup over every level of the other data pins includes states in which
       D is not selected
     - EDFFR_X1 with DE low and SDFFR_X1 with SCE high never load D, so a
       setup search finds no passing offset and the row fails on a missing
       value.
     - medium
     - The timing rows measure D with the select pin choosing D (SCE low, DE
       high) and the other data input at both levels.
     - The ``CELL_timing`` benches (tcl/bench.tcl), whose side states
       tests/bench.test checks (bench-2.2 and bench-2.3), and the timing rows
       of ``signoff run signoff/ebbs.toml`` at tt and ss.

Found while building
--------------------

These came up while the first cells were drawn and signed off.

- With every device at 0.42 um and a 0.30 um keeper, DFFR_X1 failed the
  ``logic`` check of ``signoff run signoff/ebbs.toml`` at tt and ss: a 1
  could not be written into the master, because the keeper's two-high NMOS
  stack outpulled the series PMOS of the data NAND and the write gate. The
  start point now has a 0.63 um data NAND PMOS and a write-gate PMOS of 1.5
  times the NMOS, and the check passes at both corners. The write-margin bench
  (``plan:write-margin``) is what will bound this from now on.
- Magic's ``findlabel`` returns normally when no label matches. The port
  step had then made whatever label sat under the box a port, which gave a
  wrong port order without any error. The port step now fails when a label is
  missing and reads every port index back (tests/build.test, build-1.4).
- Widths under 0.30 um need dogbone diffusion at the contacts. The chains
  now paint a 0.30 um pad from the rail side, Gat.d away from the gate, and
  every free width of DFFR_X1 starts at the kit's 0.15 um. The range-end
  builds (``make range``) build and match each end in CI.
- The kit's generator rounds a device width to 0.01 um, so a sized width such
  as 0.225 um (a 0.15 um clock inverter times 1.5) came out 0.005 um wide of
  its CDL and of the painted joints. The channel is now trimmed to the sized
  width before the device is placed.
- With devices moved to the cell edges, the generator's NWell stood past the
  cell side. The chains now erase it, and the cell's own NWell and pSD band
  run past both sides by NW.c and pSD.c less half of Act.b, where the
  neighbour's merge with them.
- The characterisation found that the inner nodes of the series stacks of
  DFFR_X1 take about a microsecond to settle after the inputs stop. In
  development runs of the characterisation at tt, before commit
  9d37ffd, a leakage read 20 ns after the last edge came out up to 13 times
  the settled value (3.9 nW against 0.30 nW in the state with Q high, D low and CLK
  low), and ``signoff``'s arcs check refused it. Leakage states are now held
  for 2 us.
- In the same runs, at a 100 ps maximum step, the internal energy of an
  input pin with a 10 ps edge came out twice its value at a 2 ps step (7.1 fJ against 3.2 fJ for
  RESET_B falling). The energy decks of the characterisation step at most
  20 ps, and the constraint searches, which read only clock-to-Q, at 100 ps.
- SDFFR_X1 and EDFFR_X1 failed to store a 0 over a 1 at ss when cold and in
  mismatch at tt: the mux's series PMOS lost to the keeper's NMOS stack.
  The mux PMOS are now 1.00 um (``CELL_writes`` rows).
- The Liberty pulse-width searches of CLK stored a 1 through D alone. With
  0.63 um mux PMOS, SDFFR_X1 needs 578 ps low at tt against 268 ps
  (charac-pulse-slow-path). Widths are now the worst over every data state
  (``CELL_pulse`` rows).
