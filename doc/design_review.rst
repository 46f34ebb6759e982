Design review table
===================

This table follows every finding of the design reviews (R1 to R22) to the fix in the design and to the test or run that covers it. A covering run that does not exist yet names the part that will bring it, and its row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At 1 nA the IN pole lies below the amplifier's unity gain, with about 10 degrees of margin.
     - serious
     - MA1 near 0.5 nA with CC = 0.5 pF at its smallest, so that gm(MA1)/CC stays under 0.8 gm(MI)/C(IN).
     - Own row ``peaking`` on ``benches/slice_loop.cir`` at 1 nA and 10 nA at every corner: at most 0.957 dB at ff and 1 nA after extraction (``signoff run signoff/bgmi.toml`` on commit c6276ab), against 1.25 dB, and at most 0.985 dB at the crossings (``doc/datasheet.md``).
   * - R2
     - CC drawn as an nfet gate gives 20 % to 90 % of its value as AOUT moves.
     - serious
     - CC is a cap_mim_m3_2 stacked over CINT, 19 x 19 um since the repairs after the first extraction. The cap_var_lvt was rejected, see below.
     - Own row ``peaking`` at every corner and at both currents on the extracted slice (commit c6276ab), and at the MIM high and low crossings, where CC's value moves with CINT's.
   * - R3
     - The native follower at L = 0.5 um is in triode for the top 13 % of the ramp at ss.
     - serious
     - MSF at L = 0.9 um and VRST = 0.95 V.
     - Own row ``col_inl`` at every corner on the slice ramp, at most 0.046 % after extraction (commit ec0c654).
   * - R4
     - A native row-select switch leaks 40 nA to 80 nA into the column at 85 C.
     - serious
     - MSEL was first a pfet_01v8 between VDD and MSF's drain. Since the tile benches it is a native switch again (nfet_03v3_nvt, 8 / 0.9 um, on SEL) between MSF's source and COL, and MSPU holds MSF's source at VDD while the row is unselected, see the tile findings below. The switch's leakage depends on COL alone: one unselected pixel passes 0.19 nA at COL = 0.35 V and 1.1 nA at 0.3 V at ss, 85 C and 1.14 V, and 34 nA at 0.2 V, below the rated range (``benches/dev/msel_leak.cir``).
     - Own row ``col_xtalk`` on the tile's column bench: 0.0010 mV, 0.0011 mV and 0.0009 mV at tt, ss and ff after extraction (commit ec0c654), against 0.5 mV.
   * - R5
     - At the low MIM corner a 60 us window takes INT under the mirror's floor.
     - serious
     - 50 us window from VRST = 0.95 V.
     - The MIM crossings of the slice ramp, outside CI, in ``signoff/crossings.toml``. Their figures are in ``doc/datasheet.md``.
   * - R6
     - With CINT's top plate on INT the pad couples the reset step into IN, and a bench that starts in reset cannot see it.
     - serious
     - CINT's metal4 top plate is on VSS, the switched row lines run outside the plates' footprint, and the ramp bench measures the second frame.
     - Row ``inl`` on the second frame of the tile ramp: 0.061 %, 0.046 % and 0.078 % at tt, ss and ff after extraction (commit ec0c654), against 0.1 %. The layout part is in ``layout/bgmi_pixel.tcl``, and sign-off's LVS holds CINT's plates to the schematic's order.
   * - R7
     - AOUT moves by about 0.6 V over the kit's spread and falls under the sink's window at ss and -40 C.
     - serious
     - MI in its own n-well on IN, AOUT budgeted against the output window, and a margin report from the tool.
     - Rows ``rin`` and ``bias_err`` at every corner on the tile's dc bench (Rin at most 2.863 kohm, bias error at most 0.585 mV after extraction), and the margin report of ``tclsh tool/drs.tcl check``, which prints AOUT and the saturation margin of every transistor of the pixel at tt, ss and ff on the slice schematic (``doc/sizing_tool.md``). The crossings are not in that report.
   * - R8
     - Cutting MA1's length would not fail ``spec:rin``.
     - serious
     - The planted fault is aimed at ``bias_err``, after one clean and one planted run.
     - The fault ``ma1_cut``, caught by ``bias_err`` on the tile's dc bench: 0.220 mV, 0.585 mV and 0.048 mV clean against 66.3 mV, 67.2 mV and 66.9 mV planted at tt, ss and ff.
   * - R9
     - Shortening MN4 would not fail ``spec:inl``.
     - serious
     - Own row ``iflat`` on the integration current between INT = 0.95 V and 0.45 V, and the fault is aimed at it.
     - The fault ``mn4_shortened``. The clean slice gives ``iflat`` of 0.039 %, 0.032 % and 0.057 % at tt, ss and ff after extraction, the planted one 0.243 %, 0.153 % and 0.511 %.
   * - R10
     - Dynamic range with the noise taken at full scale had 0 dB to 2 dB of margin.
     - minor
     - DR takes the noise floor at 1 nA; the full-scale SNR is a stretch row.
     - Rows ``dr`` and ``dr_mc`` on ``benches/slice_noise.cir``: 70.50 dB, 70.43 dB and 71.10 dB at tt, ss and ff, and at least 70.31 dB over the 40 samples, after extraction (commit c6276ab); ``snr_fs`` reads 63.10 dB at worst. Unit tests ``equations-window-white``, ``equations-window-half`` and ``noise-white`` hold the window integral to S T / 2.
   * - R11
     - Rin and the stretch row are below ngspice's default tolerances.
     - minor
     - reltol 1e-6 and vntol 1e-9 in the dc and ramp benches.
     - The Rin cross-check below (``benches/rin_check.cir``, run with ``signoff sim signoff/crossings.toml``, outside CI). The tile's dc bench keeps the same tolerances.
   * - R12
     - .noise takes only a node voltage as its output.
     - minor
     - The noise bench senses the current of the source that holds INT with a current-controlled voltage source.
     - ``benches/slice_noise.cir`` holds INT through the 0 V source VSENSE and turns its current into a voltage with HSENSE, and ``tool/noise_post.tcl`` weighs that output (rows ``dr`` and ``dr_mc``, commit c6276ab). Its tests ``noise-*`` include a truncated, garbled and empty spectra file and a missing column.
   * - R13
     - The slice's supply row carried the column sink.
     - minor
     - The bench's column sink is on only while a pixel is selected.
     - Row ``ipix_mc`` on the slice ramp, whose column sink is switched with EN, at most 0.166 uA over 40 samples after extraction. The tile's ramp bench keeps a sink on each column, always on because some row is selected in every slot, and gives ``ipix`` of 0.084 uA.
   * - R14
     - The tile is about 1,400 transistors, and one extracted transient takes 85 s to 140 s.
     - minor
     - The CI budget was recomputed and tile benches are kept to the rows that need the whole tile.
     - The CI time on two cores, measured at each issue that adds a bench. With the four cells drawn and no bench yet, ``.ci/run`` took 119 s on two cores (commit 333defa). With the slice and tile benches, the fill and the four faults it took 48 min 39 s (commit 3ab7f79).

