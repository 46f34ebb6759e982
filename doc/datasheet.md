# BGMI pixel datasheet

The pixel integrates its detector current on CINT for exactly 50 us and is read through its native source follower onto the column line. The rows of a tile run a rolling frame, so that every pixel integrates for the same time and no row waits for the others to be read.

## Rolling frame

Each column is shared by the 8 rows of the tile, and the rows take turns on it in slots of 6.7 us, so the frame lasts 53.6 us. During its slot a row is selected (SELB low, so that the row half drives SEL high) and the column's 0.5 uA sink is on. The row's signal level is read, the row is reset, its reset level is read and the row is released, all inside its own slot and in this order.

| event, counted from the start of the row's slot | time |
| --- | --- |
| SELB falls, the column sink turns on | 0 |
| read of the signal level on COL, 50 us after the row's last release | 3.0 us |
| RSTB falls, right after the read | 3.0 us |
| read of the reset level on COL, just before RSTB rises | 6.55 us |
| RSTB rises, the integration window starts | 6.6 us |
| SELB rises, the column sink turns off | 6.7 us |
| next read of the row | 56.6 us |

| quantity | value | why |
| --- | --- | --- |
| integration window | 50.0 us, from the rise of RSTB to the read | sets the full-scale swing with CINT and 10 nA |
| reset | 3.6 us | at most 5 us, so that the read and the reset fit in the slot |
| settling before the read | 3.0 us | COL may have to fall by 0.45 V, and the 0.5 uA sink slews a 2 pF column at 0.25 V/us |
| slot | 6.7 us | (50 us + 3.6 us) / 8 |

RSTB is released only while its row is selected and COL has settled at the pixel's own reset level. With the earlier pixel a reset that ended while another row drove COL took that row's level through the follower's gate (case 2 in the design review table). The present pixel turns its follower off while the row is unselected, and the sequence is kept.

Do not reset every row at once and read them in turn. The later rows then integrate longer, and at the low MIM corner their INT runs under the mirror's floor (case 1 of the design review table).

The pixel does not follow a change of the detector current within one window, because the mirror's gates and the input node charge with the signal current itself. The window in which the current changes reads far from the new level, most of all after an overload, and the next windows still read off it.

Frames read in the first milliseconds after power-on are wrong, because the row's bias lines charge from nanoampere currents and AOUT must slew on CC before the loop holds IN at VCOM.

## Slice figures

These figures come from `signoff run signoff/bgmi.toml` on commit ec0c654 of 2026-12-21, on sign-off's extracted slice (one row half and one pixel). The corner rows run at tt (27 C, 1.2 V), ss (85 C, 1.14 V) and ff (-40 C, 1.26 V), and the mismatch rows over sign-off's seeds 1 to 40 at tt.

| row | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| iflat, change of the integration current from INT = 0.95 V to 0.45 V | at most 0.1 % | 0.039 % | 0.032 % | 0.057 % |
| col_inl, linearity of COL over the window | at most 0.1 % | 0.033 % | 0.038 % | 0.046 % |
| reset_mv, INT at the window's start against a long reset | at most 1 mV | 0.0053 mV | 0.0057 mV | 0.0051 mV |

| row | limit | over 40 samples |
| --- | --- | --- |
| fpn, sigma over mean of the full-scale output on COL | at most 2 % | 1.64 % |
| inl_mc | at most 0.1 % | worst 0.056 % |
| swing_mc | at least 0.4 V | least 0.479 V, mean 0.499 V |
| rin_mc | at most 10 kohm | worst 3.19 kohm |
| ipix_mc | at most 1 uA | worst 0.166 uA |
| bias_err_mc | at most 20 mV | worst 8.08 mV, offset sigma 3.04 mV, mean -0.94 mV |

fpn and fpn22 are taken on the reset level less the signal level read 50 us later. The signal level alone carries each follower's offset, and its spread misses the 2 % limit.

