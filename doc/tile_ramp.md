# Tile ramp testbench

The testbench `benches/tile_ramp.cir` runs the extracted 8x8 tile (bgmi_tile) through two rolling frames of the datasheet with every detector at 10 nA, and measures each of the 64 pixels over its second integration window. It is the tile's counterpart of `benches/slice_ramp.cir`, with the same detector model, column load and measurements, and it feeds the rows inl, linearity_9998, swing, ipix and fpn22.

## Stimulus

Each row's RSTB and SELB are the slice bench's waveforms delayed by the row's own slot, 6.7 us times the row number. Every row is held in reset from the start of the run until its first release, so the first window of row 7 starts 46.9 us after that of row 0. Each row is then read 50 us after its release, reset for 3.6 us and released again, all inside its own slot. The transient stops at 157.2 us, just after the second read of row 7.

| row | first release | first read | second release | second read |
| --- | --- | --- | --- | --- |
| 0 | 6.6 us | 56.6 us | 60.2 us | 110.2 us |
| 1 | 13.3 us | 63.3 us | 66.9 us | 116.9 us |
| r | 6.6 us + 6.7 us * r | 56.6 us + 6.7 us * r | 60.2 us + 6.7 us * r | 110.2 us + 6.7 us * r |
| 7 | 53.5 us | 103.5 us | 107.1 us | 157.1 us |

Each column carries a 0.5 uA sink (nfet_01v8, W/L = 20/10 um) and 2 pF. A row is selected in every slot of the run, so the sinks are never switched off. Each IBIAS_r port draws its own 10 nA from VDD.

## Figures

A pixel is numbered 8 * row + column, so pixel 56 is row 7, column 0. INL and swing are taken on INT, as in the slice bench. The full-scale output is read on COL through the follower, at each row's own read instant.

| figure | taken on | meaning |
| --- | --- | --- |
| inl_pct | INT | largest deviation of 21 samples, 2.5 us apart over the second window, from their least-squares line, in percent of the pixel's swing, worst pixel |
| inl_worst_pixel | | the pixel of inl_pct |
| swing_v | INT | INT at the second release less INT at the second read, least pixel |
| swing_least_pixel | | the pixel of swing_v |
| fpn22_pct | COL | FPN by equation (2.2) of the thesis over the 64 full-scale outputs, in percent of their mean |
| fs_mean_v, fs_min_v | COL | full-scale output P, COL 50 ns before the second release less COL at the second read |
| col_settle_mv | COL | change of COL over the last 0.1 us before the read, largest pixel |
| ipix_ua | VDD, VRST | charge drawn from 53.7 us to 107.3 us, a frame that reads every row once, over 53.6 us and over 64 pixels, row halves and IBIAS included |

Equation (2.2) is evaluated with i = j = 8 and Pbar_j the mean of column j.

    FPN = sqrt( sum over i, j of (P_ij - Pbar_j)^2 / (i * j - 1) )

## Running the testbench

Run one corner while you work on the tile.

    signoff sim signoff/bgmi.toml ramp --corner tt --samples 0

Leave out `--samples 0` to add the three mismatch samples of fpn22 at tt. Every run extracts the tile first (about one minute) and then runs one transient of 157.2 us. The bench's time limit is 20 minutes a run.

## Solver tolerances

The transient uses reltol = 1e-4, vntol = 1e-7 and abstol = 1e-14 with the KLU solver. The choice rests on one comparison at tt against the slice bench's tolerances (reltol = 1e-6, vntol = 1e-9), both on the extracted tile of this branch on 2026-12-21, on a machine of 8 cores with other work running. The two decks are the ones that `signoff sim signoff/bgmi.toml ramp --corner tt --samples 0 -j 1` wrote on commit a85f2fb (tight) and commit 9ef9983 (loose), each with `klu` added to its .option line and a line that prints every pixel's figures, run with `taskset -c 4 ngspice -b` (tight) and `taskset -c 5 ngspice -b` (loose).

| figure | tight | loose | largest difference over the 64 pixels |
| --- | --- | --- | --- |
| inl_pct | 0.147789 % (pixel 56) | 0.147799 % (pixel 56) | 0.000017 % of full scale |
| swing_v | 0.495244 V (pixel 0) | 0.495243 V (pixel 0) | 1 uV, 0.0002 % |
| full-scale output P | 0.407034 V mean | 0.407032 V mean | 2 uV, 0.0005 % |
| fpn22_pct | 0.0108235 % | 0.0108354 % | |
| col_settle_mv | 0.86681 mV | 0.86673 mV | 0.00008 mV |
| ipix_ua | 0.0838382 uA | 0.0838484 uA | |
| ngspice time | 694 s | 486 s | |

