* BGMI slice input resistance by dc differencing, .tf and .ac

* Supplies and row levels
VDD VDD 0 {vdd}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
IBIAS VDD IBIAS 10n

* Detector at 10 nA with a unit ac current
VDET VDET 0 1.1
IDET VDET IN dc 10n ac 1
RDET VDET IN 1G

* Pixel out of reset and unselected, with INT held by a source
VRSTB RSTB 0 {vdd}
VSELB SELB 0 {vdd}
VINT INT 0 0.7
XDUT IN INT COL SELB RSTB IBIAS VCOM VRST VDD VSS bgmi_slice
RCOL COL 0 1G

.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1

* Run the three methods at ngspice's default gmin
dc idet 9.9n 10.1n 0.1n
let rin = (v(in)[2] - v(in)[0]) / 0.2n / 1k
set rdc = "$&rin"
tf v(in) idet
let rin = transfer_function / 1k
set rtf = "$&rin"
ac lin 1 1m 1m
let rin = mag(v(in)) / 1k
set rac = "$&rin"
echo "rin_dc_kohm = $rdc"
echo "rin_tf_kohm = $rtf"
echo "rin_ac_kohm = $rac"

* Run them again with gmin at 1e-15 S
option gmin=1e-15
dc idet 9.9n 10.1n 0.1n
let rin = (v(in)[2] - v(in)[0]) / 0.2n / 1k
set rdc = "$&rin"
tf v(in) idet
let rin = transfer_function / 1k
set rtf = "$&rin"
ac lin 1 1m 1m
let rin = mag(v(in)) / 1k
set rac = "$&rin"
echo "rin_dc_low_gmin_kohm = $rdc"
echo "rin_tf_low_gmin_kohm = $rtf"
echo "rin_ac_low_gmin_kohm = $rac"
.endc
.end
