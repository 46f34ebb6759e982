* Reset switch conductance near zero VDS, ss

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vsup=1.14

* Hold reset on with INT near VRST
VDD VDD 0 {vsup}
VRST VRST 0 0.95
VRSTB RSTB 0 0
VINT INT 0 0.95

* Sense each candidate switch
VSVT INT DSVT 0
VPIX INT DPIX 0
XSVT DSVT RSTB VRST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
XPIX DPIX RSTB VRST VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3 nf=1

.control
set num_threads=1

* Step INT by 10 mV about VRST at -40 C
option temp=-40
dc vint 0.94 0.96 0.01
let svt = abs(i(vsvt)[2] - i(vsvt)[0]) / 0.02
let pix = abs(i(vpix)[2] - i(vpix)[0]) / 0.02
echo "svt_m40 = $&svt"
echo "pix_m40 = $&pix"
.endc
.end