Findings made while drawing the pixel
-------------------------------------

**CC as a varactor.** A cap_var_lvt with its gate on AOUT and its well on VSS is in accumulation only well above 0.3 V. At ss it gives 28 % of its value at 1.0 V when biased at 0.25 V, and 60 % at 0.4 V, while AOUT reaches 0.27 V. With the gate on VDD the voltage across it falls to 0.31 V at ss. Neither way keeps CC independent of AOUT, so CC is a cap_mim_m3_2 stacked over CINT, with its top plate on metal5 beside the pad. The figures come from ``benches/dev/varactor_cv.cir`` (ss, run on the commit of 2026-12-20 that added it).

**CINT's shape.** Magic's rules keep the MIM plate 1.34 um from unrelated metal3, and the ten metal3 row lines need 6.3 um at the bottom of the cell. A 22 x 22 um plate no longer fits, so CINT was drawn 23 x 21 um, which gives 0.98 pF as before. Since the shield of R16 it is 23 x 20 um.

**Reset switch leakage.** With MRS a pfet_01v8_lvt of 0.42 / 0.5 um, its off current at ff, 1.14 V and 85 C reaches 78 pA at INT = 0.45 V. That is 0.8 % of 10 nA and moves along the ramp, so ``iflat`` would fail at the ff 85 C crossing, which the locked corners do not cover. MRS is a pfet_01v8 of the same size, which leaks 0.011 pA there. The figures come from ``benches/dev/mrs_leak.cir`` (ff at 1.14 V, 85 C and 27 C, run on the commit of 2026-12-20 that added it).

