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

The transient uses reltol = 1e-4, vntol = 1e-7 and abstol = 1e-14 with the KLU solver, and steps of at most 100 ns. The choice rests on a comparison at tt against the slice bench's tolerances (reltol = 1e-6, vntol = 1e-9), made again on the present pixel. Both decks are the one that `signoff run signoff/bgmi.toml` wrote for the tt run on commit ec0c654 of 2026-12-21, with a line added that prints every pixel's figures, and the tight one with reltol and vntol changed. Each ran on one core of a machine of 8 cores with other work running, with sign-off's own ngspice start-up file (`SPICE_USERINIT_DIR` set to build/signoff/bgmi/spice, which selects the kit's HSPICE compatibility mode) and `taskset -c 6` (loose) and `taskset -c 7` (tight). The loose deck gave sign-off's own figures to every printed digit.

| figure | tight | loose | largest difference over the 64 pixels |
| --- | --- | --- | --- |
| inl_pct | 0.060542 % (pixel 2) | 0.060557 % (pixel 2) | 0.000036 % of full scale |
| swing_v | 0.500515 V (pixel 7) | 0.500516 V (pixel 7) | 0.7 uV, 0.0001 % |
| full-scale output P | 0.410647 V mean | 0.410646 V mean | 1.4 uV, 0.0003 % |
| fpn22_pct | 0.0144037 % | 0.0143702 % | |
| col_settle_mv | 0.89048 mV | 0.89051 mV | |
| ipix_ua | 0.0843779 uA | 0.0843838 uA | |
| ngspice time | 988 s | 525 s | |

Every pixel's INL and swing agree to far better than 0.001 % of full scale, so the loose tolerances are used. The first comparison, on the earlier pixel (commits a85f2fb and 9ef9983), gave the same picture: INL within 0.000017 % of full scale and the swing within 1 uV, in 694 s against 486 s. With the default SPARSE solver the loose deck itself took 970 s (the signoff run of commit 9ef9983), while the tight deck had not finished after 20 minutes and was stopped, so KLU is set in the deck (commit fdfd124).

The step limit was then compared the same way, with the loose tolerances and the limit raised from 20 ns to 40 ns, 50 ns and 100 ns (`taskset -c 2`, `-c 3` and `-c 4`), each against the tight run above.

| step limit | largest INL difference | largest swing difference | largest difference of P | col_settle_mv | ipix_ua | ngspice time |
| --- | --- | --- | --- | --- | --- | --- |
| 20 ns | 0.000036 % of full scale | 0.7 uV | 1.4 uV | 0.89051 mV | 0.0843838 uA | 525 s |
| 40 ns | 0.000032 % | 0.5 uV | 1.7 uV | 0.88919 mV | 0.0844406 uA | 406 s |
| 50 ns | 0.000038 % | 0.3 uV | 4.4 uV | 0.88865 mV | 0.0844781 uA | 365 s |
| 100 ns | 0.000060 % | 0.2 uV | 23 uV | 0.87868 mV | 0.0844790 uA | 271 s |

At 100 ns INL and swing stay within 0.0001 % of full scale of the tight run, the full-scale output P of every pixel within 0.006 %, ipix within 0.13 % and the settling residual within 1.3 %, and the run takes half the time. The bench uses 100 ns, so that the six tile ramps of sign-off fit the CI budget. On the earlier pixel a run at 100 ns moved the least pixel's swing by 1.5 mV (`signoff sim signoff/bgmi.toml ramp --corner tt --samples 0` on a copy of commit 7c05594), and the comparison must be made again whenever the pixel changes.

## Results

The figures below come from `signoff run signoff/bgmi.toml` on commit ec0c654 of 2026-12-21, on the extracted tile with its fill, with steps of at most 20 ns. The samples use sign-off's fixed seeds.

| row | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| inl | at most 0.1 % | 0.061 % (pixel 2) | 0.046 % (pixel 30) | 0.078 % (pixel 0) |
| linearity_9998, stretch | at most 0.02 % | 0.061 % | 0.046 % | 0.078 % |
| swing | at least 0.4 V | 0.5005 V (pixel 7) | 0.5007 V (pixel 7) | 0.5005 V (pixel 7) |
| ipix | at most 1 uA | 0.0844 uA | 0.0841 uA | 0.0843 uA |
| fpn22, no mismatch | | 0.014 % | 0.012 % | 0.014 % |
| full-scale output, least pixel | | 0.4104 V | 0.4071 V | 0.4144 V |
| col_settle_mv | | 0.891 mV | 0.910 mV | 0.878 mV |

| sample at tt | fpn22 (at most 2 %) | inl | swing | ipix |
| --- | --- | --- | --- | --- |
| 1 | 1.287 % | 0.065 % (pixel 9) | 0.4854 V (pixel 52) | 0.0843 uA |
| 2 | 1.641 % | 0.064 % (pixel 45) | 0.4854 V (pixel 63) | 0.0847 uA |
| 3 | 1.309 % | 0.065 % (pixel 26) | 0.4844 V (pixel 42) | 0.0846 uA |

The swing has 0.100 V of margin at the corners and 0.084 V in the worst sample, ipix has 0.916 uA, fpn22 has 0.36 % in its worst sample, and INL has 0.022 % of full scale at ff without mismatch (the tile runs with mismatch at tt alone). The stretch row linearity_9998 is not met, because the slice alone reads 0.046 % to 0.058 %.

The tile's INL was 0.148 %, 0.130 % and 0.169 % with the earlier pixel (commit fdfd124), whose unselected follower coupled every step of COL into INT while the other seven rows of its column were read and reset. The present pixel turns its follower off while unselected (doc/design_review.rst, the tile findings), and the tile now reads close to the slice (0.054 %, 0.046 % and 0.058 %). benches/dev/col_steps.cir, the slice ramp with COL pulled to the other rows' levels in their slots, reads 0.055 % at tt against 0.054 % for the slice alone (`signoff sim signoff/crossings.toml col_steps --corner tt --samples 0` on the pixel of ec0c654).

In the CI run of commit 4eacd66 on two cores, with the step limit still at 20 ns, the specification rows took 2,544 s, most of it in the three corners and three samples of this bench, and the whole CI 58 minutes. That run shared the machine with other simulations. With steps of up to 100 ns the CI run of commit 7bfd384 took 1,596 s for the specification rows and 42 min 37 s in all, and gave INL 0.0605 %, 0.0455 % and 0.0778 % at tt, ss and ff, and fpn22 1.287 %, 1.642 % and 1.310 % over the samples.
