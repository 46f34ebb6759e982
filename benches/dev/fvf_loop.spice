* Row half with 8 pixels, tt

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bgmi_pixel.spice
.include ../../build/benches/fvf_rowhalf.spice
.temp 27
.param vsup=1.2

* Set the supplies and the row
VDD VDD 0 {vsup}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
VDET VDET 0 1.1
IBIAS VDD IBIAS 10n
VSELB SELB 0 {vsup}
VRSTB RSTB 0 {vsup}
RCOL COL 0 1G
X1 VCOM IBIAS SELB SEL VZ VBP VCP VCN VBN VCASN VDD VSS bgmi_rowhalf

* Eight pixels at 10 nA with INT held mid-window
XP0 IN0 INT0 COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel
XP1 IN1 INT1 COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel
XP2 IN2 INT2 COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel
XP3 IN3 INT3 COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel
XP4 IN4 INT4 COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel
XP5 IN5 INT5 COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel
XP6 IN6 INT6 COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel
XP7 IN7 INT7 COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel
IDET0 VDET IN0 10n
IDET1 VDET IN1 10n
IDET2 VDET IN2 10n
IDET3 VDET IN3 10n
IDET4 VDET IN4 10n
IDET5 VDET IN5 10n
IDET6 VDET IN6 10n
IDET7 VDET IN7 10n
VINT0 INT0 0 0.7
VINT1 INT1 0 0.7
VINT2 INT2 0 0.7
VINT3 INT3 0 0.7
VINT4 INT4 0 0.7
VINT5 INT5 0 0.7
VINT6 INT6 0 0.7
VINT7 INT7 0 0.7

.option reltol=1e-6 vntol=1e-9 abstol=1e-15
