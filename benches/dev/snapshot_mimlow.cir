* Snapshot readout at 10 nA, low MIM corner

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ll
.include ../../cells/bgmi_pixel.spice
.include rowstub.spice
.include colsink.spice
.temp 27
.param vsup=1.2

* Set the supplies and the row bias
VDD VDD 0 {vsup}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
VDET VDET 0 1.1
XROW VCOM VZ VBP VCP VCN VBN VCASN VDD VSS rowstub

* Drive the detector at 10 nA
IDET VDET IN 10n
RDET VDET IN 1G
CDET VDET IN 0.5p

* Select the pixel and release reset at 2 us
VSEL SEL 0 {vsup}
VRSTB RSTB 0 pwl(0 0 2u 0 2.01u {vsup})
X1 IN INT COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel

* Load the column
VEN EN 0 1
XSINK COL EN VDD VSS colsink
CCOL COL 0 2p

.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
.nodeset v(x1.aout)=0.5 v(in)=0.8 v(x1.din)=0.5

* Read INT and COL 50 us and 64 us after the release
.meas tran int_50 find v(int) at=52u
.meas tran int_64 find v(int) at=66u
.meas tran col_50 find v(col) at=52u
.meas tran col_64 find v(col) at=66u
.meas tran t_int_025 when v(int)=0.25 fall=1

.control
set num_threads=1
save v(int) v(col)
tran 20n 70u 0 50n

* Quit here, because batch mode would otherwise print every .meas a second time
quit
.endc
.end
