* BGMI tile ramp, rolling frame

* Supply the tile and its row references
VDD VDD 0 {vdd}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
IBIAS0 VDD IBIAS_0 10n
IBIAS1 VDD IBIAS_1 10n
IBIAS2 VDD IBIAS_2 10n
IBIAS3 VDD IBIAS_3 10n
IBIAS4 VDD IBIAS_4 10n
IBIAS5 VDD IBIAS_5 10n
IBIAS6 VDD IBIAS_6 10n
IBIAS7 VDD IBIAS_7 10n

* Drive every input from a 10 nA detector
VDET VDET 0 1.1
.subckt detector VDET IN
IDET VDET IN 10n
RDET VDET IN 1G
CDET VDET IN 0.5p
.ends detector
XDET0_0 VDET IN_0_0 detector
XDET0_1 VDET IN_0_1 detector
XDET0_2 VDET IN_0_2 detector
XDET0_3 VDET IN_0_3 detector
XDET0_4 VDET IN_0_4 detector
XDET0_5 VDET IN_0_5 detector
XDET0_6 VDET IN_0_6 detector
XDET0_7 VDET IN_0_7 detector
XDET1_0 VDET IN_1_0 detector
XDET1_1 VDET IN_1_1 detector
XDET1_2 VDET IN_1_2 detector
XDET1_3 VDET IN_1_3 detector
XDET1_4 VDET IN_1_4 detector
XDET1_5 VDET IN_1_5 detector
XDET1_6 VDET IN_1_6 detector
XDET1_7 VDET IN_1_7 detector
XDET2_0 VDET IN_2_0 detector
XDET2_1 VDET IN_2_1 detector
XDET2_2 VDET IN_2_2 detector
XDET2_3 VDET IN_2_3 detector
XDET2_4 VDET IN_2_4 detector
XDET2_5 VDET IN_2_5 detector
XDET2_6 VDET IN_2_6 detector
XDET2_7 VDET IN_2_7 detector
XDET3_0 VDET IN_3_0 detector
XDET3_1 VDET IN_3_1 detector
XDET3_2 VDET IN_3_2 detector
XDET3_3 VDET IN_3_3 detector
XDET3_4 VDET IN_3_4 detector
XDET3_5 VDET IN_3_5 detector
XDET3_6 VDET IN_3_6 detector
XDET3_7 VDET IN_3_7 detector
XDET4_0 VDET IN_4_0 detector
XDET4_1 VDET IN_4_1 detector
XDET4_2 VDET IN_4_2 detector
XDET4_3 VDET IN_4_3 detector
XDET4_4 VDET IN_4_4 detector
XDET4_5 VDET IN_4_5 detector
XDET4_6 VDET IN_4_6 detector
XDET4_7 VDET IN_4_7 detector
XDET5_0 VDET IN_5_0 detector
XDET5_1 VDET IN_5_1 detector
XDET5_2 VDET IN_5_2 detector
XDET5_3 VDET IN_5_3 detector
XDET5_4 VDET IN_5_4 detector
XDET5_5 VDET IN_5_5 detector
XDET5_6 VDET IN_5_6 detector
XDET5_7 VDET IN_5_7 detector
XDET6_0 VDET IN_6_0 detector
XDET6_1 VDET IN_6_1 detector
XDET6_2 VDET IN_6_2 detector
XDET6_3 VDET IN_6_3 detector
XDET6_4 VDET IN_6_4 detector
XDET6_5 VDET IN_6_5 detector
XDET6_6 VDET IN_6_6 detector
XDET6_7 VDET IN_6_7 detector
XDET7_0 VDET IN_7_0 detector
XDET7_1 VDET IN_7_1 detector
XDET7_2 VDET IN_7_2 detector
XDET7_3 VDET IN_7_3 detector
XDET7_4 VDET IN_7_4 detector
XDET7_5 VDET IN_7_5 detector
XDET7_6 VDET IN_7_6 detector
XDET7_7 VDET IN_7_7 detector

