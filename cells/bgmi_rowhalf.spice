* BGMI row half

.subckt bgmi_rowhalf VCOM IBIAS SELB SEL VZ VBP VCP VCN VBN VCASN VDD VSS

* reference: IBIAS into an n-diode, copied onto a p-diode
XMR0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1
XMR1 PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1
XMRP PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1

* VBN: a replica of MA5 fed by a twentieth of the reference
XMFN VBN PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1
XMDBNA VBN VBN DBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1
XMDBNB DBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1

* VBP: a replica of MA2 at twice MA5's current
XMFPA VBP VBN FP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 nf=2
XMFPB FP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 nf=2
XMDBPA VBP VBP DBP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1
XMDBPB DBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1

* VCN and VCP: weak cascode replicas at the reference current, so that
* MA5 and MA2 keep about 0.13 V across them
XMFCN VCN PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
XMDCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1
XMFCP VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1
XMDCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1

* VCASN: a long diode at four times the reference, about 0.2 V above MN3's gate
XMFCA VCASN PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1
XMDCAA VCASN VCASN CAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1
XMDCAB CAS VCASN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1

* flipped voltage follower: a replica of MA1 at twice its current makes VZ,
* and a long thick-oxide sink takes the row's current while keeping FX
* high enough for the replica to stay saturated at ff and 85 C. The sink
* carries about 0.7 nA for each pixel plus 1.2 nA, 7 nA for the tile's 8
* pixels. For a row of N pixels widen MSINK to 0.42 um x N/8 (as fingers),
* so that FX stays where it is; the bias branches do not change with the
* row length.
XMFXA FX VBP FXS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1
XMFXB FXS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1
XMREP FX VCOM VZ VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=12 nf=2
XMSINK VZ FX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16 nf=1

* FX is the follower's dominant pole. Without this capacitor the loop
* rings or oscillates at tt and ff, with 1 pixel and with 8.
XCFX VSS FX sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* row select: SEL, the inverse of SELB, drives the row's select switches
* and source pull-ups, so that the row keeps one active-low select input
XMSIP SEL SELB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XMSIN SEL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1

.ends bgmi_rowhalf