A second set of seeds (`signoff run signoff/bgmi.toml --only spec --seed 1001` on commit 4eacd66 of 2026-12-21, whose circuits and layouts are those of ec0c654) gives fpn 1.44 %, inl_mc 0.056 %, swing_mc 0.485 V, rin_mc 4.65 kohm, ipix_mc 0.163 uA and bias_err_mc 11.11 mV, with an offset sigma of 3.88 mV and a mean of -2.51 mV. On commit 684536c, with the earlier select switch and the first seeds, fpn was 1.37 % and bias_err_mc 15.97 mV. The devices that set both are unchanged, and adding devices to the pixel gives every instance a new mismatch draw, so these sets of 40 samples show the spread of the estimate itself.

The same benches print the tile's figures on the slice too. At tt, ss and ff INL is 0.054 %, 0.046 % and 0.058 %, the swing 0.500 V at each corner, Rin 2.25, 2.87 and 1.88 kohm, and the bias error 0.93, 1.53 and 0.50 mV.

## Tile figures

The tile rows come from the tile benches on sign-off's extracted 8x8 tile with its fill: benches/tile_dc.cir, benches/tile_ramp.cir with the three mismatch samples of fpn22 at tt, and benches/tile_column.cir, all from `signoff run signoff/bgmi.toml` on commit ec0c654 of 2026-12-21. A pixel is numbered 8 times its row plus its column.

| row | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| rin, worst pixel | at most 10 kohm | 2.241 kohm (row 4, column 4) | 2.862 kohm (row 3, column 5) | 1.879 kohm (row 5, column 4) |
| bias_err, worst pixel | at most 20 mV | 0.220 mV (row 1, column 2) | 0.585 mV (row 6, column 0) | 0.048 mV (row 1, column 7) |
| inl, worst pixel | at most 0.1 % | 0.061 % (pixel 2) | 0.046 % (pixel 30) | 0.078 % (pixel 0) |
| swing, least pixel | at least 0.4 V | 0.5005 V (pixel 7) | 0.5007 V (pixel 7) | 0.5005 V (pixel 7) |
| ipix | at most 1 uA | 0.084 uA | 0.084 uA | 0.084 uA |
| col_xtalk, worst column | at most 0.5 mV | 0.0010 mV (column 5) | 0.0011 mV (column 5) | 0.0009 mV (column 3) |
| col_xtalk_seq, worst column | at most 0.5 mV | 0.0013 mV (column 0) | 0.0010 mV (column 5) | 0.0028 mV (column 0) |

| sample at tt | fpn22 (at most 2 %) | inl | swing | ipix |
| --- | --- | --- | --- | --- |
| 1 | 1.287 % | 0.065 % (pixel 9) | 0.4854 V (pixel 52) | 0.0843 uA |
| 2 | 1.641 % | 0.064 % (pixel 45) | 0.4854 V (pixel 63) | 0.0847 uA |
| 3 | 1.309 % | 0.065 % (pixel 26) | 0.4844 V (pixel 42) | 0.0846 uA |

The CI run of commit 7bfd384, whose tile ramp takes steps of up to 100 ns (doc/tile_ramp.md), gave INL 0.0605 %, 0.0455 % and 0.0778 % at tt, ss and ff, fpn22 1.287 %, 1.642 % and 1.310 % over the samples, and every other tile row within one unit of the last digit printed above.

The same command with `--seed 1001` gives fpn22 1.412 %, 1.543 % and 1.404 %, INL 0.069 % at most and a swing of 0.480 V at least over its three samples.

fpn22 is the pixel FPN by equation (2.2) of "Readout Integrated Circuit for Infrared Detector Array" over the 64 pixels. The stretch row linearity_9998 reads the same figure as inl against 0.02 % and is not met, because the slice alone reads 0.046 % to 0.058 %.

