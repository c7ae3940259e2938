# Ebbs

Ebbs is a standard-cell library of low-energy flip-flops for IHP SG13G2 at 1.2 V. Its cells sit on a row of their own, 4.62 um high (11 tracks of 0.42 um), on the site EbbsSite, which is 0.48 um wide. The cells are meant for 1.08 to 1.32 V and -40 to 125 C, the span of the tt, ss and ff corners. The Liberty files cover tt and ss. Flip-flop widths are chosen by a sizing loop that runs on extracted netlists and scores energy per clock cycle. Its one run so far, on DFFR_X1, found no point that meets every row of the specification (reports/loop/DFFR_X1.csv), so it wrote no sizing, and every flip-flop still carries the start widths written in its sizing file.

## Requirements

The build and the tests use these tools from the machine:

- Magic
- KLayout with its Python module, for the implant step (set `PYTHON_EXE` to a Python that imports `klayout.db`, otherwise `python3` is used)
- ngspice
- netgen
- tclsh 8.6 with tcltest
- Icarus Verilog, OpenSTA (`sta`) and Yosys, which the Liberty and Verilog tests run
- Python 3 with its venv module; `make test` installs pytest and liberty-parser for tests/test_liberty.py into build/venv
- GNU make
- `signoff`, the project's sign-off tool, which must be on `PATH`
- the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`

Only a run whose last line is `SIGNOFF PASS` is signed off. Today's runs end `SIGNOFF OPEN` because of the rows in signoff/pending.

## Commands

On a fresh machine:

```sh
make
make test
```

`make` builds the library: every cell's GDS, LEF, CDL and Verilog, the extraction through `signoff extract`, the characterisation at tt and ss, the flip-flops' timing and energy benches (`make bench`), and the Liberty files, Verilog models with specify blocks and datasheets that follow from them, all into build/. The cells are those of the `[library]` table of signoff/ebbs.toml, the one list that the Makefile, the characteriser and the kit comparison read (`tclsh tcl/cells.tcl`). The library stage, characterisation included, took about 13 minutes on 8 cores in the run that doc/budget.rst names, and the whole of `make test` about 28 minutes. `make test` builds the library, runs every test (tcltest, pytest, the range-end builds, the margins, writes and functional benches at the skewed corners and the kit comparison) and `signoff run signoff/ebbs.toml` whole, and then prints signoff/pending.

After a cell changes, `make views` copies the built CDL, LEF, Verilog, Liberty files and datasheets over the committed ones. After a flip-flop's ports or function change, `tclsh tcl/contention.tcl CELL` rewrites its reset-contention deck (benches/reset_contention_CELL.sp), and tests/contention.test fails until it has. `make compare`, which `make test` runs, sets our flip-flops beside the kit's in build/compare, with the kit cells' figures read from reports/kit_reference.csv. `make comparison` measures the kit cells again and rewrites reports/kit_reference.csv, reports/kit_comparison.csv and doc/kit_comparison.rst, and should be run from a committed tree so that the page names its commit. `make sweep` runs the sizing loop (tcl/loop.tcl) on DFFR_X1 after building it at both ends of every free width; it is not run in CI, and writes the cell's sizing file only from a feasible point, keeping its log as reports/loop/CELL.csv. `make loop-check`, which `make test` runs, holds each committed sizing to the chosen point of its log. `bash .ci/run` runs what CI runs.

## Characterisation

The characteriser (tcl/charac.tcl, driven by tcl/characterise.tcl) runs our own ngspice decks on the netlists from `signoff extract`, with one thread per ngspice process, one run folder per deck under build/char and the workers counted from the cores (or `EBBS_JOBS`). Each deck holds several copies of a cell, each with its own supply, so that all loads of a slew share one transient, and the tests of a constraint search run one after another on a single copy. Where several side states move Q (the data and select levels of SDFFR_X1 and EDFFR_X1), a short probe deck times each of them and the full tables are measured for the slowest.

| view | contents |
|---|---|
| lib/ebbs_typ_1p20V_25C.lib, lib/ebbs_slow_1p08V_125C.lib | delay, transition and internal energy tables on 6 slews (0.011 to 1.0 ns) by 7 loads (1.3 fF to 0.3 pF), neighbours at most 2.5 times apart; setup and hold on 3 by 3 slews, recovery and removal, minimum pulse widths, leakage per state, pin capacitances |
| verilog/CELL.v | function from the topology file, specify values from the typical Liberty file |
| doc/datasheets/CELL.rst | one page per cell from both Liberty files and the sizing |
| doc/kit_comparison.rst | each flip-flop beside the nearest kit cell after extraction (SDFFR_X1 beside sg13g2_sdfrbpq_1, EDFFR_X1 beside sg13g2_dfrbpq_1 with sg13g2_mux2_1 in front), with the run that made it |
| doc/design.rst | *Ebbs design note*: row, placement, flip-flop topology, scan and enable flip-flops, and sign-off |

Delays are taken at 50% and slews between 20% and 80% of straight-ramp inputs. Setup, hold, recovery and pulse widths are the least offset at which the flip-flop still stores its value with at most 10% push-out of its clock-to-Q, and a pulse shorter than its input ramp is drawn as the two ramps meeting short of the rail; removal is the least offset with no glitch on Q over a tenth of the supply. Setup and hold of SCE and DE are searched in both select directions with the two data inputs different, and a test that stores the level Q already holds (DE low) passes when Q moves by no more than a tenth of the supply. The minimum pulse widths of CLK are the worst over every side state in which an input decides what the master takes, each storing both levels (8 states of SDFFR_X1; for EDFFR_X1, DE high with Q at either level and DE low holding Q against D at either level); the inputs move while the master is shut, so that the low pulse alone writes it. Internal energy is the supply energy of an edge less its standing current, and for a rising output less C VDD^2. Leakage states are held for 2 us, because the inner nodes of the series stacks take about a microsecond to settle.

## Benches

Each flip-flop has these benches, named by the cell in lower case. `signoff run signoff/ebbs.toml` runs them for the specification's rows (signoff/ebbs.limits.toml, the locked copy) and for the rows of signoff/ebbs.toml, once per corner and, where a row asks, at more supply and temperature points or in mismatch samples:

| bench | figures | what runs |
|---|---|---|
| `CELL_timing` | `clock_to_q`, `setup` (ps) | `tclsh tcl/bench.tcl timing CELL`: the characteriser's setup search on D at 30 ps slews (20% to 80%) and 4 fF, both D edges, with the select pin choosing D and the other data input at both levels, narrowed to 5 ps |
| `CELL_energy` | `energy` (fJ), `e_model_ratio` | `tclsh tcl/bench.tcl energy CELL`: energy per cycle at 10% data activity, 100 MHz and 40 ps edges, worst over the levels of the other data input, and the activity-capacitance model over it |
| `CELL_margins` | `write_margin` (VDD), `hold_strength` (uA) | `tclsh tcl/bench.tcl margins CELL`: DC write curves of every latch loop, write path and data value with the loop opened, and a current swept into each storage node of the opaque latch until it flips; the least of each, with a line naming the loop, path and level |
| `CELL_contention` | `ratio` | benches/reset_contention_CELL.sp |
| `CELL_functional` | `functional` (pass) | `tclsh tcl/bench.tcl functional CELL`: Q against the cell's next state through reset and a written 0 and 1 on every mux branch, each held, at 100 MHz with 4 fF on Q |
| `CELL_writes` | `writes` (pass), `write_time` (ps) | `tclsh tcl/bench.tcl writes CELL`: every write of the margins bench, each on a copy of its own that starts in the write phase with the latch at the old level and the write gate's far side at the new one; a write passes when the forward output crosses VDD/2 within 40 ns, and the slowest is printed |
| `CELL_pulse` | `low_need`, `high_need` (ps), `low_ratio`, `high_ratio` | `tclsh tcl/bench.tcl pulse CELL`: the low and high pulse searches of CLK at a 0.15 ns clock slew (the middle index of the Liberty tables) and 4 fF, over every side state in which an input decides what the master takes, storing both levels, narrowed to 5 ps; each need over the min_pulse_width of the corner's Liberty file in lib/ |

The functional and writes rows of signoff/ebbs.toml also hold at tt and ss over 1.08, 1.2 and 1.32 V and -40, 0, 25 and 125 C, and the writes row in 100 mismatch samples at each of tt and ss.

`make bench` runs the same timing and energy benches into build/bench, where the datasheets and the kit comparison read them. `make corners`, which `make test` runs, runs the margins, writes and functional benches at ff, sf and fs on the library's extraction into build/corners. `make feedback-sweep` steps the feedback widths of each latch loop of DFFR_X1 and SDFFR_X1 over their ranges (both devices together, and each alone), measures the margins at tt, ss, sf and fs at every step, and writes reports/sweep/CELL.csv, a short summary reports/sweep/CELL.txt and the plot doc/sweep_CELL.svg; it is not run in CI. tests/crosscheck.test checks DFFR_X1's figures at tt against a second deck written in the test (setup 5% either side, clock-to-Q and energy within 5%) and its clock-to-Q against the typical Liberty file.

## Cells

| cell | function | sites | width (um) | area (um2) | nearest kit cell | state |
|---|---|---|---|---|---|---|
| INV_X1 | Y = !A | 3 | 1.44 | 6.65 | sg13g2_inv_1 | kit inverter widths, characterised at tt and ss |
| TAP | NWell and substrate ties | 2 | 0.96 | 4.44 | none | no transistors |
| DFFR_X1 | rising-edge D flip-flop, RESET_B low clears Q | 22 | 10.56 | 48.79 | sg13g2_dfrbpq_1 (12.96 um by 3.78 um, 49.0 um2) | start widths (the loop's run found no feasible point), characterised at tt and ss |
| SDFFR_X1 | as DFFR_X1, SCE high selects SCD | 29 | 13.92 | 64.31 | sg13g2_sdfrbpq_1 (16.8 um by 3.78 um, 63.5 um2) | start widths, loop not run, characterised at tt and ss |
| EDFFR_X1 | as DFFR_X1, DE low holds Q | 27 | 12.96 | 59.88 | sg13g2_dfrbpq_1 with sg13g2_mux2_1 (67.1 um2 together) | start widths, loop not run, characterised at tt and ss |

The DFFR_X1 width and area come from `signoff run signoff/ebbs.toml` in a run of 2026-12-23 on the tree that took its keeper widths from the feedback sweep: the LVS figure `DFFR_X1.area_um2` = 48.79 and the LEF's size, 10.56 by 4.62 um. The keeper devices under 0.30 um take dogbone pads, which cost the cell its 22nd site, the most that its area goal of 48.99 um2 allows. The cell is 0.996 times the area of sg13g2_dfrbpq_1 on a row 0.84 um taller. Its gates sit at the kit's rule pitch in diffusion chains (*Ebbs design note*, section Placement).

The SDFFR_X1 and EDFFR_X1 figures come from the same command in the run at commit be33da7 on 2026-12-23: `SDFFR_X1.area_um2` = 64.31 and `EDFFR_X1.area_um2` = 59.875, with the lef items `SDFFR_X1/size` and `EDFFR_X1/size`. SDFFR_X1 is 1.01 times the area of sg13g2_sdfrbpq_1, and EDFFR_X1 0.89 times that of sg13g2_dfrbpq_1 and sg13g2_mux2_1 together. Both keep the DFFR_X1 master and slave and replace its data NAND with a mux gate that RESET_B gates after the mux (*Ebbs design note*, section Scan and enable flip-flops).

## Layout

- Devices are drawn by the PDK's Magic generator procedures (`sg13g2::sg13_lv_nmos_draw`, `sg13g2::sg13_lv_pmos_draw`), one finger each, with their diffusion against their rail. The layout procedures keep the gate and its contact and paint the source and drain joints of each diffusion chain themselves.
- Gate contacts sit on Metal1 tracks 3 to 7 in the gap between the bands. Horizontal wiring runs on the same tracks, and track 8 joins PMOS drains under the PMOS band. Where a track-8 wire crosses PMOS wider than the track allows (the mux of SDFFR_X1 and EDFFR_X1), the other nets' contact strips stop M1.b short of it.
- Metal2 appears only as vertical straps on Metal2 tracks, always under OBS.
- NWell and the KLayout implant step's pSD band run past both cell sides, so that a PMOS diffusion half of Act.b from the edge is enclosed where the neighbour's well and band merge. TAP's band starts just above its NWell tie. The GDS, not the .mag, is what `signoff` judges.
- The LEF is written by Magic's `lef write`.

## Folder layout

| folder | contents |
|---|---|
| template/ | row.tcl, the row numbers every other source reads |
| tcl/ | the ebbs Tcl package, the build driver and the implant step |
| cells/CELL/ | topology.tcl, sizing.tcl, layout.tcl |
| cdl/ lef/ lib/ verilog/ | committed views |
| signoff/ | sign-off configuration and the pending list |
| benches/ | SPICE benches that `signoff` runs as [[bench]] entries |
| tests/ | tcltest files, the pytest reader of the Liberty files, cases/ |
| doc/ | engineering notes, the design review table, datasheets/ and the kit comparison |
| reports/ | loop logs and reports named by the run that made them |
