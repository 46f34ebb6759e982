# Tile column bench

The eight pixels of a tile column take turns on one column line (COL). While its row is unselected, a pixel's select switch MSEL is open and its pull-up MSPU holds the follower's source at VDD, so the follower MSF is off and neither passes current into COL nor couples COL to INT. The column bench, `benches/tile_column.cir`, measures what is left in the readings of the extracted 8x8 tile under the rolling frame of `doc/datasheet.md`. It prints the figures of the own rows `col_xtalk` and `col_xtalk_seq`, each of which must stay at or under 0.5 mV at tt, ss and ff.

## Running the bench

Build the layouts and the tile netlist, then run one corner while you work:

    make layout netlists
    signoff sim signoff/bgmi.toml column --corner tt

Add `--schematic` to run the tile netlist without extraction. `signoff run signoff/bgmi.toml --only spec` judges both rows at the three corners together with the rest of the specification. The bench reports each of its three passes as it finishes.

## What the bench runs

The deck drives the tile with the detector model and column load of the slice ramp bench. Each detector is a current source with 0.5 pF and 1 Gohm across it, and each column has a 0.5 uA sink of 20 / 10 um and 2 pF. Rows 2, 3 and 4 do the work, and the other five rows are set to a level for each pass.

| row | role | detector | INT at the start of the run |
| --- | --- | --- | --- |
| 2 | pixel near the floor, read at 3.5 us | 10 nA | 0.49 V, so that it reads near 0.455 V |
| 3 | neighbour, read just before row 4 | set by the pass | set by the pass |
| 4 | 1 nA pixel, read at 50.4 us | 1 nA | in reset |
| 0, 1, 5, 6, 7 | the others | set by the pass | set by the pass |

Every slot keeps the datasheet's order and timing: the row is selected, read 3.0 us later, reset for 3.6 us, released while still selected and deselected 0.1 us later.

| time | event |
| --- | --- |
| 0 to 0.5 us | row 4 selected and in reset, RSTB_4 rises at 0.4 us |
| 0.5 us | row 2 selected |
| 3.5 us | row 2 read, RSTB_2 falls |
| 40.6 us | RSTB_2 rises |
| 40.7 us | row 3 selected |
| 43.7 us | row 3 read, RSTB_3 falls |
| 47.3 us | RSTB_3 rises |
| 47.4 us | row 4 selected |
| 50.4 us | row 4 read, 50.0 us after its release |

Two slots are changed to keep the run short. The operating point stands in for row 4's reset, so only the last 0.5 us of its first slot is simulated. Row 2's slot runs on to 40.7 us in place of the slots of rows 5, 6, 7, 0 and 1, so COL sits at a reset level when row 3 is selected, as it does at the end of any slot. A row is selected at every instant, so the column sinks stay on.

The deck sets the start level of INT with `.ic` and changes the levels between passes with `alterparam` and `reset`.

| pass | row 3 | rows 0, 1, 5, 6, 7 | length |
| --- | --- | --- | --- |
| dark | no current, INT from 0.95 V | held in reset | 50.4 us |
| bright | 10 nA, INT from 0.89 V, so that it reaches about 0.46 V at its read | held in reset | 50.4 us |
| floor | 10 nA, INT from 0.49 V | 10 nA, INT from 0.49 V, out of reset | 3.6 us |

A detector without current still passes 0.3 nA through its 1 Gohm shunt, so a dark INT falls by about 13 mV before its read.

## Figures

Every column of the tile runs the same conditions, so each figure compares a pixel only with itself in another pass, and the bench prints the worst of the eight columns. The extracted tile reads up to 0.06 mV apart between column 7 and the inner columns, and comparing pixels of different columns would add that offset to the figures.

`col_xtalk_mv` is row 2's reading in the dark pass less its reading in the floor pass. In the dark pass every other pixel of the column sits at the reset level. In the floor pass rows 0, 1, 3, 5, 6 and 7 sit at row 2's own level, where their followers can drive COL no harder than row 2's. Row 4 was read just before row 2 and is at the reset level in both passes, because in a rolling frame the row read before any other has always just been reset. This reference was chosen over an ideal follower driven from INT because row 2, its follower, its sink and the settling of COL from the same start level are equal in both passes. The follower's level shift, its nonlinearity and the 0.2 mV that COL still lacks 3 us after the select edge therefore cancel, and only the state of the unselected pixels is left.

`xtalk_seq_mv` is row 4's reading in the bright pass less its reading in the dark pass. Only row 3 differs between the two passes.

| printed value | meaning |
| --- | --- |
| col_xtalk_mv | magnitude of the floor pixel's error, worst column |
| col_xtalk_column | column of that pixel, in row 2 |
| xtalk_seq_mv | magnitude of the 1 nA pixel's change, worst column |
| xtalk_seq_column | column of that pixel, in row 4 |
| floor_int_v | INT of row 2, column 0, at its read in the dark pass |

## Results

These figures come from `signoff run signoff/bgmi.toml` on commit ec0c654 of 2026-12-21, on sign-off's extracted tile with its fill.

| corner | col_xtalk | worst pixel | margin | xtalk_seq | worst pixel | margin | floor_int_v |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C, 1.2 V | 0.0010 mV | row 2, column 5 | 0.499 mV | 0.0013 mV | row 4, column 0 | 0.499 mV | 0.455 V |
| ss, 85 C, 1.14 V | 0.0011 mV | row 2, column 5 | 0.499 mV | 0.0010 mV | row 4, column 5 | 0.499 mV | 0.455 V |
| ff, -40 C, 1.26 V | 0.0009 mV | row 2, column 3 | 0.499 mV | 0.0028 mV | row 4, column 0 | 0.497 mV | 0.455 V |

With the earlier pixel, whose follower stayed on COL while unselected, col_xtalk read 0.018 mV to 0.020 mV (commit d25eb09). What is left now is at the level at which the readings of columns 0 and 7 differ from the inner ones, so the worst column is picked by that scatter.

## Checks of the bench

Tolerances were set, on the earlier pixel, by comparing the bench's settings (reltol 1e-4, vntol 1e-7, abstol 1e-14, steps of at most 100 ns) with reltol 1e-6 and vntol 1e-9 at steps of at most 20 ns, on the tt run's deck and extracted netlist. The tight run took 325 s against 136 s. It moved col_xtalk from 0.017677 mV to 0.017699 mV and xtalk_seq from 0.0026047 mV to 0.0026388 mV, and each reading by up to 17 uV, so the loose settings hold the figures to well under 0.1 uV. A tight run with abstol 1e-15 stopped with a time step too small at row 4's release, so the bench keeps abstol at 1e-14.

The bench must see the fault that the sequence prevents. With the earlier pixel (commit d25eb09), a copy of the tt deck in which RSTB_4 rises at 43.6 us, while row 3 holds COL at its read level and row 4 is not selected, read 0.960 mV in xtalk_seq_mv, against 0.0026 mV with the datasheet's sequence. That copy has not been run on the present pixel, which no longer couples COL to INT while unselected.

The bench reads rows 2, 3 and 4 only, with one bright neighbour in the window of the 1 nA pixel, as the row asks. Windows with several bright rows were not simulated. The rows are corner rows, so the bench is not run under mismatch.
