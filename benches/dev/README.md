# Development benches

These decks run the BGMI pixel of cells/bgmi_pixel.spice with a stand-in for the row half and a column sink. They are development benches, not sign-off benches. Sign-off does not read them and their figures carry no limits. The row stand-in holds ideal elements (behavioural sources and an ideal buffer in place of the flipped voltage follower), so it must never be taken for a signed-off block.

## Running a bench

Run each deck from this folder, for example

    cd benches/dev
    ngspice -b snapshot.cir

ngspice reads the .spiceinit in this folder, which selects the HSPICE compatibility mode that the sky130 models need. The decks load the models with `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, and ngspice expands the variable itself, so PDK_ROOT must be exported in your shell (`export PDK_ROOT=/opt/pdk`). Every deck runs on one thread and takes about 10 s or less, most of it spent loading the models. The results are printed as `name = value` lines.

## Decks

| deck | corner | what it shows | printed values |
| --- | --- | --- | --- |
| snapshot.cir | tt, 27 C, 1.2 V | one selected pixel at 10 nA with reset released at 2 us, read 50 us and 64 us after the release | int_50, int_64, col_50, col_64, t_int_025 |
| snapshot_mimlow.cir | ll (tt transistors, low MIM) | the same readout with the integrator at its low value | as snapshot.cir |
| snapshot_mimhigh.cir | hh (tt transistors, high MIM) | the same readout with the integrator at its high value | as snapshot.cir |
| xtalk_bright.cir | tt | INT1 of a 1 nA pixel 2 us after its select edge, after row 0 was read with INT0 held at 0.364 V | int1_54, col_54 |
| xtalk_dark.cir | tt | the same with INT0 held at 0.95 V | int1_54, col_54 |
| mrs_leak.cir | ff, 1.14 V, 85 C and 27 C | the largest leakage of the reset switch into INT while INT is swept from 0.95 V to 0.45 V, for pfet_01v8_lvt (lvt) and pfet_01v8 (svt) of 0.42 / 0.5 um and for the pixel's switch, a pfet_01v8_lvt of 0.6 / 3 um (pix) | lvt_85, svt_85, pix_85, lvt_27, svt_27 |
| msel_leak.cir | ss, 1.14 V, 85 C and 27 C | the current that one unselected pixel drives into COL through its pull-up MSPU and its off select switch MSEL, with COL at 0.2 V, 0.3 V and 0.35 V | leak_020_85, leak_030_85, leak_035_85, leak_020_27, leak_030_27, leak_035_27 |
| mrs_on.cir | ss, 1.14 V, -40 C | the conductance of the reset switch with INT within 10 mV of VRST, for the old pfet_01v8 (svt) and the pixel's switch (pix) | svt_m40, pix_m40 |
| loop_1n.cir | tt | closed-loop peaking of the mirror output current and of the MI drain current at 1 nA | peak_out_db, peak_mi_db |
| fvf_loop.cir | tt | loop gain of the row half's flipped voltage follower with 8 pixels at 10 nA, seen from MSINK's gate | unity_hz, phase_deg, margin_deg |
| col_steps.cir | tt, through signoff/crossings.toml on the extracted slice | the slice ramp with COL pulled to 0.45 V and 0.86 V in turn, in each of the other seven rows' slots, while the pixel is unselected | inl_pct and the rest of slice_ramp.cir's figures |
| varactor_cv.cir | ss | capacitance of a 5 x 1 um cap_var_lvt at 0.25 V, 0.4 V and 1.0 V, the reason CC is a MIM | c_025, c_040, c_100, share_025, share_040 |

The value t_int_025 is the time, counted from the start of the run, at which INT falls through 0.25 V. When INT stays above 0.25 V up to the end of the run at 70 us, ngspice reports that measurement as failed, and the other values are still valid.

The crosstalk is int1_54 of xtalk_bright.cir minus int1_54 of xtalk_dark.cir.

mrs_leak.cir and msel_leak.cir lower gmin to 1e-15 S, because the default 1 pS shunt would pass more current than the switches leak.

ngspice gives no small-signal current for a transistor inside a subcircuit, so loop_1n.cir first copies the pixel to build/benches/loop_pixel.spice with a 0 V source (VMI) in series with the MI drain, and then loads the circuit from loop_1n.spice. The copy is made again on every run and follows the schematic. If the MI line of the schematic no longer starts with `XMI DIN`, peak_mi_db is reported as failed.

fvf_loop.cir copies the row half to build/benches/fvf_rowhalf.spice with MSINK's gate taken off FX, a 1e9 H inductor closing the loop at dc and a 1e9 F capacitor feeding the test source into the gate. It uses the row half's own schematic, not the stand-in, and the copy is made again on every run.

## Stand-ins

| file | contents |
| --- | --- |
| rowstub.spice | row half with a replica of MA1, an ideal VZ buffer and diode biases on ideal level shifts |
| colsink.spice | 0.5 uA NMOS mirror on COL, switched by EN |