Every pixel's INL and swing agree to far better than 0.001 % of full scale, so the loose tolerances are used. With the default SPARSE solver the loose deck itself took 970 s (the signoff run of commit 9ef9983) and gave the same figures to every printed digit, while the tight deck had not finished after 20 minutes and was stopped. KLU is therefore set in the deck (commit fdfd124). The step is limited to 20 ns, as in the slice bench, so the run takes at least 7860 steps whatever the tolerances, which is why the tight run costs only 1.4 times the loose one.

## Results

The figures below come from `signoff sim signoff/bgmi.toml ramp --corner tt,ss,ff --samples 0 -j 1` and `signoff sim signoff/bgmi.toml ramp --corner tt -j 2` on commit fdfd124 of 2026-12-21, on the extracted tile, with `taskset -c 5` and `taskset -c 4,5`. The samples use sign-off's fixed seeds.

| row | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| inl | at most 0.1 % | 0.148 % (pixel 56) | 0.130 % (pixel 0) | 0.169 % (pixel 56) |
| linearity_9998, stretch | at most 0.02 % | 0.148 % | 0.130 % | 0.169 % |
| swing | at least 0.4 V | 0.4952 V (pixel 0) | 0.4953 V (pixel 8) | 0.4954 V (pixel 0) |
| ipix | at most 1 uA | 0.0838 uA | 0.0836 uA | 0.0837 uA |
| fpn22, no mismatch | | 0.011 % | 0.006 % | 0.010 % |
| full-scale output, least pixel | | 0.4068 V | 0.4038 V | 0.4105 V |
| col_settle_mv | | 0.867 mV | 0.885 mV | 0.855 mV |
| ngspice time | | 421 s | 484 s | 481 s |

| sample at tt | fpn22 (at most 2 %) | inl | swing | ipix | ngspice time |
| --- | --- | --- | --- | --- | --- |
| 1 | 1.107 % | 0.162 % (pixel 29) | 0.4803 V (pixel 47) | 0.0836 uA | 461 s |
| 2 | 1.452 % | 0.174 % (pixel 60) | 0.4751 V (pixel 8) | 0.0836 uA | 490 s |
| 3 | 1.299 % | 0.173 % (pixel 19) | 0.4810 V (pixel 34) | 0.0849 uA | 485 s |

The swing has 0.095 V of margin at the corners and 0.075 V in the worst sample, ipix has 0.915 uA, and fpn22 has 0.548 % in its worst sample. The nominal tt run of the second command gave the same figures as the first to every printed digit, in 462 s.

The tile's INL misses its limit at every corner, while the slice bench gives 0.044 %, 0.037 % and 0.058 % at tt, ss and ff. Every pixel of the tile lies between 0.143 % and 0.148 % at tt, so the excess does not come from one row or column. The likely cause is case 2 of the design review. While a pixel integrates, the other seven rows of its column are read and reset in turn, and COL steps by about the full-scale output (0.41 V) twice in each of their slots. Through the 2.1 fF to 2.8 fF between COL and INT of an unselected follower, and a CINT of about 1 pF (10 nA for 50 us over 0.495 V), each step moves INT by about 1 mV, which is 0.2 % of the swing. The 21 samples fall at different places in that 6.7 us pattern, so it shows up as nonlinearity. The estimate has not been checked on a waveform.

The six runs that sign-off needs (three corners and three samples) took 2822 s of ngspice, about 47 minutes of one core on this machine with other work running, plus about a minute of extraction for each command. That is nearly twice the 25 minutes set aside for the bench in CI. The 20 ns step limit alone sets 7860 of the roughly 9200 time points of a run, and the tolerance comparison above kept it as it is.

A run with the step limit raised from 20 ns to 100 ns took 4 min 5 s at tt on the extracted tile instead of about 8 minutes (`signoff sim signoff/bgmi.toml ramp --corner tt --samples 0` on a working copy of commit 7c05594 with only the `tran` line changed, 2026-12-21). INL moved from 0.1478 % to 0.1482 %, but the swing of the least pixel moved from 0.4952 V to 0.4968 V, by 1.5 mV, which is more than the loose tolerances alone cost. The bench keeps 20 ns. A larger step needs its own comparison against a tight run before it can take the place of 20 ns.

The slice ramp with COL pulled to the other rows' levels in their slots (benches/dev/col_steps.cir) reads 0.130 % at tt, against 0.044 % for the slice alone, which confirms the cause above on the slice (doc/datasheet.md).