**Peaking is measured at the mirror output.** At 1 nA and tt the current through MI peaks 1.46 dB, while the mirror output peaks 0.60 dB, because the pole at the mirror's gate node filters it (``benches/dev/loop_1n.cir``, with the bench-only row-half stand-in, run on the commit of 2026-12-20 that added it). The own row ``peaking`` is defined on the mirror output, which is the current integrated on CINT. Note that the plan's rule, gm(MA1)/CC under 0.8 gm(MI)/C(IN), does not by itself keep the MI current under 1.25 dB, because the transfer to MI's current has a zero at gm(MA1)/CC.

Second review
-------------

These cases were found by reading the plan and the specification. Each was run on the shortest bench that shows it, in ``benches/dev/`` with the bench-only row-half stand-in, at tt and on the commit of 2026-12-20 that added the benches.

**Case 1, snapshot readout.** When all rows are reset together and read in turn, the last row is read about 14 us after the first. One selected pixel at 10 nA falls from 0.95 V to 0.421 V at 50 us and to 0.274 V at 64 us, 28 % more signal. At the low MIM corner (``ll``) INT falls through 0.25 V at 58.5 us and ends at 0.186 V at 64 us, under the mirror's floor (``snapshot.cir``, ``snapshot_mimlow.cir``). The case holds. The block is specified for a rolling frame: each row is read exactly 50 us after its own RSTB rises and is reset after it is read. The tile benches and the datasheet must use this timing and check COL at each row's read instant. The tile's ramp bench runs this rolling frame for two frames and reads COL at each row's read instant, and the column bench runs the same slots.

**Case 2, column crosstalk through an unselected follower.** MSF's gate couples COL to INT by 2.1 fF to 2.8 fF while the pixel is unselected. A 1 nA pixel whose reset ends while a bright neighbour holds COL near 0.3 V reads 1.27 mV higher, 2 us after its own select edge, than the same pixel after a dark neighbour (``xtalk_bright.cir`` against ``xtalk_dark.cir``). That is more than twice the 0.5 mV limit of ``col_xtalk``. The case holds. The own row ``col_xtalk_seq`` holds the tile's column bench to 0.5 mV for a 1 nA pixel read after a 10 nA and after a dark neighbour. The fix belongs to the readout sequence: RSTB is released only while that row is selected and COL has settled, so that the level COL moves from is the pixel's own. With the pixel of that time the tile's column bench read 0.0026 mV, 0.0044 mV and 0.0014 mV at tt, ss and ff, and the same deck with the release moved into the neighbour's slot read 0.960 mV. Since the tile benches the pixel itself keeps COL away from INT while it is unselected (see the tile findings below): the two development decks now give the same INT1 to within 0.1 uV on the schematic, and the column bench reads 0.0013 mV, 0.0010 mV and 0.0028 mV after extraction (commit ec0c654). The readout sequence is kept.

**Case 3, MIM corners on a bench that CINT cannot affect.** At the low MIM corner the swing over 50 us is about 0.6 V and COL ends at 0.307 V with the pixel selected, 0.16 V above the sink's 0.15 V (``snapshot_mimlow.cir``). That still meets the rows, but the dc bench that the plan's crossings run cannot show it. The MIM high and low crossings must run the slice ramp with the pixel selected and check ``swing``, ``inl`` and ``col_inl`` against their limits; the temperature crossings keep the dc bench. The slice ramp now runs at the MIM high and low corners with the pixel selected through its third window, and ``doc/datasheet.md`` gives the figures.

Review after the first extraction
---------------------------------

