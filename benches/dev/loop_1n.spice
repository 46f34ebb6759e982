* Pixel loop at 1 nA, tt

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/benches/loop_pixel.spice
.include rowstub.spice
.temp 27
.param vsup=1.2

* Set the supplies and the row bias
VDD VDD 0 {vsup}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
VDET VDET 0 1.1
XROW VCOM VZ VBP VCP VCN VBN VCASN VDD VSS rowstub

* Drive the detector at 1 nA with a unit ac current
IDET VDET IN dc 1n ac 1
RDET VDET IN 1G
CDET VDET IN 0.5p

* Hold INT mid-window with reset and select off
VSEL SEL 0 0
VRSTB RSTB 0 {vsup}
VINT INT 0 0.7
RCOL COL 0 1G
X1 IN INT COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel

.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.nodeset v(x1.aout)=0.5 v(in)=0.8 v(x1.din)=0.5
.end