* Run two rolling frames of 6.7 us slots, each row delayed by its own slot.
* Every row is held in reset from the start until its first release, so row 7
* starts its first window 46.9 us later than row 0.
VRSTB0 RSTB_0 0 pwl(0 0 6.59u 0 6.6u {vdd} 56.61u {vdd} 56.62u 0 60.19u 0 60.2u {vdd}
+ 110.21u {vdd} 110.22u 0 113.79u 0 113.8u {vdd}) td=0
VRSTB1 RSTB_1 0 pwl(0 0 6.59u 0 6.6u {vdd} 56.61u {vdd} 56.62u 0 60.19u 0 60.2u {vdd}
+ 110.21u {vdd} 110.22u 0 113.79u 0 113.8u {vdd}) td=6.7u
VRSTB2 RSTB_2 0 pwl(0 0 6.59u 0 6.6u {vdd} 56.61u {vdd} 56.62u 0 60.19u 0 60.2u {vdd}
+ 110.21u {vdd} 110.22u 0 113.79u 0 113.8u {vdd}) td=13.4u
VRSTB3 RSTB_3 0 pwl(0 0 6.59u 0 6.6u {vdd} 56.61u {vdd} 56.62u 0 60.19u 0 60.2u {vdd}
+ 110.21u {vdd} 110.22u 0 113.79u 0 113.8u {vdd}) td=20.1u
VRSTB4 RSTB_4 0 pwl(0 0 6.59u 0 6.6u {vdd} 56.61u {vdd} 56.62u 0 60.19u 0 60.2u {vdd}
+ 110.21u {vdd} 110.22u 0 113.79u 0 113.8u {vdd}) td=26.8u
VRSTB5 RSTB_5 0 pwl(0 0 6.59u 0 6.6u {vdd} 56.61u {vdd} 56.62u 0 60.19u 0 60.2u {vdd}
+ 110.21u {vdd} 110.22u 0 113.79u 0 113.8u {vdd}) td=33.5u
VRSTB6 RSTB_6 0 pwl(0 0 6.59u 0 6.6u {vdd} 56.61u {vdd} 56.62u 0 60.19u 0 60.2u {vdd}
+ 110.21u {vdd} 110.22u 0 113.79u 0 113.8u {vdd}) td=40.2u
VRSTB7 RSTB_7 0 pwl(0 0 6.59u 0 6.6u {vdd} 56.61u {vdd} 56.62u 0 60.19u 0 60.2u {vdd}
+ 110.21u {vdd} 110.22u 0 113.79u 0 113.8u {vdd}) td=46.9u
VSELB0 SELB_0 0 pwl(0 {vdd} 10n 0 6.7u 0 6.71u {vdd} 53.6u {vdd} 53.61u 0 60.3u 0 60.31u {vdd}
+ 107.2u {vdd} 107.21u 0 113.9u 0 113.91u {vdd}) td=0
VSELB1 SELB_1 0 pwl(0 {vdd} 10n 0 6.7u 0 6.71u {vdd} 53.6u {vdd} 53.61u 0 60.3u 0 60.31u {vdd}
+ 107.2u {vdd} 107.21u 0 113.9u 0 113.91u {vdd}) td=6.7u
VSELB2 SELB_2 0 pwl(0 {vdd} 10n 0 6.7u 0 6.71u {vdd} 53.6u {vdd} 53.61u 0 60.3u 0 60.31u {vdd}
+ 107.2u {vdd} 107.21u 0 113.9u 0 113.91u {vdd}) td=13.4u
VSELB3 SELB_3 0 pwl(0 {vdd} 10n 0 6.7u 0 6.71u {vdd} 53.6u {vdd} 53.61u 0 60.3u 0 60.31u {vdd}
+ 107.2u {vdd} 107.21u 0 113.9u 0 113.91u {vdd}) td=20.1u
VSELB4 SELB_4 0 pwl(0 {vdd} 10n 0 6.7u 0 6.71u {vdd} 53.6u {vdd} 53.61u 0 60.3u 0 60.31u {vdd}
+ 107.2u {vdd} 107.21u 0 113.9u 0 113.91u {vdd}) td=26.8u
VSELB5 SELB_5 0 pwl(0 {vdd} 10n 0 6.7u 0 6.71u {vdd} 53.6u {vdd} 53.61u 0 60.3u 0 60.31u {vdd}
+ 107.2u {vdd} 107.21u 0 113.9u 0 113.91u {vdd}) td=33.5u
VSELB6 SELB_6 0 pwl(0 {vdd} 10n 0 6.7u 0 6.71u {vdd} 53.6u {vdd} 53.61u 0 60.3u 0 60.31u {vdd}
+ 107.2u {vdd} 107.21u 0 113.9u 0 113.91u {vdd}) td=40.2u
VSELB7 SELB_7 0 pwl(0 {vdd} 10n 0 6.7u 0 6.71u {vdd} 53.6u {vdd} 53.61u 0 60.3u 0 60.31u {vdd}
+ 107.2u {vdd} 107.21u 0 113.9u 0 113.91u {vdd}) td=46.9u

