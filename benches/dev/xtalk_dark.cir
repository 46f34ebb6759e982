* Column crosstalk, dark neighbour, tt

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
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

* Drive row 0 at 10 nA and row 1 at 1 nA
IDET0 VDET IN0 10n
RDET0 VDET IN0 1G
CDET0 VDET IN0 0.5p
IDET1 VDET IN1 1n
RDET1 VDET IN1 1G
CDET1 VDET IN1 0.5p

* Read row 0 with INT0 held at the reset level until 52 us
VSEL0 SEL0 0 pwl(0 {vsup} 52u {vsup} 52.01u 0)
VRSTB0 RSTB0 0 {vsup}
VINT0 INT0 0 0.95
X0 IN0 INT0 COL SEL0 RSTB0 VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel

* Release row 1 at 2 us and select it at 52 us
VSEL1 SEL1 0 pwl(0 0 52u 0 52.01u {vsup})
VRSTB1 RSTB1 0 pwl(0 0 2u 0 2.01u {vsup})
X1 IN1 INT1 COL SEL1 RSTB1 VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel

* Load the column
VEN EN 0 1
XSINK COL EN VDD VSS colsink
CCOL COL 0 2p

.option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
.nodeset v(x0.aout)=0.5 v(in0)=0.8 v(x0.din)=0.5 v(x1.aout)=0.6 v(in1)=0.8 v(x1.din)=0.4

* Read row 1 2 us after its select edge
.meas tran int1_54 find v(int1) at=54u
.meas tran col_54 find v(col) at=54u

.control
set num_threads=1
save v(int1) v(col)
tran 20n 56u 0 50n

* Quit here, because batch mode would otherwise print every .meas a second time
quit
.endc
.end
