* Row half stand-in

* Holds ideal elements (behavioural sources and an ideal buffer), so it is for
* development benches only and is never a signed-off block.

.subckt rowstub VCOM VZ VBP VCP VCN VBN VCASN VDD VSS
+ irep=0.5n ibp=1n ibn=0.5n icas=10n vshp=0.15 vshn=0.15 vshc=0.2

* Replicate MA1 with its drain at the fold level
XMR RD VCOM VZR VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=12 nf=1
IREP VZR VSS {irep}
BRD RD VSS V=V(VDD)-vshp

* Buffer VZ in place of the flipped voltage follower
EVZ VZ VSS VZR VSS 1

* Bias the fold source and the output sink
XDBPA VBP VBP DBP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1
XDBPB DBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1
IBP VBP VSS {ibp}
XDBNA VBN VBN DBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1
XDBNB DBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1
IBN VDD VBN {ibn}

* Bias the cascodes from diodes on level shifts
BSP SP VSS V=V(VDD)-vshp
XDCP VCP VCP SP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1
ICP VCP VSS {ibp-irep}
VSN SN VSS {vshn}
XDCN VCN VCN SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1
ICN VDD VCN {ibn}
VSC SC VSS {vshc}
XDCA VCASN VCASN SC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
ICA VDD VCASN {icas}

.ends rowstub