The drawn tile of commit 63bacd0 was run after extraction on benches outside the project, at the three corners, two temperature crossings and 40 mismatch samples (R15 to R17), and the changed plan was read against the requirements (R18 to R22). The repairs are in the pixel, the row half and the slice benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - MRS, a pfet_01v8 of 0.42 / 0.5 um, passes 15 nA to 16 nA at ff and -40 C against the 10.3 nA that the mirror draws, so INT starts the window at 0.45 V to 0.58 V. At ss, -40 C and 1.14 V the pixel is dead.
     - serious
     - MRS is a pfet_01v8_lvt of 0.6 / 3 um, sized on its conductance near zero VDS: 3.52 uS at ss, -40 C and 1.14 V against at least 2.5 uS (``benches/dev/mrs_on.cir``), and 1.87 pA of leakage at ff, 85 C and 1.14 V with gmin at 1e-15 S against at most 3 pA (``benches/dev/mrs_leak.cir``).
     - Own row ``reset_mv`` on the slice ramp at every corner (at most 0.0018 mV after extraction), and the temperature crossings of the slice ramp below (0.047 mV at ss, -40 C and 1.14 V).
   * - R16
     - 14.1 fF between CINT's metal3 bottom plate and the mirror gate DIN. The reset edge kicks DIN, which settles for about 5 us inside the window, and INL is 0.46 % to 0.61 %.
     - serious
     - A metal2 sheet on VSS lies between CINT's metal3 plate and the mirror, whose gates, stack joints and DIN wiring run on li and metal1 below it. The extracted coupling from INT to DIN fell from 14.07 fF to 0.007 fF, and to every inner node of the stacks to under 0.005 fF. The sheet adds about 45 fF to INT, so CINT was cut from 23 x 21 um to 23 x 20 um to keep the swing centred between the MIM corners.
     - Rows ``inl_mc`` (at most 0.056 %) and ``col_inl`` (at most 0.046 %) on the extracted slice, and ``inl`` on the tile (at most 0.078 %), all on commit ec0c654.
   * - R17
     - The detector bias error has a sigma of 9.4 mV over 40 samples and a worst sample of -35 mV, against 20 mV.
     - serious
     - See R18.
     - Row ``bias_err_mc`` over 40 samples: sigma 4.18 mV, mean -0.84 mV, worst sample -15.9 mV after extraction.
   * - R18
     - Sizing the fold source alone cannot reach 5 mV of offset sigma, because the row half's pfets alone give 9.9 mV.
     - serious
     - Every term is budgeted (table below). The input devices MA1 (1.5 / 12 um) and MREP (two fingers of 1.5 / 12 um) are larger, and the current sources MA2, MA5, MFX, MDBP, MFP and MDBN are stacks of two 20 um devices.
     - Row ``bias_err_mc`` over 40 samples, and the budget below against the simulated sigma.
   * - R19
     - A switch sized on its current at large VDS misses the 5 us reset, and a 1 pA leakage limit is tighter than iflat needs.
     - serious
     - As R15: at least 2.5 uS near zero VDS at ss, -40 C and 1.14 V, at most 3 pA at ff, 85 C and 1.14 V.
     - As R15.
   * - R20
     - The tile's CI budget left out the three fpn22 samples.
     - minor
     - The tile benches come with the tile issue, which budgets them.
     - The CI time written in the README at each issue that adds a bench.
   * - R21
     - Loose tolerances must not reach the dc bench.
     - minor
     - The slice dc bench keeps reltol 1e-6, vntol 1e-9 and abstol 1e-15.
     - The Rin cross-check below.
   * - R22
     - An exact comparison of the sizes file is fragile.
     - minor
     - The sizes file is written by ``tclsh tool/drs.tcl size`` from ``design/bgmi.targets.tcl``, and CI compares it on the 0.005 um grid after sizing from the same full tables.
     - ``make sizes-check`` in CI, which runs ``tclsh tool/drs.tcl size --compare design/bgmi.sizes.tcl`` on the full tt tables, and the tests ``sizing-command-committed`` and ``sizing-command-drift``. The rules round each size up to a coarse drawing step, so the sizes sit well inside their steps.

