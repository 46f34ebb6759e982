* BGMI pixel

.subckt bgmi_pixel IN INT COL SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD VSS

* folded cascode half of the amplifier
XMA1 FOLD IN VZ VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=12 nf=1
XMA2A FOLD VBP P2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1
XMA2B P2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1
XMA3 AOUT VCP FOLD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1
XMA4 AOUT VCN NCAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
XMA5A NCAS VBN N5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1
XMA5B N5 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1

* compensation, a MIM so that its value does not follow AOUT
XCC AOUT VSS sky130_fd_pr__cap_mim_m3_2 w=19 l=19

* injection transistor in its own n-well on IN
XMI DIN AOUT IN IN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1

* mirror input side
XMN3 DIN VCASN X1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1
XMN1A X1 DIN S1A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN1B S1A DIN S1B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN1C S1B DIN S1C VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN1D S1C DIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1

* mirror output side
XMN4 INT VCASN X2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1
XMN2A X2 DIN S2A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN2B S2A DIN S2B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN2C S2B DIN S2C VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1
XMN2D S2C DIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 nf=1

* integrator, top plate on VSS to shield INT from the pad
XCINT VSS INT sky130_fd_pr__cap_mim_m3_1 w=23 l=20

* reset switch, long so that it stays on when cold and leaks little when hot
XMRS INT RSTB VRST VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3 nf=1

* native follower, its row-select switch in series with the source, and a
* pull-up that holds the source at VDD while the row is not selected, so
* that the follower is off and the steps of COL do not reach INT
XMSF VDD INT SFS VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1
XMSEL SFS SEL COL VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=2
XMSPU SFS SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1

.ends bgmi_pixel
