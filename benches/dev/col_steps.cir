* BGMI slice ramp with the column driven by the other rows while unselected

* Supplies and row levels
VDD VDD 0 {vdd}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
IBIAS VDD IBIAS 10n

* Detector at 10 nA
VDET VDET 0 1.1
IDET VDET IN 10n
RDET VDET IN 1G
CDET VDET IN 0.5p

* Row 0 of the 53.6 us rolling frame, selected for its 6.7 us slot: read
* 3 us into the slot, reset for 3.6 us, released 0.1 us before the slot
* ends. Frames 1 and 2 run the rolling frame, and the pixel stays selected
* through window 3 for the follower's linearity.
VRSTB RSTB 0 pwl(0 0 6.59u 0 6.6u {vdd} 56.61u {vdd} 56.62u 0 60.19u 0 60.2u {vdd}
+ 110.21u {vdd} 110.22u 0 113.79u 0 113.8u {vdd})
VSELB SELB 0 pwl(0 0 6.7u 0 6.71u {vdd} 53.6u {vdd} 53.61u 0 60.3u 0 60.31u {vdd}
+ 107.2u {vdd} 107.21u 0)
VEN EN 0 pwl(0 1 6.7u 1 6.71u 0 53.6u 0 53.61u 1 60.3u 1 60.31u 0 107.2u 0 107.21u 1)

XDUT IN INT COL SELB RSTB IBIAS VCOM VRST VDD VSS bgmi_slice

* Column load: 0.5 uA sink, on while the row is selected, and 2 pF. The
* sink belongs to the column, so it is drawn large enough that its own
* mismatch stays out of the pixel's figures.
VBENCH VB 0 1.8
ICOL VB CG 0.5u
XCD CG CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
BGATE CGS 0 V=V(CG)*V(EN)
XCS COL CGS 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
CCOL COL 0 2p

* Other rows on the column: while this row is unselected, COL is pulled to
* a read level of 0.45 V for the first 3 us of each slot and to a reset
* level of 0.86 V for the rest, as the rows after it are read and reset
VSTEP STEP 0 pulse(0.45 0.86 63.3u 10n 10n 3.69u 6.7u)
BOTHER COL 0 I = (V(COL) - V(STEP)) * 1e-4 * (1 - V(EN))

.option reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

.control
set num_threads=1
save v(int) v(col) i(vdd) i(vrst)
tran 10n 163.8u 0 20n

* Charge drawn from VDD and VRST, then everything on a 10 ns grid
let qsup = integ(-i(vdd) - i(vrst))
linearize v(int) v(col) qsup

* INT over window 2: 21 samples from the release at 60.2 us to the read at 110.2 us
let x = vector(21)
let y = vector(21)
let ycol = vector(21)
let k = 0
while k < 21
  let y[k] = v(int)[6020 + 250 * k]
  let ycol[k] = v(col)[11480 + 245 * k]
  let k = k + 1
end
let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x) * mean(x))
let offset = mean(y) - slope * mean(x)
let swing = y[0] - y[20]
let inl = vecmax(abs(y - offset - slope * x)) / swing * 100

* COL over window 3, from 1 us after the release at 113.8 us to the read at 163.8 us
let slope = (mean(x * ycol) - mean(x) * mean(ycol)) / (mean(x * x) - mean(x) * mean(x))
let offset = mean(ycol) - slope * mean(x)
let colswing = ycol[0] - ycol[20]
let colinl = vecmax(abs(ycol - offset - slope * x)) / colswing * 100

* Full-scale output on COL: reset level just before the release, less the read
let fs = v(col)[6015] - v(col)[11020]

* Reset level after a 3.6 us reset against the first release, which follows
* the operating point and so a reset far longer than ten times 3.6 us
let reset = abs(v(int)[6020] - v(int)[660]) * 1000

* Supply current over one frame, from the end of slot 2 to the end of slot 3
let ipix = (qsup[11392] - qsup[6032]) / 53.6u * 1e6

echo "inl_pct = $&inl"
echo "swing_v = $&swing"
echo "fs_v = $&fs"
echo "col_inl_pct = $&colinl"
echo "reset_mv = $&reset"
echo "ipix_ua = $&ipix"
let start = y[0]
echo "int_start_v = $&start"
.endc
.end