The offset budget below takes the kit's threshold spread (5.456 mV um for nfet_01v8_lvt, 10.89 mV um for pfet_01v8_lvt) and weighs each device by its transconductance over MA1's at the tt operating point of the schematic. MA1 carries 0.60 nA at 29.5 /V, the p-stacks 1.13 nA at 14.6 /V and the n-stacks 0.53 nA at 25 /V. MDBP's weight is MA2's less MFX's, because VBP moves both. MDBN and MFN drop out, because VBN scales MA5 and, through MFP, MA2 and MFX alike.

.. list-table::
   :header-rows: 1

   * - device
     - W x L (um)
     - threshold sigma (mV)
     - weight at IN
     - share of the offset sigma (mV)
   * - MA1
     - 1.5 x 12
     - 1.29
     - 1
     - 1.29
   * - MA2
     - 0.42 x 40, two in series
     - 2.66
     - 0.94
     - 2.49
   * - MA5
     - 0.42 x 40, two in series
     - 1.33
     - 0.75
     - 0.99
   * - MREP
     - 3 x 12
     - 0.91
     - 1
     - 0.91
   * - MFX
     - 0.42 x 40, two in series
     - 2.66
     - 0.50
     - 1.32
   * - MDBP
     - 0.42 x 40, two in series
     - 2.66
     - 0.44
     - 1.17
   * - MFP
     - 0.84 x 40, two in series
     - 0.94
     - 0.75
     - 0.71

The root sum of squares is 3.64 mV, 2.97 mV from the pixel and 2.10 mV from the row half. The kit's mismatch models give 4.21 mV on the schematic and 4.18 mV after extraction over seeds 1 to 40, so the hand budget reads 13 % low.

Findings made while repairing the slice
---------------------------------------

These were found on the slice benches and on development runs while the repairs above were made. Figures marked as schematic come from ``signoff sim --schematic``, the others from sign-off's extracted netlists, all on the commits of 2026-12-20 that carry the repairs.

**The row's follower loop had no phase margin.** The flipped voltage follower that makes VZ was not compensated. ``benches/dev/fvf_loop.cir`` on the schematic of commit 63bacd0 gives a loop whose gain is still above unity where its phase passes -180 degrees, and a 0.2 nA step into VZ swung VZ by up to 0.25 V at tt and ff (schematic). With the larger MA1 and MREP, VZ fell into a relaxation oscillation of 0.15 V with a period of about 25 us, and INL reached 1 % (schematic). CFX, a 10 x 10 um MIM from FX to VSS, makes FX the dominant pole. The loop then crosses unity at 14 kHz with 67 degrees of margin at tt with 8 pixels (``fvf_loop.cir``), and at 9 kHz to 21 kHz with 66 to 73 degrees at tt, ss, ff and both temperature crossings, with 1 pixel and with 8 (a development script that is not in the project). Covered by ``inl_mc`` and ``col_inl`` on the slice, and by the tile rows once the tile benches exist.

**The replica left saturation at ff and 85 C.** With the larger replica, FX sat only 59 mV above VZ at ff, 85 C and 1.14 V, and the bias error there was -9.1 mV (schematic). MSINK was lengthened from 4 um to 16 um. FX now stays at least 0.15 V above VZ and VDD at least 0.28 V above FX at every corner and crossing (schematic), and the bias error at that crossing is -2.1 mV after extraction.

**The mirror's flatness had 0.2 % of margin at ff.** After the other changes, ``iflat`` read 0.0998 % at ff on the schematic, because X2 sits at only 0.155 V there and the cascode's gain was about 88. MN3 and MN4 are 2 / 4 um instead of 1 / 2 um, and ``iflat`` is 0.057 % at ff after extraction.

**A 2 us read left COL 6.5 mV short of its level.** With the 0.5 uA sink slewing the 2 pF column, COL had not settled 2 us after the select edge (schematic). The frame gives the read 3 us, which leaves 0.2 mV (``doc/datasheet.md``).

