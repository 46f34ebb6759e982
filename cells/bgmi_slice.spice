* BGMI slice: one row half and one pixel, wired as in the tile

.subckt bgmi_slice IN INT COL SELB RSTB IBIAS VCOM VRST VDD VSS
XRH VCOM IBIAS SELB SEL VZ VBP VCP VCN VBN VCASN VDD VSS bgmi_rowhalf
XPIX IN INT COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS bgmi_pixel
.ends bgmi_slice
