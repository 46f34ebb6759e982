* BGMI pixel, XMA1 with m=2

.subckt bgmi_pixel IN FOLD VZ VSS
XMA1 FOLD IN VZ VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1 m=2
.ends bgmi_pixel