The margins are 0.022 % of full scale on inl at ff without mismatch (the tile runs with mismatch at tt alone), 0.084 V on the swing in the worst sample, 0.36 % on fpn22 in the worst sample, 7.1 kohm on Rin and 19.4 mV on the bias error. The column rows read a few microvolts against 0.5 mV.

Each unselected pixel holds its follower's source at VDD, so the steps of COL, as the other rows of the column are read and reset, no longer reach INT. With the earlier pixel, whose follower stayed joined to COL, the tile's INL was 0.130 % to 0.169 %, three times the slice's. On the present pixel, benches/dev/col_steps.cir, the slice ramp with COL pulled to 0.45 V and 0.86 V in turn in each of the other rows' slots, reads 0.055 % at tt against 0.054 % for the slice alone (`signoff sim signoff/crossings.toml col_steps --corner tt --samples 0` and `signoff sim signoff/bgmi.toml slice_ramp --corner tt,ss,ff --samples 0` on the pixel of commit ec0c654, 2026-12-21).

The tile is filled by layout/bgmi_fill.tcl and layout/bgmi_fill.py before sign-off, and it passes the kit's density deck (doc/tile_fill.md). Magic's extraction treats the fill as a screen, which lowers the extracted capacitance of DIN by about 13 % and of INT by about 3 %, while real floating fill adds capacitance to DIN. The rows above are taken on Magic's netlist of the filled tile.

## Noise and dynamic range

The dynamic range is the full-scale swing at 10 nA over the noise floor at 1 nA, the bottom of the input range ("Readout Integrated Circuit for Infrared Detector Array", section 2.1.2, item 5). benches/slice_noise.cir runs on sign-off's extracted slice. It holds INT at 0.7 V through a 0 V source, senses that source's current for .noise from 1 Hz to 100 MHz, and measures CINT as the whole capacitance of INT at 100 kHz. tool/noise_post.tcl weighs the current density with the window, sin^2(pi f T) / (pi f)^2 for T = 50 us, divides the integrated charge by CINT and adds kT/CINT at the corner's temperature (equation (2.3)). The swing in DR is the slice ramp's at 10 nA: the same bench releases INT and measures window 2 of the rolling frame exactly as benches/slice_ramp.cir does, and gives the same 0.4996 V at tt. The detector's source and its 1 Gohm shunt are noiseless in this floor, so that it is the readout's own.

The figures below come from `signoff run signoff/bgmi.toml` (through `make signoff`) on commit c6276ab of 2026-12-21, with the 40 mismatch samples at tt.

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| CINT with wiring and junctions | 1.031 pF | 1.031 pF | 1.031 pF |
| swing at 10 nA | 0.4996 V | 0.4995 V | 0.4997 V |
| readout noise on CINT at 1 nA, over the window | 135.0 uV | 133.5 uV | 127.5 uV |
| kT/CINT | 63.4 uV | 69.2 uV | 55.9 uV |
| noise floor at 1 nA | 149.2 uV | 150.4 uV | 139.2 uV |
| dr, at least 60 dB | 70.50 dB | 70.43 dB | 71.10 dB |
| noise at 10 nA with kT/C | 338.0 uV | 349.6 uV | 313.7 uV |
| snr_fs (stretch), at least 60 dB | 63.39 dB | 63.10 dB | 64.04 dB |

Over the 40 samples (dr_mc) DR has a mean of 70.51 dB, a sigma of 0.078 dB and a least value of 70.31 dB (sample 1), so its margin is 10.3 dB. The floor ranges from 144.1 uV to 154.9 uV.

### Budget by term

The bench sums every device's share of the .noise spectra into the groups below, each weighed with the window. The figures are at tt and 1 nA, in uV on CINT.

| term | devices | uV |
| --- | --- | --- |
| mirror, output side | MN2A to MN2D, MN4 | 90.4 |
| mirror, diode side | MN1A to MN1D, MN3 | 68.1 |
| amplifier | MA1 to MA5 | 52.8 |
| row half | every device of the row half | 40.6 |
| injection device | MI | 31.3 |
| reset switch, follower and column sink | MRS, MSF, MSEL, MSPU and the bench's sink | 0.1 |
| readout, all devices | | 135.0 |
| reset noise | kT/CINT | 63.4 |
| floor | | 149.2 |

