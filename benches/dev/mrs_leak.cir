* Reset switch leakage into INT, ff

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vsup=1.14

* Lower gmin from 1 pS, because that shunt alone passes about 0.7 pA at INT = 0.45 V
* and would hide the standard-threshold switch.
.option gmin=1e-15

* Hold reset off with VRST at its level
VDD VDD 0 {vsup}
VRST VRST 0 0.95
VRSTB RSTB 0 {vsup}
VINT INT 0 0.95

* Sense each candidate switch
VLVT INT DLVT 0
VSVT INT DSVT 0
VPIX INT DPIX 0
XLVT DLVT RSTB VRST VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1
XSVT DSVT RSTB VRST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
XPIX DPIX RSTB VRST VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3 nf=1

.control
set num_threads=1

* Sweep INT at 85 C
option temp=85
dc vint 0.95 0.45 -0.01
let lvt = abs(i(vlvt))
let svt = abs(i(vsvt))
let pix = abs(i(vpix))
meas dc lvt_85 max lvt
meas dc svt_85 max svt
meas dc pix_85 max pix

* Sweep INT at 27 C
option temp=27
dc vint 0.95 0.45 -0.01
let lvt = abs(i(vlvt))
let svt = abs(i(vsvt))
meas dc lvt_27 max lvt
meas dc svt_27 max svt
.endc
.end
