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

## Sizing from the targets

`tclsh tool/drs.tcl size` reads design/bgmi.targets.tcl and the full tt tables, measures the threshold spread of single devices on the kit's mismatch models, sizes each device by its rule and writes design/bgmi.sizes.tcl. `make sizes-check` runs it with `--compare` in CI, so a hand edit of the sizes file fails.

The threshold spread comes from one ngspice run of the `tt_mm` section with `.option seed=4001`, 100 devices at 1 x 1 um and 100 at 2 x 4 um of each kind, from the threshold that each device reports. A_VT is the mean of sigma times the square root of W L over both sizes.

| kind | sigma at 1 x 1 um | sigma at 2 x 4 um | A_VT |
| --- | --- | --- | --- |
| nfet_01v8_lvt | 5.785 mV | 2.014 mV | 5.741 mV um |
| pfet_01v8_lvt | 11.362 mV | 4.029 mV | 11.379 mV um |

These are 5 % and 4 % above the kit's 5.456 mV um and 10.89 mV um that the design review's offset budget used, which is within what 100 samples resolve (about 7 % on a sigma).

| device | rule | target | result |
| --- | --- | --- | --- |
| MA1 | offset, L 12 um | 1.5 mV | 14.6 um2, W 1.22 um rounded up to 1.5 um |
| MA2, MDBP, MFX | offset, W 0.42 um, L 20 um a device | 3.2 mV | 12.6 um2, two devices in series |
| MA5 | offset, W 0.42 um, L 20 um a device | 1.6 mV | 12.9 um2, two devices in series |
| MFP | offset, W 0.84 um in two fingers, L 20 um a device | 1.1 mV | 27.2 um2, two devices in series |
| MREP | replica of MA1 | two fingers | 3 / 12 um |

Every other device is fixed in the targets, because its size is set by the layout (CINT's plate, the mirror's series count and width, CC) or by a bench outside the tool (MRS by its conductance when cold and its leakage when hot). Each rule rounds up to a coarse step, 0.5 um in W or a whole device of 20 um in a stack, so the sizes sit well inside their steps. A change of 14 % in A_VT squared, about the scatter of 100 samples, leaves every size where it is. The figures come from `tclsh tool/drs.tcl size --compare design/bgmi.sizes.tcl` on commit c952336 of 2026-12-21.

## Predicted against simulated

`tclsh tool/drs.tcl check --corner all` predicts each figure from the tables of the corner and the equations of tool/equations.tcl, runs its own two decks on the slice schematic (one with INT held at 0.7 V for the operating point, Rin, iflat, peaking, noise, the loop gain and the margins, one with INT free for the swing) and prints both. The run below was made on commit 496baf8 of 2026-12-21 and took 99 s of one core for the three corners.

| figure | tt predicted | tt simulated | tt error | ss error | ff error |
| --- | --- | --- | --- | --- | --- |
| mirror gain | 1 | 1.00009 | 0.0 % | 0.0 % | 0.0 % |
| Rin at 10 nA | 1.21 kohm | 2.25 kohm | -46 % | -38 % | -50 % |
| bias error at 10 nA, no mismatch | 0 mV | 0.93 mV | 0.93 mV | 1.08 mV | 3.00 mV |
| iflat at 10 nA | 0.0155 % | 0.0388 % | -60 % | -55 % | -67 % |
| swing at 10 nA | 0.550 V | 0.551 V | -0.1 % | -0.1 % | -0.2 % |
| peaking at 1 nA | 0.885 dB | 0.908 dB | -2.5 % | +19 % | -9.3 % |
| peaking at 10 nA | 0.273 dB | 0.286 dB | -4.4 % | +20 % | -6.5 % |
| phase margin at 1 nA | 67.0 deg | 64.1 deg | +4.6 % | -0.7 % | +4.6 % |
| phase margin at 10 nA | 86.3 deg | 80.6 deg | +7.1 % | +6.5 % | +6.5 % |
| loop crossover at 1 nA | 3.51 kHz | 3.21 kHz | +9.2 % | +36 % | +6.7 % |
| loop crossover at 10 nA | 3.80 kHz | 3.51 kHz | +8.3 % | +37 % | +6.0 % |
| noise on CINT at 1 nA, without reset | 144.4 uV | 150.0 uV | -3.7 % | -2.9 % | -0.7 % |
| mirror output side (MN2, MN4) | 98.3 uV | 99.8 uV | -1.5 % | -3.7 % | +2.8 % |
| mirror diode side (MN1, MN3) | 76.3 uV | 75.8 uV | +0.7 % | -0.2 % | +4.3 % |
| amplifier (MA1 to MA5) | 50.9 uV | 59.2 uV | -14 % | -4.0 % | -14 % |
| injection device MI | 38.3 uV | 34.4 uV | +11 % | +14 % | +15 % |
| row half | 36.2 uV | 45.8 uV | -21 % | -17 % | -19 % |
| reset noise kT/C | 66.5 uV | 66.6 uV | -0.1 % | -0.1 % | -0.1 % |
| AOUT at 10 nA | 0.526 V | 0.525 V | +0.2 % | -0.2 % | +0.7 % |
| DIN at 10 nA | 0.502 V | 0.503 V | -0.1 % | -0.3 % | +0.1 % |
| VZ at 10 nA | 0.437 V | 0.433 V | +1.1 % | +0.2 % | +0.3 % |

