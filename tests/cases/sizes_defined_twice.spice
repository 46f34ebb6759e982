* BGMI pixel, the cell defined twice

.subckt bgmi_pixel IN FOLD VZ VSS
XMA1 FOLD IN VZ VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1
.ends bgmi_pixel

.SUBCKT BGMI_PIXEL IN FOLD VZ VSS
XMA1 FOLD IN VZ VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 nf=1
.ENDS BGMI_PIXEL
