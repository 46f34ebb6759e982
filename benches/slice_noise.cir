* BGMI slice noise: floor at 1 nA, noise at 10 nA and the ramp's swing

* Supplies and row levels
VDD VDD 0 {vdd}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
IBIAS VDD IBIAS 10n

* Detector. Its source and shunt are noiseless here, so that the floor is
* the readout's own. The post script adds the detector's shot and shunt
* noise through the transfer to INT as separate figures.
VDET VDET 0 1.1
IDET VDET IN dc 1n ac 1
RDET VDET IN 1G noisy=0
CDET VDET IN 0.5p

* Rolling frame of the slice ramp for the transient, out of reset and
* unselected for the operating point and the small-signal runs
VRSTB RSTB 0 dc {vdd} pwl(0 0 6.59u 0 6.6u {vdd} 56.61u {vdd} 56.62u 0 60.19u 0 60.2u {vdd})
VSELB SELB 0 dc {vdd} pwl(0 0 6.7u 0 6.71u {vdd} 53.6u {vdd} 53.61u 0 60.3u 0 60.31u {vdd}
+ 107.2u {vdd} 107.21u 0)
VEN EN 0 dc 0 pwl(0 1 6.7u 1 6.71u 0 53.6u 0 53.61u 1 60.3u 1 60.31u 0 107.2u 0 107.21u 1)

XDUT IN INT COL SELB RSTB IBIAS VCOM VRST VDD VSS bgmi_slice

* INT is held at 0.7 V through the 0 V source VSENSE, whose current HSENSE
* turns into the output voltage of .noise. The holder is a noiseless 1 S
* transconductor rather than a source, so that the transient can release
* INT by setting its gain to 0.
VSENSE INT INTH 0
GHOLD INTH 0 INTH HREF 1
VHREF HREF 0 0.7
HSENSE ISENSE 0 VSENSE 1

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
set wr_singlescale
set wr_vecnames
option numdgt=7

* Output current noise at 1 nA and 10 nA, every device's share with it
alter idet dc = 1n
noise v(isense) idet dec 50 1 100meg 1
setplot previous
wrdata noise_1n.txt all
alter idet dc = 10n
noise v(isense) idet dec 50 1 100meg 1
setplot previous
wrdata noise_10n.txt onoise_spectrum

* Transfer from the detector to INT at 1 nA, which carries the detector's
* own noise
alter idet dc = 1n
ac dec 50 1 100meg
let transfer = mag(i(vsense))
wrdata transfer_1n.txt transfer

* Integration current at 1 nA, and the detector's current and shunt
op
let iint = -i(vsense) * 1e9
echo "iint_1n_na = $&iint"
let photo = @idet[dc] * 1e9
let shunt = @rdet[resistance] / 1e9
echo "det_current_na = $&photo"
echo "det_shunt_gohm = $&shunt"

* CINT as the whole capacitance of INT at 100 kHz, driven through the holder
alter idet acmag = 0
alter vhref acmag = 1
ac lin 1 100k 100k
let cint = -imag(i(vsense)) / (2 * pi * 100k) * 1e12
echo "cint_pf = $&cint"

* Integration current at 10 nA with INT held mid-window
alter idet dc = 10n
op
let iint = -i(vsense) * 1e9
echo "iint_10n_na = $&iint"

* Swing as the slice ramp measures it: window 2, from the release at
* 60.2 us to the read at 110.2 us, with INT released
alter @ghold[gain] = 0
tran 10n 110.21u 0 20n
linearize v(int)
let swing = v(int)[6020] - v(int)[11020]
echo "swing_v = $&swing"
.endc
.end
