* Unselected pixel leakage into the column, ss

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/bgmi_pixel.spice
.include rowstub.spice
.param vsup=1.14

* Lower gmin from 1 pS, which alone would pass 0.4 nA at COL = 0.4 V
.option gmin=1e-15

* Set the supplies and the row bias
VDD VDD 0 {vsup}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
VDET VDET 0 1.1
XROW VCOM VZ VBP VCP VCN VBN VCASN VDD VSS rowstub
IDET VDET IN 10n
RDET VDET IN 1G

* Hold the pixel out of reset and unselected with INT at the reset level,
* and sweep the column under it
VSEL SEL 0 0
VRSTB RSTB 0 {vsup}
VINT INT 0 0.95
VCOL COL 0 0.4
X1 IN INT COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel

.control
set num_threads=1

* Sweep the column at 85 C and at 27 C
foreach temperature 85 27
  option temp=$temperature
  dc vcol 0.15 0.5 0.05
  let leak = i(vcol)
  meas dc leak_020_{$temperature} find leak at=0.2
  meas dc leak_030_{$temperature} find leak at=0.3
  meas dc leak_035_{$temperature} find leak at=0.35
end
.endc
.end
