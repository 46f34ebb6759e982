Design review table
===================

This table follows every finding of the design review of the first plan (R1 to R14) to the fix in the design and to the test or run that covers it. A covering run that does not exist yet names the part that will bring it, and its row stands in ``signoff/pending``.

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
     - Own row ``peaking`` at 1 nA and 10 nA at every corner. It needs the slice's loop bench (pending ``bgmi:spec:peaking``).
   * - R2
     - CC drawn as an nfet gate gives 20 % to 90 % of its value as AOUT moves.
     - serious
     - CC is a cap_mim_m3_2 of 17 x 17 um stacked over CINT. The cap_var_lvt was rejected, see below.
     - Own row ``peaking`` at every corner (pending ``bgmi:spec:peaking``).
   * - R3
     - The native follower at L = 0.5 um is in triode for the top 13 % of the ramp at ss.
     - serious
     - MSF at L = 0.9 um and VRST = 0.95 V.
     - Own row ``col_inl`` at every corner. It needs the slice_ramp bench (pending ``bgmi:spec:col_inl``).
   * - R4
     - A native row-select switch leaks 40 nA to 80 nA into the column at 85 C.
     - serious
     - MSEL is a pfet_01v8 between VDD and MSF's drain, off with SELB high.
     - Own row ``col_xtalk`` on the tile's column bench (pending ``bgmi:spec:col_xtalk``).
   * - R5
     - At the low MIM corner a 60 us window takes INT under the mirror's floor.
     - serious
     - 50 us window from VRST = 0.95 V.
     - The MIM crossings on the slice ramp, outside CI (pending ``plan:case:mim_crossings``).
   * - R6
     - With CINT's top plate on INT the pad couples the reset step into IN, and a bench that starts in reset cannot see it.
     - serious
     - CINT's metal4 top plate is on VSS, the switched row lines run outside the plates' footprint, and the ramp bench measures the second frame.
     - Row ``inl`` on the second frame of the tile ramp (pending ``bgmi:spec:inl``). The layout part is in ``layout/bgmi_pixel.tcl``, and sign-off's LVS holds CINT's plates to the schematic's order.
   * - R7
     - AOUT moves by about 0.6 V over the kit's spread and falls under the sink's window at ss and -40 C.
     - serious
     - MI in its own n-well on IN, AOUT budgeted against the output window, and a margin report from the tool.
     - Rows ``rin`` and ``bias_err`` at every corner (pending ``bgmi:spec:rin``, ``bgmi:spec:bias_err``) and the sizing tool's margin report (pending ``plan:tool:margins``).
   * - R8
     - Cutting MA1's length would not fail ``spec:rin``.
     - serious
     - The planted fault is aimed at ``bias_err``, after one clean and one planted run.
     - The fault ``ma1_cut`` (pending ``plan:fault:ma1_cut``), which needs the tile's dc bench.
   * - R9
     - Shortening MN4 would not fail ``spec:inl``.
     - serious
     - Own row ``iflat`` on the integration current between INT = 0.95 V and 0.45 V, and the fault is aimed at it.
     - The fault ``mn4_shortened`` (pending ``plan:fault:mn4_shortened``), which needs the slice_dc bench.
   * - R10
     - Dynamic range with the noise taken at full scale had 0 dB to 2 dB of margin.
     - minor
     - DR takes the noise floor at 1 nA; the full-scale SNR is a stretch row.
     - Unit test of the noise integral against S T / 2, which comes with the sizing tool (pending ``plan:test:noise_integral``).
   * - R11
     - Rin and the stretch row are below ngspice's default tolerances.
     - minor
     - reltol 1e-6 and vntol 1e-9 in the dc and ramp benches.
     - Rin by dc differencing compared once with an .ac run on the slice (pending ``plan:check:rin_ac``).
   * - R12
     - .noise takes only a node voltage as its output.
     - minor
     - The noise bench senses the current of the source that holds INT with a current-controlled voltage source.
     - The noise bench (pending ``bgmi:spec:dr``).
   * - R13
     - The slice's supply row carried the column sink.
     - minor
     - The bench's column sink is on only while a pixel is selected.
     - Row ``ipix_mc`` (pending ``bgmi:spec:ipix_mc``).
   * - R14
     - The tile is about 1,400 transistors, and one extracted transient takes 85 s to 140 s.
     - minor
     - The CI budget was recomputed and tile benches are kept to the rows that need the whole tile.
     - The CI time on two cores, measured at each issue that adds a bench. With the four cells drawn and no bench yet, ``.ci/run`` took 119 s on two cores (commit 333defa).

