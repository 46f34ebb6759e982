# Sizing tool benchmark

The tables of a corner come from one ngspice process, which loads sky130.lib.spice once and runs every point of that corner from one .control script. Loading the models takes most of a short run, so you gain about a factor of a thousand over a process per point.

| run | points | time | per point |
| --- | --- | --- | --- |
| tt tables, short grid, one process | 1048 | 5.6 s | 5.38 ms |
| the same points, one process each, a sample of 20 (seed 1) | 20 | 106.8 s | 5338 ms |

The ratio per point is 993, and the 20 sampled drain currents equal the table's to every printed digit. The figures come from `tclsh tool/bench_tables.tcl` (tt, short grid, seed 1) on commit 97841c1 of 2026-12-20, on a machine of 8 cores with other work running, when the short grid held W = 1 um only. The benchmark is not part of CI.

## Size and time of the full tables

On commit 96127dc, `taskset -c 2,3 make tables` wrote the full tables in 271 s, tt and ss side by side in 139 s and 145 s and then ff in 132 s, on a machine that was running other work. ngspice took 106 s to 119 s of each corner, and reading its data and writing the tables the rest. Each corner's nfet_01v8_lvt and pfet_01v8_lvt tables hold 148,176 rows of 18 columns (about 26 MB) and its nfet_03v3_nvt table 39,528 rows (about 7 MB), so the three corners take about 170 MB in build/tables. The same command on commit cd097b7, whose tables have 13 columns, took 270 s on the same machine, so gmb and the four capacitances cost no run time. They would cost much more if every saved vector stayed in one plot, because wrdata looks each name up in the whole plot. Each gate sweep therefore saves only its own device's vectors and drops its plot once written, and without that the 18 columns took 321 s and 338 s of ngspice for ss and tt (commit 3632cca).

| commit | columns | read of nfet_01v8_lvt_tt.csv | lookup at a VGS | lookup at a gm/ID |
| --- | --- | --- | --- | --- |
| cd097b7 | 13 | 3.4 s to 5.1 s | 7 ms to 19 ms | 50 ms to 126 ms |
| 94ba065 | 18 | 2.7 s to 4.7 s | 17 ms to 30 ms | 96 ms to 138 ms |

The reads and lookups were timed in turns, five times each, with `taskset -c 2` and `drs::tables::read` and `drs::tables::lookup` (W 1.2 um, L 2.2 um, VDS 0.45 V, VSB 0.1 V, at VGS 0.4625 V or gm/ID 15 1/V). `--short` writes 800, 800 and 248 rows for tt in 8 s.

## Agreement between grid points

The test tables-accuracy holds ten points between grid points to an .op of the same device, W, L and bias: the four points below, and six drawn over the whole range of the tables with the fixed seed 2026. ID, gm and gm/ID must agree within 2 %, gds within 5 %.

| device, corner | W, L (um) | VGS, VDS, VSB (V) | ID | gm | gds | gm/ID |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8_lvt, tt | 1, 7.191 | 0.1774, 0.6785, 0.2186 | +10.0 / +0.01 % | +9.8 / +0.01 % | +10.1 / -0.03 % | -0.0 / +0.01 % |
| pfet_01v8_lvt, ss | 1, 17.423 | 0.828, 0.2037, 0.1801 | -9.4 / +0.02 % | -4.4 / +0.01 % | +9.9 / +0.04 % | +1.1 / -0.02 % |
| nfet_03v3_nvt, tt | 1, 0.676 | 0.0273, 0.7209, 0.0354 | +6.0 / +0.13 % | +3.4 / +0.13 % | +6.1 / -0.04 % | +0.2 / +0.00 % |
| nfet_01v8_lvt, tt | 1, 16.295 | 0.5762, 0.1702, 0.1575 | -3.1 / +0.13 % | -10.2 / +0.24 % | +395 / +2.03 % | -5.4 / +0.11 % |
| pfet_01v8_lvt, ff | 0.42, 1.671 | 0.6307, 0.4093, 0.152 | +0.17 % | +0.07 % | -3.89 % | -0.10 % |
| nfet_01v8_lvt, ff | 2, 1.371 | 0.559, 0.0996, 0.1253 | -0.15 % | -0.32 % | -0.12 % | -0.16 % |
| nfet_01v8_lvt, ff | 1.5, 8.909 | 0.4513, 1.0006, 0.1606 | +0.02 % | -0.05 % | -0.13 % | -0.06 % |
| nfet_01v8_lvt, tt | 1, 3.341 | 0.3548, 1.0158, 0.3259 | -0.01 % | +0.00 % | +0.18 % | +0.01 % |
| pfet_01v8_lvt, tt | 0.42, 6.703 | 0.2049, 0.3972, 0.001 | -0.01 % | -0.00 % | -1.25 % | +0.00 % |
| nfet_03v3_nvt, ss | 1, 0.5545 | 0.4009, 0.7939, 0.044 | +0.00 % | -0.01 % | +0.04 % | -0.01 % |

Where a cell holds two figures, the first comes from the tool and full tables of commit 0152a4a (W = 1 um only, VDS at 0.1, 0.3, 0.6, 0.9 and 1.2 V, linear interpolation), read through the same .op deck. The second, and the only figure of the six drawn points, comes from the test on commit 4bf2f0e, run by `.ci/run` on two cores on 2026-12-20. The large gds error of the old tables came from linear interpolation between VDS = 0.1 V and 0.3 V, across the knee above VDSAT where the mirror's series stacks sit.

The width matters. At tt, L = 8 um, |VGS| = 0.5 V and |VDS| = 0.6 V, the W = 0.42 um table gives the .op's current to 0.1 %, while the W = 1 um table scaled to 0.42 um is 20 % high for the nfet_01v8_lvt and 8 % low for the pfet_01v8_lvt (test tables-width).