* Place the tile
XDUT IN_0_0 IN_0_1 IN_0_2 IN_0_3 IN_0_4 IN_0_5 IN_0_6 IN_0_7
+ IN_1_0 IN_1_1 IN_1_2 IN_1_3 IN_1_4 IN_1_5 IN_1_6 IN_1_7
+ IN_2_0 IN_2_1 IN_2_2 IN_2_3 IN_2_4 IN_2_5 IN_2_6 IN_2_7
+ IN_3_0 IN_3_1 IN_3_2 IN_3_3 IN_3_4 IN_3_5 IN_3_6 IN_3_7
+ IN_4_0 IN_4_1 IN_4_2 IN_4_3 IN_4_4 IN_4_5 IN_4_6 IN_4_7
+ IN_5_0 IN_5_1 IN_5_2 IN_5_3 IN_5_4 IN_5_5 IN_5_6 IN_5_7
+ IN_6_0 IN_6_1 IN_6_2 IN_6_3 IN_6_4 IN_6_5 IN_6_6 IN_6_7
+ IN_7_0 IN_7_1 IN_7_2 IN_7_3 IN_7_4 IN_7_5 IN_7_6 IN_7_7
+ COL_0 COL_1 COL_2 COL_3 COL_4 COL_5 COL_6 COL_7
+ SELB_0 SELB_1 SELB_2 SELB_3 SELB_4 SELB_5 SELB_6 SELB_7
+ RSTB_0 RSTB_1 RSTB_2 RSTB_3 RSTB_4 RSTB_5 RSTB_6 RSTB_7
+ IBIAS_0 IBIAS_1 IBIAS_2 IBIAS_3 IBIAS_4 IBIAS_5 IBIAS_6 IBIAS_7
+ VCOM VRST VDD VSS bgmi_tile

* Load each column with a 0.5 uA sink and 2 pF. A row is selected in every slot,
* so the sinks are left on. They are drawn large to keep their mismatch out of the
* pixels' figures.
VBENCH VB 0 1.8
ICOL VB CG 0.5u
XCD CG CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS0 COL_0 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS1 COL_1 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS2 COL_2 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS3 COL_3 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS4 COL_4 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS5 COL_5 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS6 COL_6 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS7 COL_7 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
CCOL0 COL_0 0 2p
CCOL1 COL_1 0 2p
CCOL2 COL_2 0 2p
CCOL3 COL_3 0 2p
CCOL4 COL_4 0 2p
CCOL5 COL_5 0 2p
CCOL6 COL_6 0 2p
CCOL7 COL_7 0 2p

.option reltol=1e-4 vntol=1e-7 abstol=1e-14 method=gear klu

.control
set num_threads=1
save v(xdut.int_0_0) v(xdut.int_0_1) v(xdut.int_0_2) v(xdut.int_0_3) v(xdut.int_0_4) v(xdut.int_0_5) v(xdut.int_0_6) v(xdut.int_0_7)
save v(xdut.int_1_0) v(xdut.int_1_1) v(xdut.int_1_2) v(xdut.int_1_3) v(xdut.int_1_4) v(xdut.int_1_5) v(xdut.int_1_6) v(xdut.int_1_7)
save v(xdut.int_2_0) v(xdut.int_2_1) v(xdut.int_2_2) v(xdut.int_2_3) v(xdut.int_2_4) v(xdut.int_2_5) v(xdut.int_2_6) v(xdut.int_2_7)
save v(xdut.int_3_0) v(xdut.int_3_1) v(xdut.int_3_2) v(xdut.int_3_3) v(xdut.int_3_4) v(xdut.int_3_5) v(xdut.int_3_6) v(xdut.int_3_7)
save v(xdut.int_4_0) v(xdut.int_4_1) v(xdut.int_4_2) v(xdut.int_4_3) v(xdut.int_4_4) v(xdut.int_4_5) v(xdut.int_4_6) v(xdut.int_4_7)
save v(xdut.int_5_0) v(xdut.int_5_1) v(xdut.int_5_2) v(xdut.int_5_3) v(xdut.int_5_4) v(xdut.int_5_5) v(xdut.int_5_6) v(xdut.int_5_7)
save v(xdut.int_6_0) v(xdut.int_6_1) v(xdut.int_6_2) v(xdut.int_6_3) v(xdut.int_6_4) v(xdut.int_6_5) v(xdut.int_6_6) v(xdut.int_6_7)
save v(xdut.int_7_0) v(xdut.int_7_1) v(xdut.int_7_2) v(xdut.int_7_3) v(xdut.int_7_4) v(xdut.int_7_5) v(xdut.int_7_6) v(xdut.int_7_7)
save v(col_0) v(col_1) v(col_2) v(col_3) v(col_4) v(col_5) v(col_6) v(col_7) i(vdd) i(vrst)