The rows that miss by more than 10 % do so for these reasons.

- **Rin and iflat.** Both depend on the output resistance of a series stack (MA2 and MA5 in the amplifier, MN2 in the mirror). The tool takes a stack of N devices as one device of the stack's L, looked up at L = 20 um and N times the current, with gds falling as 1/N squared. The margin report below shows that only the top device of each stack is saturated and the lower ones run below VDSAT, so the stack acts as a top device degenerated by the triode devices below it. A hand estimate of such a degenerated device in weak inversion gives about half the output resistance of the one-device model, which is the size of the miss. That estimate was not simulated on its own. The predicted amplifier gain (3,879 at tt) is about 1.9 times the loop gain that the simulated Rin implies, so Rin is predicted about half, and the mirror's output resistance is over-predicted in the same way, so iflat is predicted about 2.5 times too small. A better prediction needs the stack's inner node voltages, which lie below the tables' smallest VDS of 0.05 V.
- **Noise of the amplifier, MI and the row half, and the crossover at ss.** See Noise by term and Loop gain below.
- **Bias error.** The schematic holds no mismatch, so the simulated figure is the systematic offset, which comes from the different drain voltages of MA1 and its replica MREP. The tool does not predict it. It predicts the mismatch part instead: an offset sigma at IN of 4.00 mV at tt (4.23 mV at ss, 3.87 mV at ff) from the measured A_VT, each device weighed by its gm over MA1's, or 12.0 mV at three sigma against the 20 mV of ``bias_err``. Sign-off's 40 samples of the extracted slice gave a sigma of 3.04 mV at tt on commit ec0c654, and 3.88 mV over the second set of seeds (doc/datasheet.md).
- **Peaking at ss.** The loop is taken as two poles (AOUT and IN) with the zero at gm(MA1)/CC that the current through MI carries, and the mirror's gate pole at DIN. At ss and 85 C it predicts 0.92 dB against 0.77 dB, and 0.27 dB against 0.22 dB at 10 nA. The model leaves out the poles of the folded cascode's inner nodes. At ss most of the miss comes from the bias currents, which the tool takes from the targets at every corner, while the row half gives less current at 85 C (see Loop gain below). The loop alone, without the zero and the DIN pole, predicts 0 dB at every corner, so the zero is what sets the peaking.

### Noise by term

The check's held deck runs one .noise at 1 nA with every device's share, and the tool weighs each share with the window, sin^2(pi f T) / (pi f)^2 for T = 50 us from 1 Hz to 100 MHz, through the same code as the sign-off noise bench (tool/noise.tcl). The devices are summed into the terms of the table by their nets in the pixel's schematic, and the check stops when the terms miss the total by more than 1 %. The prediction takes each term as the charge that its noise puts on CINT over the window, divided by CINT.

