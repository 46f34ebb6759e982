# Tile dc bench

The bench benches/tile_dc.cir gives the input resistance (Rin) and the detector bias error of each of the 64 pixels of the 8x8 tile, and prints the worst pixel of each with its row and column. Every pixel has its own detector, a current source from VDET = 1.1 V into IN with 1 Gohm in parallel, at 10 nA. Each row's IBIAS port draws 10 nA from VDD.

## Operating point

The tile is held in reset (RSTB low) with every row unselected (SELB high). Out of reset INT is internal to the tile and has no dc level of its own, so MRS holds it at VRST. IN does not depend on INT, because the output side of the mirror only copies the input current, so the reset state gives the same input loop as integration does. COL is returned to ground through 1 Gohm.

## Method

Rin is the change of V(IN) when the pixel's current goes from 9.9 nA to 10.1 nA, and the bias error is |V(IN) - VCOM| with every pixel at 10 nA. The deck keeps the slice bench's tolerances (reltol 1e-6, vntol 1e-9, abstol 1e-15), because the step at IN is only about 0.5 uV.

A fresh operating point of the extracted tile takes about 6 s, and at these tolerances every new dc point falls back to gmin stepping, which costs about as much. Stepping the 64 pixels one at a time takes 129 points, and a run of that kind at tt had reached 29 of them after about 6 minutes when it was stopped. The bench therefore steps the eight pixels of a diagonal, (c - r) mod 8, together, in 17 points. The pixels of a diagonal share no row half, no row line and no column, and the nets that join two rows (VDD, VSS, VCOM, VRST, RSTB, SELB) are held by sources, so each stepped pixel sees its own row and column at 10 nA. The deck solves with KLU, which is about three times as fast as Sparse 1.3 on the extracted tile.

With `--at single=N` the deck steps the first N pixels (numbered 8r + c) one at a time instead and reports only those. The two methods agree on row 0 within 0.03 %, well inside the scatter of 0.2 % between identical pixels that the 0.5 uV step leaves at these tolerances.

| pixel, row 0 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| diagonal steps, Rin (kohm) | 2.24021 | 2.24072 | 2.23864 | 2.23888 | 2.24033 | 2.23836 | 2.24075 | 2.23991 |
| single steps, Rin (kohm) | 2.23988 | 2.24024 | 2.23849 | 2.23870 | 2.24033 | 2.23884 | 2.24004 | 2.24028 |

Both rows are at tt on sign-off's extracted tile of commit 0040e6c, from `signoff sim signoff/bgmi.toml dc --corner tt` and the same with `--at single=8`.

## Figures

The figures come from `signoff run signoff/bgmi.toml` on commit ec0c654 of 2026-12-21, on sign-off's extracted tile with its fill. Commit 0040e6c, before the select switch was moved to MSF's source and before the fill, gave the same bias errors and Rin within 0.001 kohm.

| row | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| rin, worst pixel | at most 10 kohm | 2.241 kohm | 2.862 kohm | 1.879 kohm |
| worst pixel (row, column) | | 4, 4 | 3, 5 | 5, 4 |
| bias_err, worst pixel | at most 20 mV | 0.220 mV | 0.585 mV | 0.048 mV |

Rin lies within 0.2 % over the 64 pixels at each corner, so the worst pixel is set by the scatter of the differencing rather than by the layout. Without mismatch every pixel has the same bias error to six digits, and the pixel named is only the first in the scan that reaches it. Rin leaves a margin of 7.1 kohm at ss, and the bias error a margin of 19.4 mV, also at ss.

Each corner runs on one core in about 2 to 2.5 minutes, the 10 s of loading included (tt 2 min 10 s, ss 1 min 50 s, ff 2 min 22 s, with other work on the machine).

## Planted fault

The fault ma1_cut (tests/faults/ma1_cut.patch) cuts MA1 to L = 0.15 um at the same W in the targets, the sizes, the schematic and the layout, and leaves its replica MREP in the row half at 12 um. V(IN) then sits about 66 mV away from VCOM at every pixel.

| corner | clean | MA1 at L = 0.15 um |
| --- | --- | --- |
| tt | 0.220 mV | 66.3 mV |
| ss | 0.585 mV | 67.2 mV |
| ff | 0.048 mV | 66.9 mV |

The planted figures come from the fault run of `signoff run signoff/bgmi.toml` on commit ec0c654, which gave 66.26, 67.19 and 66.91 mV, and they agree with `signoff sim signoff/bgmi.toml dc --corner NAME` on a copy of commit 0040e6c with the patch applied. On that copy Rin rose to 5.24, 5.80 and 5.73 kohm, still within its limit, so the fault is caught by bias_err only.
