# Sizing tool benchmark

The tables of a corner come from one ngspice process, which loads sky130.lib.spice once and runs every point of that corner from one .control script. Loading the models takes most of a run, so you gain about a factor of a thousand over a process per point.

| run | points | time | per point |
| --- | --- | --- | --- |
| tt tables, short grid, one process | 1048 | 5.6 s | 5.38 ms |
| the same points, one process each, a sample of 20 (seed 1) | 20 | 106.8 s | 5338 ms |

The ratio per point is 993, and the 20 sampled drain currents equal the table's to every printed digit. The figures come from `tclsh tool/bench_tables.tcl` (tt, short grid, seed 1) on commit 97841c1 of 2026-12-20, on a machine of 8 cores with other work running. The benchmark is not part of CI.

On commit 767e853 of 2026-12-20, `make tables` (`tclsh tool/drs.tcl tables --corner all --out build/tables`) wrote the full tables of the three corners in 25.1 s, one ngspice process and one `.lib` line for each corner. The nfet_01v8_lvt and pfet_01v8_lvt tables hold 9,555 rows (about 1 MB) each per corner and the nfet_03v3_nvt table 4,575 rows (about 0.5 MB). `--short` writes 400, 400 and 248 rows for tt in 5.6 s.
