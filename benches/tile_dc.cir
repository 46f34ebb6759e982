* BGMI tile dc: input resistance and detector bias error, worst pixel

* Supplies and row levels
VDD VDD 0 {vdd}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
IBIAS_0 VDD IBIAS_0 10n
IBIAS_1 VDD IBIAS_1 10n
IBIAS_2 VDD IBIAS_2 10n
IBIAS_3 VDD IBIAS_3 10n
IBIAS_4 VDD IBIAS_4 10n
IBIAS_5 VDD IBIAS_5 10n
IBIAS_6 VDD IBIAS_6 10n
IBIAS_7 VDD IBIAS_7 10n

* Rows held in reset and unselected.
* Out of reset INT has no dc level in the tile, so MRS holds it at VRST.
* IN does not depend on INT, whose side of the mirror only copies the
* input current.
VRSTB RSTB 0 0
VSELB SELB 0 {vdd}
XDUT
+ IN_0_0 IN_0_1 IN_0_2 IN_0_3 IN_0_4 IN_0_5 IN_0_6 IN_0_7
+ IN_1_0 IN_1_1 IN_1_2 IN_1_3 IN_1_4 IN_1_5 IN_1_6 IN_1_7
+ IN_2_0 IN_2_1 IN_2_2 IN_2_3 IN_2_4 IN_2_5 IN_2_6 IN_2_7
+ IN_3_0 IN_3_1 IN_3_2 IN_3_3 IN_3_4 IN_3_5 IN_3_6 IN_3_7
+ IN_4_0 IN_4_1 IN_4_2 IN_4_3 IN_4_4 IN_4_5 IN_4_6 IN_4_7
+ IN_5_0 IN_5_1 IN_5_2 IN_5_3 IN_5_4 IN_5_5 IN_5_6 IN_5_7
+ IN_6_0 IN_6_1 IN_6_2 IN_6_3 IN_6_4 IN_6_5 IN_6_6 IN_6_7
+ IN_7_0 IN_7_1 IN_7_2 IN_7_3 IN_7_4 IN_7_5 IN_7_6 IN_7_7
+ COL_0 COL_1 COL_2 COL_3 COL_4 COL_5 COL_6 COL_7
+ SELB SELB SELB SELB SELB SELB SELB SELB
+ RSTB RSTB RSTB RSTB RSTB RSTB RSTB RSTB
+ IBIAS_0 IBIAS_1 IBIAS_2 IBIAS_3 IBIAS_4 IBIAS_5 IBIAS_6 IBIAS_7
+ VCOM VRST VDD VSS
+ bgmi_tile
RCOL_0 COL_0 0 1G
RCOL_1 COL_1 0 1G
RCOL_2 COL_2 0 1G
RCOL_3 COL_3 0 1G
RCOL_4 COL_4 0 1G
RCOL_5 COL_5 0 1G
RCOL_6 COL_6 0 1G
RCOL_7 COL_7 0 1G

* Detector of 1 Gohm at 10 nA, stepped to 9.9 nA at STEP = 2k + 1 and to
* 10.1 nA at STEP = 2k + 2, where k is the pixel's diagonal (c - r) mod 8.
* The eight pixels of a diagonal share no row and no column, and every
* net that joins two rows is held by a source, so each pixel is stepped
* with all of its row and its column at 10 nA. With single = N the first
* N pixels (k = 8r + c) are stepped one at a time instead, to check this,
* and only they are reported.
.param single=0
.csparam single={single}
.csparam last={single > 0 ? 2 * single : 16}
.subckt detector VDET IN STEP pixel=0 diagonal=0
BDET VDET IN I = 10n - 0.1n * (abs(v(STEP) - 2 * (single ? pixel : diagonal) - 1) < 0.5) + 0.1n * (abs(v(STEP) - 2 * (single ? pixel : diagonal) - 2) < 0.5)
RDET VDET IN 1G
.ends detector

