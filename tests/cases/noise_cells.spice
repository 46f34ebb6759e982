* Noise test slice, in the form of an extracted netlist
.subckt bgmi_slice IN INT COL SELB RSTB IBIAS VCOM VRST VDD VSS
X0 xpix_din xpix_aout IN IN sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 xpix_x1 vcasn xpix_din VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
X2 xpix_x2 vcasn INT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
X3 vz IN xpix_fold VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=12
X4 VRST RSTB INT VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=3
X5 VSS xrh_fx vz VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
X6 VSS INT sky130_fd_pr__cap_mim_m3_1 l=20 w=23
C0 INT VSS 1.5f
.ends bgmi_slice
