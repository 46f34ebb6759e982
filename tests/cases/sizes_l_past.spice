* BGMI pixel, XMA1 L 0.11 % above the sizes file

.subckt bgmi_pixel IN FOLD VZ VSS
XMA1 FOLD IN VZ VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8.009 nf=1
.ends bgmi_pixel
