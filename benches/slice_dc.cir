* BGMI slice dc: input resistance, detector bias error, integration current

* Supplies and row levels
VDD VDD 0 {vdd}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
IBIAS VDD IBIAS 10n

* Detector
VDET VDET 0 1.1
IDET VDET IN 10n
RDET VDET IN 1G

* Pixel out of reset and unselected, with INT held by a source
VRSTB RSTB 0 {vdd}
VSELB SELB 0 {vdd}
VINT INT 0 0.7
XDUT IN INT COL SELB RSTB IBIAS VCOM VRST VDD VSS bgmi_slice
RCOL COL 0 1G

* Rin is a 2 uV step at IN, so Newton must stop well below it
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1

* Input resistance from 9.9 nA to 10.1 nA
dc idet 9.9n 10.1n 0.1n
let rin = (v(in)[2] - v(in)[0]) / 0.2n / 1k
let offset = (v(in)[1] - v(vcom)[1]) * 1000
set rin = "$&rin"
set offset = "$&offset"
let bias10 = abs(offset)
set bias10 = "$&bias10"

* Integration current at INT = 0.45 V and 0.95 V
dc vint 0.45 0.95 0.5
let iflat = abs(i(vint)[0] / i(vint)[1] - 1) * 100
let biasint = vecmax(abs(v(in) - v(vcom))) * 1000
set iflat = "$&iflat"
set biasint = "$&biasint"

* Bias error at 1 nA, the bottom of the input range
alter idet dc = 1n
op
let bias = abs(v(in) - v(vcom)) * 1000
if $bias10 > bias
  let bias = $bias10
end
if $biasint > bias
  let bias = $biasint
end

echo "rin_kohm = $rin"
echo "bias_err_mv = $&bias"
echo "iflat_pct = $iflat"
echo "offset_mv = $offset"
.endc
.end
