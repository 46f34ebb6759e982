* BGMI pixel, a subcircuit nested inside the cell

.subckt bgmi_pixel IN FOLD VZ VSS
XMA1 FOLD IN VZ VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1
.subckt bgmi_extra A VSS
XMX1 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
.ends bgmi_extra
.ends bgmi_pixel
