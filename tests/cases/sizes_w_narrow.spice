* BGMI pixel, XMA1 W 0.11 % below the sizes file

.subckt bgmi_pixel IN FOLD VZ VSS
XMA1 FOLD IN VZ VSS sky130_fd_pr__nfet_01v8_lvt w=0.41953 l=8 nf=1
.ends bgmi_pixel