Findings made while drawing the pixel
-------------------------------------

**CC as a varactor.** A cap_var_lvt with its gate on AOUT and its well on VSS is in accumulation only well above 0.3 V. At ss it gives 28 % of its value at 1.0 V when biased at 0.25 V, and 60 % at 0.4 V, while AOUT reaches 0.27 V. With the gate on VDD the voltage across it falls to 0.31 V at ss. Neither way keeps CC independent of AOUT, so CC is a cap_mim_m3_2 stacked over CINT, with its top plate on metal5 beside the pad. The figures come from ``benches/dev/varactor_cv.cir`` (ss, run on the commit of 2026-12-20 that added it).

**CINT's shape.** Magic's rules keep the MIM plate 1.34 um from unrelated metal3, and the ten metal3 row lines need 6.3 um at the bottom of the cell. A 22 x 22 um plate no longer fits, so CINT is 23 x 21 um, which gives 0.98 pF as before.

**Reset switch leakage.** With MRS a pfet_01v8_lvt of 0.42 / 0.5 um, its off current at ff, 1.14 V and 85 C reaches 78 pA at INT = 0.45 V. That is 0.8 % of 10 nA and moves along the ramp, so ``iflat`` would fail at the ff 85 C crossing, which the locked corners do not cover. MRS is a pfet_01v8 of the same size, which leaks 0.011 pA there. The figures come from ``benches/dev/mrs_leak.cir`` (ff at 1.14 V, 85 C and 27 C, run on the commit of 2026-12-20 that added it).

**Peaking is measured at the mirror output.** At 1 nA and tt the current through MI peaks 1.46 dB, while the mirror output peaks 0.60 dB, because the pole at the mirror's gate node filters it (``benches/dev/loop_1n.cir``, with the bench-only row-half stand-in, run on the commit of 2026-12-20 that added it). The own row ``peaking`` is defined on the mirror output, which is the current integrated on CINT. Note that the plan's rule, gm(MA1)/CC under 0.8 gm(MI)/C(IN), does not by itself keep the MI current under 1.25 dB, because the transfer to MI's current has a zero at gm(MA1)/CC.

Second review
-------------

These cases were found by reading the plan and the specification. Each was run on the shortest bench that shows it, in ``benches/dev/`` with the bench-only row-half stand-in, at tt and on the commit of 2026-12-20 that added the benches.

**Case 1, snapshot readout.** When all rows are reset together and read in turn, the last row is read about 14 us after the first. One selected pixel at 10 nA falls from 0.95 V to 0.421 V at 50 us and to 0.274 V at 64 us, 28 % more signal. At the low MIM corner (``ll``) INT falls through 0.25 V at 58.5 us and ends at 0.186 V at 64 us, under the mirror's floor (``snapshot.cir``, ``snapshot_mimlow.cir``). The case holds. The block is specified for a rolling frame: each row is read exactly 50 us after its own RSTB rises and is reset after it is read. The tile benches and the datasheet must use this timing and check COL at each row's read instant. The tile is not built yet, so the rule stands as ``plan:case:rolling_frame`` in the pending list.

**Case 2, column crosstalk through an unselected follower.** MSF's gate couples COL to INT by 2.1 fF to 2.8 fF while the pixel is unselected. A 1 nA pixel whose reset ends while a bright neighbour holds COL near 0.3 V reads 1.27 mV higher, 2 us after its own select edge, than the same pixel after a dark neighbour (``xtalk_bright.cir`` against ``xtalk_dark.cir``). That is more than twice the 0.5 mV limit of ``col_xtalk``. The case holds. The own row ``col_xtalk_seq`` holds the tile's column bench to 0.5 mV for a 1 nA pixel read after a 10 nA and after a dark neighbour. The fix belongs to the readout sequence: RSTB is released only while that row is selected and COL has settled, so that the level COL moves from is the pixel's own. The tile is not built yet (pending ``bgmi:spec:col_xtalk_seq``).

**Case 3, MIM corners on a bench that CINT cannot affect.** At the low MIM corner the swing over 50 us is about 0.6 V and COL ends at 0.307 V with the pixel selected, 0.16 V above the sink's 0.15 V (``snapshot_mimlow.cir``). That still meets the rows, but the dc bench that the plan's crossings run cannot show it. The MIM high and low crossings must run the slice ramp with the pixel selected and check ``swing``, ``inl`` and ``col_inl`` against their limits; the temperature crossings keep the dc bench. The slice is not built yet, so the rule stands as ``plan:case:mim_crossings`` in the pending list.