- Every device's drain noise follows one continuous form of the long-channel charge-sheet model. With n = 1 + gmb/gm and the inversion level q = 1 / (n UT gm/ID) - 1 (0 in weak inversion), S = 4 k T gamma n gm with gamma = (1/2 + 2q/3) / (1 + q), which is 2 q I in weak inversion and (8/3) k T n gm in strong inversion. A series stack is taken as one device of the stack's length.
- The mirror's output side puts its noise on INT directly. The diode side's noise reaches INT through the pole gm / C(DIN) of the mirror's gate, 7.2 kHz at tt, which lies inside the window's main lobe.
- The amplifier's noise, referred to MA1's gate, is held on IN by the loop, so MI must carry the current that charges IN's capacitance (the detector's 0.5 pF, MA1's gate and MI's gate to source, 0.559 pF at tt) and the shunt. With A = gm1 / (gout + s CC) at AOUT and D = Y + gm(MI) (1 + A), MI's current is vn Y gm(MI) A / D. MI's own noise reaches INT as in Y / D, which the loop cancels below its bandwidth. Both pass the DIN pole.
- The row half's noise reaches MA1's gate through VZ (the replica MREP and the follower's source MFX), through VBP (MDBP and MFP, which move MA2 directly and MA1 through MFX and VZ in opposite directions) and through VBN (MDBN and MFN, which move MA5 and, through MFP, VBP). Each bias line is a diode with its gate load as a single pole. The reference branch, MSINK and the cascode biases are left out, about 7 uV in quadrature at tt.
- Reset noise is kT / CINT, equation (2.3).

The thesis's equations (3.1) to (3.5) refer MA1's and MI's gate noise to the input through the detector's shunt and give 5.4 uV at tt. They leave out the charging current of IN's capacitance, which sets the amplifier's and the row half's terms, so the tool no longer uses them for the prediction.

The mirror terms and kT/C agree within 5 %. The amplifier, MI and the row half miss by 11 % to 21 %, and the cause is the kit's thermal noise model, not the transfers. The kit's BSIM4 holistic noise model does not follow the long-channel form in weak inversion. On single devices at their operating points an nfet_01v8_lvt of 1.5 / 12 um at 0.6 nA gives 1.89 times 2 q I, one of 1 / 20 um at 1.3 nA 1.55 times, and a pfet_01v8_lvt of 2 / 1 um at 1.3 nA 0.59 times. The four-device stacks of the mirror come within 5 % of the form above, and the two-device stacks of the amplifier and row half differ by -20 % to +130 % in power. With the kit's measured densities in place of the form, the tool's transfers give 42.0 uV for MA1 against 41.3 uV simulated and 32.5 uV for MI against 34.4 uV. A test current at VBP reaches INT at 0.026 A/A at 10 Hz (0.025 predicted) and 0.338 A/A at 4 kHz (0.336 predicted). These single-device and injection runs were scratch ngspice runs on the schematic at tt, with decks that are not kept in the project.

Flicker noise is left out. Its largest share is in MI's term, 3.9 % of that term's power at tt, 3.5 % at ss and 5.2 % at ff, or at most 2.6 % of its rms value. Every other term holds 0.7 % or less.

On the extracted slice, with its CINT of 1.031 pF in place of the schematic's 0.936 pF, the prediction scales to 89.3, 69.3, 46.3, 34.7 and 32.9 uV for the mirror's output and diode sides, the amplifier, MI and the row half, against 90.4, 68.1, 52.8, 31.3 and 40.6 uV from the sign-off noise bench (doc/datasheet.md). The predicted floor with kT/C is 159 uV at tt, and DR 70.8 dB against the schematic's 0.55 V swing.

### Loop gain

The held deck carries a copy of the pixel with MI's gate on its own net, a 0 V source from AOUT to it and a 0 A current source at it, and measures the loop gain there by Middlebrook's double injection at 1 nA and 10 nA. The voltage injection alone gives the same figure at tt (64.2 deg, 3.206 kHz). The tool predicts the phase margin from the two poles of ``drs::equations::loop``, AOUT with CC and IN with its capacitance, and the crossover as the pole at IN times tan(90 deg - PM).

At 10 nA the prediction is 5 to 7 deg high at every corner. The two-pole model leaves out about 6 deg of lag, like a further pole near 35 kHz, which was not traced to a node. At ss the crossover is 36 % high because the row half gives MA1 and the folded cascode less current at 85 C than the targets hold (MA1 0.47 nA against 0.60 nA, the fold 0.85 nA against 1.13 nA, the cascodes 0.38 nA against 0.53 nA), while the tool takes the targets' currents at every corner. With the simulated currents the ss prediction gives 2.42 kHz and 2.55 kHz, and a peaking of 0.86 dB and 0.228 dB, within 11 % of the simulation. The same currents explain most of the ss peaking miss below.

### Plain GMI input against the BGMI

The check also prints what a plain gate-modulation input (GMI) would give on the same mirror, from equations (2.7) to (2.10) of "Readout Integrated Circuit for Infrared Detector Array": the detector sits between VDET and the gate of the mirror's diode stack, whose source is on VSS (Vsource = 0, a 1:1 mirror). K and VT are a square law fitted to the stack's current and gm at 10.3 nA from the tables, K = gm^2 / (4 I) and VT = VGS - 2 I / gm. The BGMI's detector bias is VDET - VCOM by (2.16), and its offset sigma is the predicted offset of the amplifier.

| figure, tt | plain GMI | BGMI |
| --- | --- | --- |
| detector bias at 10.3 nA | 0.598 V | 0.300 V |
| detector bias at 1.3 nA | 0.672 V | 0.300 V |
| input resistance at 10 nA | 5,600 kohm (1 / gm of the load) | 2.25 kohm (simulated) |
| detector bias sigma from threshold mismatch | 0.64 mV (the load stack's) | 4.0 mV (the amplifier's) |

The plain GMI's detector bias moves by 74 mV over the input range at tt (84 mV at ss) and depends on the load's threshold, so with a 1 Gohm shunt its injection efficiency is 99.4 % at 10 nA against 99.9998 % for the BGMI. Its bias sigma is small only because the load here is the mirror's 80 um2 stack. One sigma of that stack's threshold moves the GMI's current gain by -1.1 % at tt. These figures come from the same check run as the table above.

The predicted mirror FPN, gm/ID times the square root of 2 times A_VT over the square root of the mirror's gate area, is 1.57 % at tt, 1.40 % at ss and 1.84 % at ff. Sign-off's fpn row on the extracted slice reads 1.64 % at tt over its 40 samples (`signoff run signoff/bgmi.toml` on commit ec0c654 of 2026-12-21, doc/datasheet.md), and 1.44 % over the second set of seeds. That row holds the whole pixel and not the mirror alone.

### Margin report

The margins are VDS minus VDSAT at 10 nA with INT at 0.7 V, simulated. MRS, MSF, MSEL and MSPU are left out, because with the pixel unselected MRS, MSF and MSEL are off and MSPU is a closed switch in that deck. The lower devices of each series stack (MA2B, MA5B, MN1B to MN1D, MN2B to MN2D) run below VDSAT by design: the stack acts as one long device, and only its top device needs the margin.

| device | tt | ss | ff |
| --- | --- | --- | --- |
| MA1 | 0.565 V | 0.502 V | 0.628 V |
| MA3 | 0.471 V | 0.413 V | 0.553 V |
| MN4 | 0.444 V | 0.388 V | 0.500 V |
| MA4 | 0.350 V | 0.343 V | 0.327 V |
| MI | 0.254 V | 0.253 V | 0.247 V |
| MN3 | 0.247 V | 0.188 V | 0.318 V |
| MN1A, MN2A (top of the mirror stacks) | 0.100 V | 0.128 V | 0.074 V |
| MA5A (top of the sink stack) | 0.077 V | 0.101 V | 0.061 V |
| MA2A (top of the fold stack) | 0.063 V | 0.073 V | 0.064 V |

AOUT sits at 0.525 V, 0.560 V and 0.465 V, inside its window of 0.25 V to 0.90 V by at least 0.215 V. The tool predicts MI's margin as VCOM less DIN less MI's VDSAT, 0.256 V at tt against 0.254 V simulated. The margins at the crossings (ss at -40 C, ff at 85 C, 1.14 V) are not in this report.
