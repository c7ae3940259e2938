# Ebbs

Ebbs is a standard-cell library of low-energy flip-flops for IHP SG13G2 at 1.2 V. Its cells sit on a row of their own, 4.62 um high (11 tracks of 0.42 um), on the site EbbsSite, which is 0.48 um wide. Flip-flop widths are chosen by a sizing loop that runs on extracted netlists and scores energy per clock cycle. The loop has not run yet, so DFFR_X1 carries hand-written start widths.

## Requirements

The build and the tests use these tools from the machine:

- Magic
- KLayout with its Python module, for the implant step (set `PYTHON_EXE` to a Python that imports `klayout.db`, otherwise `python3` is used)
- ngspice
- netgen
- tclsh 8.6 with tcltest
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

`make` builds the library and writes every cell's GDS, LEF, CDL and Verilog into build/. `make test` runs every test (tcltest, the range-end builds and `signoff run signoff/ebbs.toml` whole) and then prints signoff/pending.

After a cell changes, `make views` copies the built CDL, LEF and Verilog over the committed ones. `bash .ci/run` runs what CI runs.

## Cells

| cell | function | sites | width (um) | area (um2) | nearest kit cell | state |
|---|---|---|---|---|---|---|
| INV_X1 | Y = !A | 3 | 1.44 | 6.65 | sg13g2_inv_1 | kit inverter widths, not characterised |
| TAP | NWell and substrate ties | 2 | 0.96 | 4.44 | none | no transistors |
| DFFR_X1 | rising-edge D flip-flop, RESET_B low clears Q | 32 | 15.36 | 70.96 | sg13g2_dfrbpq_1 (12.96 um by 3.78 um, 49.0 um2) | start widths, loop not run |

The DFFR_X1 width and area come from `signoff run signoff/ebbs.toml` in the CI run of commit 4e33e45 on 2026-12-22 (`bash .ci/run` on a fresh clone): the LVS figure `DFFR_X1.area_um2` = 70.963 and the lef item `DFFR_X1/size`, 15.36 by 4.62 um. The cell is 45% larger than sg13g2_dfrbpq_1. Its 28 devices are single fingers on a 0.96 um gate pitch (two sites per gate, so that a contact fits between gates on the site grid) and the row is 0.84 um taller than the kit's.

## Layout

- Devices are drawn by the PDK's Magic generator procedures (`sg13g2::sg13_lv_nmos_draw`, `sg13g2::sg13_lv_pmos_draw`). Every device is a single finger with its diffusion against its rail.
- The gate contact is moved to the gap side, on Metal1 track 4 for NMOS and track 6 for PMOS.
- Metal1 tracks 3, 5, 7 and 8 carry internal wiring. Metal2 appears only as short vertical straps, always under OBS.
- The KLayout implant step adds one pSD band over the full cell width, from y = 2.10 um to the cell top. TAP gets the band too, starting just above its NWell tie, so that every cell carries pSD up to its top edge and no two bands meet at a corner in flipped rows. The GDS, not the .mag, is what `signoff` judges.
- The LEF is written by Magic's `lef write`.

## Folder layout

| folder | contents |
|---|---|
| template/ | row.tcl, the row numbers every other source reads |
| tcl/ | the ebbs Tcl package, the build driver and the implant step |
| cells/CELL/ | topology.tcl, sizing.tcl, layout.tcl |
| cdl/ lef/ verilog/ | committed views |
| signoff/ | sign-off configuration and the pending list |
| benches/ | SPICE benches that `signoff` runs as [[bench]] entries |
| tests/ | tcltest files, cases/, fixtures/, faults/ |
| doc/ | engineering notes, including the design review table |
| reports/ | loop logs and reports named by the run that made them |