**The bench's column sink entered the pixel FPN.** With a sink of 2 / 1 um in the slice ramp, the full-scale output had a sigma over mean of 2.24 % against 2 % (schematic). The sink belongs to the column, whose FPN equation (2.2) of the thesis removes, so the bench's sink is drawn 20 / 10 um. ``fpn`` is then 1.37 % after extraction.

**Two-finger devices of 2 um fingers stop the standard models.** nfet_01v8_lvt with nf = 2 and fingers of 2.0 um or 2.1 um (L from 8 um to 20 um) gives a negative Vsat at ss and ff at 85 C in ``libs.tech/combined/sky130.lib.spice``, and ngspice stops. Sign-off's models load it. MREP uses fingers of 1.5 um, which both load.

**The pixel's VSS reached the row half only through the substrate.** The redrawn pixel has no li rail across the cell, and sign-off's LVS flagged the slice and the tile. The guard ring's li now runs out to every cell edge, so abutted cells join VSS on metal.

**Loop peaking moved towards its limit.** Before the loop bench existed, on a development AC run of the schematic slice at 1 nA, the peaking of the mirror output rose from 0.65 dB to about 1.0 dB with the larger MA1, the stacks and CFX, against 1.25 dB. CC was enlarged from 17 x 17 um to 19 x 19 um, which gives 0.76 dB to 0.91 dB at tt, ss and ff on the schematic, and 0.71 dB to 0.96 dB on the extracted slice. The loop bench, ``benches/slice_loop.cir``, now gives 0.707 dB to 0.957 dB at 1 nA on the extracted slice (commit c6276ab).

**Rin cross-check.** The review's dc differencing gave 1.955 kohm and its .ac run 2.51 kohm at 1 mHz. On the old slice of commit 63bacd0, dc differencing, .tf and .ac from 0.1 uHz to 10 mHz all give 2.512 kohm at ngspice's default gmin, and all give 1.950 kohm with gmin at 1e-15 S. The difference is gmin and not a pole below 1 mHz: the 1 pS shunt on every node loads AOUT, whose own resistance is far higher, and so cuts the amplifier's dc gain. The first pole of Rin lies near 1 Hz. ``benches/rin_check.cir`` runs the three methods on the extracted slice at tt (``signoff sim signoff/crossings.toml rin_check --corner tt``). At the default gmin they give 2.2457, 2.2458 and 2.2458 kohm, and at 1e-15 S 1.6433, 1.6408 and 1.6408 kohm. The ``rin`` rows are judged at the default gmin, which gives the higher figure.

Findings made while building the tile benches
---------------------------------------------

**The column steps reached every unselected INT.** With the earlier pixel the tile's rolling frame read an INL of 0.148 %, 0.130 % and 0.169 % at tt, ss and ff after extraction, against 0.1 %, where the slice read 0.044 % to 0.058 %. While a pixel integrates, the other seven rows of its column are read and reset in turn, so COL steps by about 0.41 V twice in every slot, and MSF's gate couples each step into the unselected pixel's INT. The slice ramp with COL pulled to the same levels in the other rows' slots (``benches/dev/col_steps.cir``) reads 0.130 % at tt, so the steps account for most of the tile's figure. Case 2 of the second review found the same coupling at the read instant, where the readout sequence fixed it. Inside the window no sequence can.

The fix is in the pixel. MSF's drain is now on VDD, and the row-select switch MSEL, a native nfet_03v3_nvt of 8 / 0.9 um, lies between MSF's source and COL with its gate on SEL. While the row is unselected, MSPU (pfet_01v8, 0.42 / 0.15 um) holds MSF's source at VDD, so MSF is off and nothing joins its gate to COL. The row half makes SEL from SELB with an inverter, so the tile keeps its ports. A source switch without the pull-up was tried first. MSF's source then floats while the row is unselected, and the schematic slice read 0.25 % at tt with or without the column steps, against 0.12 % for the earlier pixel with them. A thin-oxide switch cannot pass the top of the column range at 1.14 V. The native switch is 8 um wide because its on-resistance sets the follower's linearity: a dc sweep of the follower and switch alone, at 27 C and 1.2 V, gave a COL linearity of 0.05 % to 0.09 % at 4 um and 0.03 % to 0.05 % at 8 um over tt, ss and ff. It is 0.9 um long because at 0.5 um it passes 0.94 uA for each um of width at COL = 0.2 V with its gate at 0 V (tt, 27 C). These trials were scratch ngspice runs on the schematic on 2026-12-21, in the kit's HSPICE compatibility mode as sign-off runs them, with decks that are not kept in the project. After extraction the slice with the column steps (``benches/dev/col_steps.cir``) reads 0.055 % at tt against 0.054 % without them, and the tile reads 0.061 %, 0.046 % and 0.078 % at tt, ss and ff (commit ec0c654).