* Steps of up to 100 ns keep INL and swing within 0.0001 % of full scale
* of a run at 20 ns with tight tolerances (doc/tile_ramp.md), in half the time
tran 10n 157.2u 0 100n

* Integrate the charge from VDD and VRST, then resample on a 10 ns grid
let qsup = integ(-i(vdd) - i(vrst))
linearize

* Set up 21 samples 2.5 us apart over a window
let x = vector(21)
let y = vector(21)
let inl = vector(64)
let swing = vector(64)
let fs = vector(64)
let settle = vector(64)
let pixel = 0

* Measure every pixel over its second window, from the release at 60.2 us plus
* its row's slot to the read 50 us later. INL and swing are taken on INT as in
* the slice bench. The full-scale output (reset level just before the release
* less the read) and the settling over the last 0.1 us before the read are taken
* on COL, through the follower.
foreach r 0 1 2 3 4 5 6 7
  let release = 6020 + 670 * $r
  let read = 11020 + 670 * $r
  foreach c 0 1 2 3 4 5 6 7
    let k = 0
    while k < 21
      let y[k] = v(xdut.int_{$r}_$c)[release + 250 * k]
      let k = k + 1
    end
    let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x) * mean(x))
    let offset = mean(y) - slope * mean(x)
    let swing[pixel] = y[0] - y[20]
    let inl[pixel] = vecmax(abs(y - offset - slope * x)) / swing[pixel] * 100
    let fs[pixel] = v(col_$c)[release - 5] - v(col_$c)[read]
    let settle[pixel] = abs(v(col_$c)[read] - v(col_$c)[read - 10]) * 1000
    let pixel = pixel + 1
  end
end

* Find the worst and the least pixel, numbered 8 * row + column
let worst = 0
let least = 0
let k = 0
while k < 64
  if inl[k] > inl[worst]
    let worst = k
  end
  if swing[k] < swing[least]
    let least = k
  end
  let k = k + 1
end
let inlmax = inl[worst]
let swingmin = swing[least]

* Compute the FPN by equation (2.2), against each column's mean over its 8 rows
let colmean = vector(8) * 0
let k = 0
while k < 64
  let colmean[k % 8] = colmean[k % 8] + fs[k] / 8
  let k = k + 1
end
let sumsq = 0
let k = 0
while k < 64
  let sumsq = sumsq + (fs[k] - colmean[k % 8]) ^ 2
  let k = k + 1
end
let fpn22 = sqrt(sumsq / 63) / mean(fs) * 100
let fsmean = mean(fs)
let fsmin = vecmin(fs)
let settlemax = vecmax(settle)

* Average the supply current over frame 2, which reads every row once. The
* window starts 0.1 us after the frame to keep clear of the select edges.
let ipix = (qsup[10730] - qsup[5370]) / 53.6u / 64 * 1e6

* Report the figures
echo "inl_pct = $&inlmax"
echo "inl_worst_pixel = $&worst"
echo "swing_v = $&swingmin"
echo "swing_least_pixel = $&least"
echo "fpn22_pct = $&fpn22"
echo "fs_mean_v = $&fsmean"
echo "fs_min_v = $&fsmin"
echo "col_settle_mv = $&settlemax"
echo "ipix_ua = $&ipix"
.endc
.end