The mirror dominates. You can check its output side by hand. Each side carries the integration current of 1.301 nA at 1 nA (the detector's 1 nA plus 0.3 nA through its shunt), and a side in weak inversion has a density of 2 q I, which the window turns into q I T, so one side gives at most sqrt(q I T) / CINT = 99.0 uV. The output side reads 90.4 uV, because its stacks run in moderate inversion, below the 2 q I of weak inversion. The diode side reads 68.1 uV, because its noise reaches INT through the pole at DIN near 7 kHz, inside the window's main lobe. Both sides together, sqrt(2 q I T) / CINT, would give 140.0 uV against 113.2 uV simulated. The amplifier's and the row half's noise reach INT as the current that MI must supply to charge IN's capacitance while the loop forces their noise onto IN.

### Floor with the detector

The detector adds its own shot noise, 2 q I at 1 nA, and the thermal noise of its 1 Gohm shunt, 4 k T / R. The bench carries both to INT through the simulated transfer from the detector to INT at 1 nA, which falls above about 7 kHz, so they come out below the flat-transfer values of sqrt(q I T) / CINT = 86.8 uV and sqrt(2 k T T / R) / CINT = 19.7 uV at tt.

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| detector shot noise at 1 nA | 72.0 uV | 64.6 uV | 77.6 uV |
| shunt's thermal noise | 16.4 uV | 16.0 uV | 15.6 uV |
| floor with the detector | 166.4 uV | 164.5 uV | 160.1 uV |
| DR with the detector | 69.55 dB | 69.65 dB | 69.88 dB |

## Loop and transfer

benches/slice_loop.cir drives the extracted slice's input with a unit ac current on top of the detector's 1 nA or 10 nA, holds INT at 0.7 V and takes the current into INT. Peaking is the largest magnitude of that transfer over its value at 1 Hz. The bench stops with an error when the transfer at 1 Hz is more than 1 % away from the mirror's gain of 1, because a pixel with a broken operating point would read near 0 dB. The figures come from the same run as above.

| figure | tt, 1 nA | tt, 10 nA | ss, 1 nA | ss, 10 nA | ff, 1 nA | ff, 10 nA |
| --- | --- | --- | --- | --- | --- | --- |
| peaking, at most 1.25 dB | 0.910 dB | 0.285 dB | 0.707 dB | 0.195 dB | 0.957 dB | 0.363 dB |
| -3 dB bandwidth | 6.9 kHz | 29.7 kHz | 5.3 kHz | 26.3 kHz | 8.7 kHz | 33.7 kHz |

The least margin on peaking is 0.29 dB, at ff and 1 nA.

These figures, and the phase margins below, hold for the detector model of 0.5 pF and 1 Gohm. A larger detector capacitance lowers the phase margin and raises the peaking.

The phase margin comes from the loop gain broken at MI's gate, which `tclsh tool/drs.tcl check --corner all` measures on the slice schematic (commit 496baf8 of 2026-12-21), since a flat extracted netlist cannot be broken without editing it. It is 64.1 deg, 67.8 deg and 63.4 deg at 1 nA, and 80.6 deg, 81.2 deg and 80.6 deg at 10 nA, at tt, ss and ff, with the crossover between 2.2 kHz and 4.4 kHz (doc/sizing_tool.md).

benches/slice_transfer.cir runs the first two frames of the slice ramp at 1, 2.5, 5, 7.5 and 10 nA and takes the largest distance of the swing from its least-squares line, in percent of the swing at 10 nA (transfer_inl, stretch, at most 0.1 %). It reads 0.0062 %, 0.0066 % and 0.0052 % at tt, ss and ff. The slope is 48.50 mV/nA at tt, which is T / CINT = 50 us / 1.031 pF = 48.49 mV/nA.

## Crossings

The crossings run the slice benches outside CI, with `signoff sim signoff/crossings.toml slice_ramp --corner NAME --samples 0` (and `slice_dc` for the temperature crossings), on the extracted slice of commit 4eacd66 of 2026-12-21, whose circuits and layouts are those of ec0c654. The MIM corners set the kit's resistors and capacitors both high or both low.

| corner | INL | swing | col_inl | reset_mv |
| --- | --- | --- | --- | --- |
| ss, -40 C, 1.14 V | 0.053 % | 0.499 V | 0.055 % | 0.039 mV |
| ff, 85 C, 1.14 V | 0.049 % | 0.500 V | 0.075 % | 0.0047 mV |
| tt, MIM high | 0.052 % | 0.449 V | 0.019 % | 0.0056 mV |
| tt, MIM low | 0.054 % | 0.559 V | 0.055 % | 0.0051 mV |
| ss, MIM high | 0.046 % | 0.449 V | 0.046 % | 0.0076 mV |
| ss, MIM low | 0.036 % | 0.559 V | 0.053 % | 0.0049 mV |
| ff, MIM high | 0.056 % | 0.449 V | 0.032 % | 0.0053 mV |
| ff, MIM low | 0.060 % | 0.559 V | 0.066 % | 0.0049 mV |

At ss, -40 C and 1.14 V the slice dc bench gives Rin 1.92 kohm, a bias error of 0.13 mV and iflat 0.047 %. At ff, 85 C and 1.14 V it gives 5.26 kohm, 2.23 mV and 0.054 %. The swing has its least margin at the MIM high corner, 0.449 V against 0.4 V, and INT ends lowest at the MIM low corner, near 0.39 V. col_inl has its least margin at ff, 85 C and 1.14 V, 0.075 % against 0.1 %, where the select switch's resistance and leakage are highest.

The noise, loop and transfer benches run at the same crossings with `signoff sim signoff/crossings.toml noise --corner NAME --samples 0` (and `loop`, `transfer`) on the extracted slice of commit 0d89362 of 2026-12-21.

| corner | peaking, 1 nA | peaking, 10 nA | dr | snr_fs | floor at 1 nA | DR with the detector | transfer_inl |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss, -40 C, 1.14 V | 0.702 dB | 0.205 dB | 71.47 dB | 64.17 dB | 133.4 uV | 70.34 dB | 0.0049 % |
| ff, 85 C, 1.14 V | 0.978 dB | 0.382 dB | 70.02 dB | 62.90 dB | 157.7 uV | 69.15 dB | 0.0044 % |
| tt, MIM high | 0.861 dB | 0.258 dB | 70.56 dB | 63.43 dB | 133.0 uV | 69.63 dB | 0.0055 % |
| tt, MIM low | 0.958 dB | 0.316 dB | 70.39 dB | 63.35 dB | 169.1 uV | 69.43 dB | 0.0080 % |
| ss, MIM high | 0.653 dB | 0.174 dB | 70.45 dB | 63.13 dB | 134.8 uV | 69.69 dB | 0.0048 % |
| ss, MIM low | 0.764 dB | 0.220 dB | 70.36 dB | 63.06 dB | 169.6 uV | 69.57 dB | 0.0142 % |
| ff, MIM high | 0.924 dB | 0.332 dB | 71.18 dB | 64.07 dB | 124.0 uV | 69.97 dB | 0.0047 % |
| ff, MIM low | 0.985 dB | 0.398 dB | 70.99 dB | 64.00 dB | 157.9 uV | 69.77 dB | 0.0061 % |

Peaking has its least margin at ff with the MIM capacitors low, 0.985 dB against 1.25 dB, where CC is smallest. DR has its least margin at ff, 85 C and 1.14 V, 70.02 dB against 60 dB. At the MIM low corner the floor rises with the smaller CINT, and so does the swing, so DR hardly moves.