Two costs remain. The unselected pixel now passes a leakage current into COL through MSPU and the off switch, 0.19 nA at COL = 0.35 V and 34 nA at 0.2 V at ss, 85 C (``benches/dev/msel_leak.cir``), as R4 warned. It depends on COL alone, so it does not reach ``col_xtalk``, but it bends the output of a pixel read below about COL = 0.3 V at 85 C. And each select edge now moves INT through MSF's gate, because MSF turns on and off with it. The kick at the read depends only on the pixel's own levels, so it changes the gain slightly and adds no crosstalk. The tile's swing rose from 0.495 V to 0.501 V at tt with this change and the thinner metals below together.

**The pixel's upper metals are too dense for the tile's density rules.** The kit's density deck allows at most 60 % of each of li and metal1 to metal4 over the whole cell. Before any fill the tile covers 61.8 % of metal2, 61.3 % of metal3 and 83.2 % of metal4, because the pixel's metal4 VSS sheet covers 95.7 % of the pixel, and its metal2 shield and CINT's plate and row lines most of the rest (``doc/tile_fill.md``). Fill cannot lower a density, and the sheet shields the pad from the switched row lines and INT from the pad (R6).

The metal4 sheet now covers the pad, the IN and AOUT stacks and the plates, and leaves the row lines right of the pad open. The metal2 shield gives up the part left of CINT's plate above the AOUT strap, where no node lies below it, the row lines are 0.30 um wide, and CINT's generated bottom-plate contact strip is cut off because INT reaches the plate from the left. On the extracted pixel INT's wiring capacitance to VSS fell by 7.4 fF, and the new select wiring added about 0.2 fF from SEL to INT and to IN, the largest new couplings (``doc/tile_fill.md``). The kit's deck gives 58.5 %, 58.5 % and 57.8 % for metal2 to metal4 on the filled tile (commit ec0c654), and every row was run again on it (``doc/tile_fill.md``).

Findings made while building the noise, loop and transfer benches
-----------------------------------------------------------------

**A peaking figure referred to its own value at 1 Hz passes a dead pixel.** In a trial copy with CC drawn at 8 x 8 um in the targets, the sizes file, the schematic and the layout, the layout script's AOUT connection no longer reached the smaller plate, and the extracted CC hung on a net of its own. The loop bench then read a transfer of 0.003 to 0.84 at 1 Hz and 0 dB of peaking at five of its six points, because a transfer that only falls has no peak over its start. The loop bench now stops with an error when the transfer at 1 Hz is more than 1 % away from the mirror's gain of 1, and the row then fails as not measured (tried on the same copy). LVS would have stopped that copy too. The layout script places CC's connection for the 19 x 19 um plate only, and that was not changed.

**The swing in DR must be the ramp's.** A noise bench holds INT with a source, so it cannot measure a swing. The bench holds INT through a noiseless 1 S transconductor behind the sensing source, and sets its gain to 0 for a transient of the ramp's first two frames, so DR divides the slice ramp's own swing (0.4996 V at tt, the same as ``benches/slice_ramp.cir``) by the floor of the same sample.

**The detector's noise is filtered by the loop.** Taken through a flat transfer, the detector's shot noise at 1 nA is sqrt(q I T) / CINT = 86.8 uV. The loop's transfer falls above about 7 kHz at 1 nA, inside the window's main lobe, so the bench gives 72.0 uV at tt, 64.6 uV at ss and 77.6 uV at ff, where the loop is fastest.
