* BGMI pixel, upper case, suffixes and continuation lines

.SUBCKT BGMI_PIXEL IN INT COL SELB RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS
+ 

XMA1 FOLD IN VZ VSS sky130_fd_pr__nfet_01v8_lvt W=0.42u L=8u NF=1
XMA2 FOLD VBP VDD VDD SKY130_FD_PR__PFET_01V8_LVT
+ W = 420n
* a comment inside a continued line
+ L = 8 nf = 1
xma3 AOUT VCP FOLD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 $ inline comment
XMA4 AOUT VCN NCAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ; inline comment
XMA5 NCAS VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=.42 l=8e0 nf=1
XCC AOUT VSS sky130_fd_pr__cap_mim_m3_2 w=17 l=0.017m
XMI DIN AOUT IN IN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
XMN3 DIN VCASN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
XMN1A X1 DIN S1A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN1B S1A DIN S1B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN1C S1B DIN S1C VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN1D S1C DIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN4 INT VCASN X2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
XMN2A X2 DIN S2A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN2B S2A DIN S2B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN2C S2B DIN S2C VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN2D S2C DIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XCINT VSS INT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMRS INT RSTB VRST VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1
XMSF SFD INT COL VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1
XMSEL SFD SELB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1

.ENDS BGMI_PIXEL
