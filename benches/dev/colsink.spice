* Column sink

* Mirror 0.5 uA onto COL while EN is 1
.subckt colsink COL EN VDD VSS iload=0.5u
XCD CG CG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
ICOL VDD CG {iload}
BGATE CGS VSS V=V(CG)*V(EN)
XCS COL CGS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
.ends colsink
