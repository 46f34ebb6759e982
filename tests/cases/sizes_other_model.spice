* BGMI pixel, XMA1 on a model outside the PDK

.subckt bgmi_pixel IN FOLD VZ VSS
XMA1 FOLD IN VZ VSS nokit_nfet_01v8_lvt w=0.42 l=8 nf=1
.ends bgmi_pixel