VDET VDET 0 1.1
VSTEP STEP 0 0
XDET_0_0 VDET IN_0_0 STEP detector pixel=0 diagonal=0
XDET_0_1 VDET IN_0_1 STEP detector pixel=1 diagonal=1
XDET_0_2 VDET IN_0_2 STEP detector pixel=2 diagonal=2
XDET_0_3 VDET IN_0_3 STEP detector pixel=3 diagonal=3
XDET_0_4 VDET IN_0_4 STEP detector pixel=4 diagonal=4
XDET_0_5 VDET IN_0_5 STEP detector pixel=5 diagonal=5
XDET_0_6 VDET IN_0_6 STEP detector pixel=6 diagonal=6
XDET_0_7 VDET IN_0_7 STEP detector pixel=7 diagonal=7
XDET_1_0 VDET IN_1_0 STEP detector pixel=8 diagonal=7
XDET_1_1 VDET IN_1_1 STEP detector pixel=9 diagonal=0
XDET_1_2 VDET IN_1_2 STEP detector pixel=10 diagonal=1
XDET_1_3 VDET IN_1_3 STEP detector pixel=11 diagonal=2
XDET_1_4 VDET IN_1_4 STEP detector pixel=12 diagonal=3
XDET_1_5 VDET IN_1_5 STEP detector pixel=13 diagonal=4
XDET_1_6 VDET IN_1_6 STEP detector pixel=14 diagonal=5
XDET_1_7 VDET IN_1_7 STEP detector pixel=15 diagonal=6
XDET_2_0 VDET IN_2_0 STEP detector pixel=16 diagonal=6
XDET_2_1 VDET IN_2_1 STEP detector pixel=17 diagonal=7
XDET_2_2 VDET IN_2_2 STEP detector pixel=18 diagonal=0
XDET_2_3 VDET IN_2_3 STEP detector pixel=19 diagonal=1
XDET_2_4 VDET IN_2_4 STEP detector pixel=20 diagonal=2
XDET_2_5 VDET IN_2_5 STEP detector pixel=21 diagonal=3
XDET_2_6 VDET IN_2_6 STEP detector pixel=22 diagonal=4
XDET_2_7 VDET IN_2_7 STEP detector pixel=23 diagonal=5
XDET_3_0 VDET IN_3_0 STEP detector pixel=24 diagonal=5
XDET_3_1 VDET IN_3_1 STEP detector pixel=25 diagonal=6
XDET_3_2 VDET IN_3_2 STEP detector pixel=26 diagonal=7
XDET_3_3 VDET IN_3_3 STEP detector pixel=27 diagonal=0
XDET_3_4 VDET IN_3_4 STEP detector pixel=28 diagonal=1
XDET_3_5 VDET IN_3_5 STEP detector pixel=29 diagonal=2
XDET_3_6 VDET IN_3_6 STEP detector pixel=30 diagonal=3
XDET_3_7 VDET IN_3_7 STEP detector pixel=31 diagonal=4
XDET_4_0 VDET IN_4_0 STEP detector pixel=32 diagonal=4
XDET_4_1 VDET IN_4_1 STEP detector pixel=33 diagonal=5
XDET_4_2 VDET IN_4_2 STEP detector pixel=34 diagonal=6
XDET_4_3 VDET IN_4_3 STEP detector pixel=35 diagonal=7
XDET_4_4 VDET IN_4_4 STEP detector pixel=36 diagonal=0
XDET_4_5 VDET IN_4_5 STEP detector pixel=37 diagonal=1
XDET_4_6 VDET IN_4_6 STEP detector pixel=38 diagonal=2
XDET_4_7 VDET IN_4_7 STEP detector pixel=39 diagonal=3
XDET_5_0 VDET IN_5_0 STEP detector pixel=40 diagonal=3
XDET_5_1 VDET IN_5_1 STEP detector pixel=41 diagonal=4
XDET_5_2 VDET IN_5_2 STEP detector pixel=42 diagonal=5
XDET_5_3 VDET IN_5_3 STEP detector pixel=43 diagonal=6
XDET_5_4 VDET IN_5_4 STEP detector pixel=44 diagonal=7
XDET_5_5 VDET IN_5_5 STEP detector pixel=45 diagonal=0
XDET_5_6 VDET IN_5_6 STEP detector pixel=46 diagonal=1
XDET_5_7 VDET IN_5_7 STEP detector pixel=47 diagonal=2
XDET_6_0 VDET IN_6_0 STEP detector pixel=48 diagonal=2
XDET_6_1 VDET IN_6_1 STEP detector pixel=49 diagonal=3
XDET_6_2 VDET IN_6_2 STEP detector pixel=50 diagonal=4
XDET_6_3 VDET IN_6_3 STEP detector pixel=51 diagonal=5
XDET_6_4 VDET IN_6_4 STEP detector pixel=52 diagonal=6
XDET_6_5 VDET IN_6_5 STEP detector pixel=53 diagonal=7
XDET_6_6 VDET IN_6_6 STEP detector pixel=54 diagonal=0
XDET_6_7 VDET IN_6_7 STEP detector pixel=55 diagonal=1
XDET_7_0 VDET IN_7_0 STEP detector pixel=56 diagonal=1
XDET_7_1 VDET IN_7_1 STEP detector pixel=57 diagonal=2
XDET_7_2 VDET IN_7_2 STEP detector pixel=58 diagonal=3
XDET_7_3 VDET IN_7_3 STEP detector pixel=59 diagonal=4
XDET_7_4 VDET IN_7_4 STEP detector pixel=60 diagonal=5
XDET_7_5 VDET IN_7_5 STEP detector pixel=61 diagonal=6
XDET_7_6 VDET IN_7_6 STEP detector pixel=62 diagonal=7
XDET_7_7 VDET IN_7_7 STEP detector pixel=63 diagonal=0

* Rin is a 2 uV step at IN, so Newton must stop well below it.
* KLU solves the extracted tile about three times as fast as Sparse 1.3,
* and their figures agree within 0.1 %.
.option klu
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1

* Step the pixels, each point starting from the last
dc vstep 0 $&last 1

* Find the worst pixel of each figure
let rin_worst = 0
let bias_worst = 0
set rin_row = 0
set rin_column = 0
set bias_row = 0
set bias_column = 0
foreach row 0 1 2 3 4 5 6 7
  set rin_line = ""
  set bias_line = ""
  foreach column 0 1 2 3 4 5 6 7
    let index = $column - $row
    if index < 0
      let index = index + 8
    end
    if single > 0
      let index = 8 * $row + $column
    end
    if 2 * index + 2 > last
      continue
    end
    let low = v(in_{$row}_{$column})[2 * index + 1]
    let high = v(in_{$row}_{$column})[2 * index + 2]
    let rin = (high - low) / 0.2n / 1k
    let bias = abs(v(in_{$row}_{$column})[0] - v(vcom)[0]) * 1000
    set rin_line = "$rin_line $&rin"
    set bias_line = "$bias_line $&bias"
    if rin > rin_worst
      let rin_worst = rin
      set rin_row = $row
      set rin_column = $column
    end
    if bias > bias_worst
      let bias_worst = bias
      set bias_row = $row
      set bias_column = $column
    end
  end
  echo "row $row Rin (kohm):$rin_line"
  echo "row $row bias error (mV):$bias_line"
end

echo "rin_kohm = $&rin_worst"
echo "rin_worst_row = $rin_row"
echo "rin_worst_column = $rin_column"
echo "bias_err_mv = $&bias_worst"
echo "bias_worst_row = $bias_row"
echo "bias_worst_column = $bias_column"
.endc
.end
