* BGMI slice transfer: swing against the detector current, rolling frame

* Supplies and row levels
VDD VDD 0 {vdd}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
IBIAS VDD IBIAS 10n

* Detector, stepped through the input range by the control script
VDET VDET 0 1.1
IDET VDET IN 10n
RDET VDET IN 1G
CDET VDET IN 0.5p

* The first two frames of the slice ramp: the swing is read over window 2,
* from the release at 60.2 us to the read at 110.2 us
VRSTB RSTB 0 pwl(0 0 6.59u 0 6.6u {vdd} 56.61u {vdd} 56.62u 0 60.19u 0 60.2u {vdd})
VSELB SELB 0 pwl(0 0 6.7u 0 6.71u {vdd} 53.6u {vdd} 53.61u 0 60.3u 0 60.31u {vdd}
+ 107.2u {vdd} 107.21u 0)
VEN EN 0 pwl(0 1 6.7u 1 6.71u 0 53.6u 0 53.61u 1 60.3u 1 60.31u 0 107.2u 0 107.21u 1)

XDUT IN INT COL SELB RSTB IBIAS VCOM VRST VDD VSS bgmi_slice

* Column load of the slice ramp: 0.5 uA sink, on while the row is selected
VBENCH VB 0 1.8
ICOL VB CG 0.5u
XCD CG CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
BGATE CGS 0 V=V(CG)*V(EN)
XCS COL CGS 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
CCOL COL 0 2p

.option reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

.control
set num_threads=1

* Run the ramp at 1, 2.5, 5, 7.5 and 10 nA and keep the swing of window 2
alter idet dc = 1n
tran 10n 110.21u 0 20n
linearize v(int)
let drop = v(int)[6020] - v(int)[11020]
set swing0 = "$&drop"

alter idet dc = 2.5n
tran 10n 110.21u 0 20n
linearize v(int)
let drop = v(int)[6020] - v(int)[11020]
set swing1 = "$&drop"

alter idet dc = 5n
tran 10n 110.21u 0 20n
linearize v(int)
let drop = v(int)[6020] - v(int)[11020]
set swing2 = "$&drop"

alter idet dc = 7.5n
tran 10n 110.21u 0 20n
linearize v(int)
let drop = v(int)[6020] - v(int)[11020]
set swing3 = "$&drop"

alter idet dc = 10n
tran 10n 110.21u 0 20n
linearize v(int)
let drop = v(int)[6020] - v(int)[11020]
set swing4 = "$&drop"

* Fit a line through the swings and take the largest distance from it
let x = vector(5)
let x[0] = 1
let x[1] = 2.5
let x[2] = 5
let x[3] = 7.5
let x[4] = 10
let swing = vector(5)
let swing[0] = $swing0
let swing[1] = $swing1
let swing[2] = $swing2
let swing[3] = $swing3
let swing[4] = $swing4
let slope = (mean(x * swing) - mean(x) * mean(swing)) / (mean(x * x) - mean(x) * mean(x))
let offset = mean(swing) - slope * mean(x)
let inl = vecmax(abs(swing - offset - slope * x)) / swing[4] * 100
let low = swing[0]
let high = swing[4]
let gain = slope * 1000
echo "transfer_inl_pct = $&inl"
echo "swing_1n_v = $&low"
echo "swing_10n_v = $&high"
echo "slope_mv_per_na = $&gain"
.endc
.end
