* BGMI slice ramp, rolling frame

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

* Row 0 of the 54 us rolling frame, selected from the start of its 6.75 us
* slot: read 2 us into the slot, reset for 4 us, released 6 us into the
* slot while still selected. Frames 1 and 2 run the rolling frame, and the
* pixel stays selected through window 3 for the follower's linearity.
VRSTB RSTB 0 pwl(0 0 5.99u 0 6u {vdd} 56.01u {vdd} 56.02u 0 59.99u 0 60u {vdd}
+ 110.01u {vdd} 110.02u 0 113.99u 0 114u {vdd})
VSELB SELB 0 pwl(0 0 6.75u 0 6.76u {vdd} 54u {vdd} 54.01u 0 60.75u 0 60.76u {vdd}
+ 108u {vdd} 108.01u 0)
VEN EN 0 pwl(0 1 6.75u 1 6.76u 0 54u 0 54.01u 1 60.75u 1 60.76u 0 108u 0 108.01u 1)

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

.option reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

.control
set num_threads=1
save v(int) v(col) i(vdd) i(vrst)
tran 10n 164u 0 20n

* Charge drawn from VDD and VRST, then everything on a 10 ns grid
let qsup = integ(-i(vdd) - i(vrst))
linearize v(int) v(col) qsup

* INT over window 2: 21 samples from the release at 60 us to the read at 110 us
let x = vector(21)
let y = vector(21)
let ycol = vector(21)
let k = 0
while k < 21
  let y[k] = v(int)[6000 + 250 * k]
  let ycol[k] = v(col)[11500 + 245 * k]
  let k = k + 1
end
let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x) * mean(x))
let offset = mean(y) - slope * mean(x)
let swing = y[0] - y[20]
let inl = vecmax(abs(y - offset - slope * x)) / swing * 100

* COL over window 3, from 1 us after the release at 114 us to the read at 164 us
let slope = (mean(x * ycol) - mean(x) * mean(ycol)) / (mean(x * x) - mean(x) * mean(x))
let offset = mean(ycol) - slope * mean(x)
let colswing = ycol[0] - ycol[20]
let colinl = vecmax(abs(ycol - offset - slope * x)) / colswing * 100

* Full-scale output on COL: reset level 0.6 us after the release, less the read
let fs = v(col)[6060] - v(col)[11000]

* Reset level after a 4 us reset against the first release, which follows
* the operating point and so a reset far longer than ten times 4 us
let reset = abs(v(int)[6000] - v(int)[600]) * 1000

* Supply current over one frame, 60.5 us to 114.5 us, holding one slot of
* selection, one reset and one release
let ipix = (qsup[11450] - qsup[6050]) / 54u * 1e6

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
