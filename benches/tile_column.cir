* BGMI tile column crosstalk

* Set the supplies and row levels
VDD VDD 0 {vdd}
VSS VSS 0 0
VCOM VCOM 0 0.8
VRST VRST 0 0.95
VDET VDET 0 1.1
IB0 VDD IBIAS_0 10n
IB1 VDD IBIAS_1 10n
IB2 VDD IBIAS_2 10n
IB3 VDD IBIAS_3 10n
IB4 VDD IBIAS_4 10n
IB5 VDD IBIAS_5 10n
IB6 VDD IBIAS_6 10n
IB7 VDD IBIAS_7 10n

* Model the detector
.subckt detector IN VDET idet=0
IDET VDET IN {idet}
RDET VDET IN 1G
CDET VDET IN 0.5p
.ends detector

* Drive the detectors. Row 2 runs at 10 nA and is read near the floor, row 4
* runs at 1 nA, and row 3 is the neighbour read just before row 4. The
* control block sets the levels of row 3 and of rows 0, 1 and 5 to 7.
.param ineighbour=0 vneighbour=0.95 iother=0 vother=0.95 hold=1
XD0_0 IN_0_0 VDET detector idet={iother}
XD0_1 IN_0_1 VDET detector idet={iother}
XD0_2 IN_0_2 VDET detector idet={iother}
XD0_3 IN_0_3 VDET detector idet={iother}
XD0_4 IN_0_4 VDET detector idet={iother}
XD0_5 IN_0_5 VDET detector idet={iother}
XD0_6 IN_0_6 VDET detector idet={iother}
XD0_7 IN_0_7 VDET detector idet={iother}
XD1_0 IN_1_0 VDET detector idet={iother}
XD1_1 IN_1_1 VDET detector idet={iother}
XD1_2 IN_1_2 VDET detector idet={iother}
XD1_3 IN_1_3 VDET detector idet={iother}
XD1_4 IN_1_4 VDET detector idet={iother}
XD1_5 IN_1_5 VDET detector idet={iother}
XD1_6 IN_1_6 VDET detector idet={iother}
XD1_7 IN_1_7 VDET detector idet={iother}
XD2_0 IN_2_0 VDET detector idet=10n
XD2_1 IN_2_1 VDET detector idet=10n
XD2_2 IN_2_2 VDET detector idet=10n
XD2_3 IN_2_3 VDET detector idet=10n
XD2_4 IN_2_4 VDET detector idet=10n
XD2_5 IN_2_5 VDET detector idet=10n
XD2_6 IN_2_6 VDET detector idet=10n
XD2_7 IN_2_7 VDET detector idet=10n
XD3_0 IN_3_0 VDET detector idet={ineighbour}
XD3_1 IN_3_1 VDET detector idet={ineighbour}
XD3_2 IN_3_2 VDET detector idet={ineighbour}
XD3_3 IN_3_3 VDET detector idet={ineighbour}
XD3_4 IN_3_4 VDET detector idet={ineighbour}
XD3_5 IN_3_5 VDET detector idet={ineighbour}
XD3_6 IN_3_6 VDET detector idet={ineighbour}
XD3_7 IN_3_7 VDET detector idet={ineighbour}
XD4_0 IN_4_0 VDET detector idet=1n
XD4_1 IN_4_1 VDET detector idet=1n
XD4_2 IN_4_2 VDET detector idet=1n
XD4_3 IN_4_3 VDET detector idet=1n
XD4_4 IN_4_4 VDET detector idet=1n
XD4_5 IN_4_5 VDET detector idet=1n
XD4_6 IN_4_6 VDET detector idet=1n
XD4_7 IN_4_7 VDET detector idet=1n
XD5_0 IN_5_0 VDET detector idet={iother}
XD5_1 IN_5_1 VDET detector idet={iother}
XD5_2 IN_5_2 VDET detector idet={iother}
XD5_3 IN_5_3 VDET detector idet={iother}
XD5_4 IN_5_4 VDET detector idet={iother}
XD5_5 IN_5_5 VDET detector idet={iother}
XD5_6 IN_5_6 VDET detector idet={iother}
XD5_7 IN_5_7 VDET detector idet={iother}
XD6_0 IN_6_0 VDET detector idet={iother}
XD6_1 IN_6_1 VDET detector idet={iother}
XD6_2 IN_6_2 VDET detector idet={iother}
XD6_3 IN_6_3 VDET detector idet={iother}
XD6_4 IN_6_4 VDET detector idet={iother}
XD6_5 IN_6_5 VDET detector idet={iother}
XD6_6 IN_6_6 VDET detector idet={iother}
XD6_7 IN_6_7 VDET detector idet={iother}
XD7_0 IN_7_0 VDET detector idet={iother}
XD7_1 IN_7_1 VDET detector idet={iother}
XD7_2 IN_7_2 VDET detector idet={iother}
XD7_3 IN_7_3 VDET detector idet={iother}
XD7_4 IN_7_4 VDET detector idet={iother}
XD7_5 IN_7_5 VDET detector idet={iother}
XD7_6 IN_7_6 VDET detector idet={iother}
XD7_7 IN_7_7 VDET detector idet={iother}

* Start INT of every row but row 4, which is in reset
.ic v(xdut.int_0_0)={vother} v(xdut.int_0_1)={vother} v(xdut.int_0_2)={vother} v(xdut.int_0_3)={vother}
+ v(xdut.int_0_4)={vother} v(xdut.int_0_5)={vother} v(xdut.int_0_6)={vother} v(xdut.int_0_7)={vother}
.ic v(xdut.int_1_0)={vother} v(xdut.int_1_1)={vother} v(xdut.int_1_2)={vother} v(xdut.int_1_3)={vother}
+ v(xdut.int_1_4)={vother} v(xdut.int_1_5)={vother} v(xdut.int_1_6)={vother} v(xdut.int_1_7)={vother}
.ic v(xdut.int_2_0)=0.49 v(xdut.int_2_1)=0.49 v(xdut.int_2_2)=0.49 v(xdut.int_2_3)=0.49
+ v(xdut.int_2_4)=0.49 v(xdut.int_2_5)=0.49 v(xdut.int_2_6)=0.49 v(xdut.int_2_7)=0.49
.ic v(xdut.int_3_0)={vneighbour} v(xdut.int_3_1)={vneighbour} v(xdut.int_3_2)={vneighbour} v(xdut.int_3_3)={vneighbour}
+ v(xdut.int_3_4)={vneighbour} v(xdut.int_3_5)={vneighbour} v(xdut.int_3_6)={vneighbour} v(xdut.int_3_7)={vneighbour}
.ic v(xdut.int_5_0)={vother} v(xdut.int_5_1)={vother} v(xdut.int_5_2)={vother} v(xdut.int_5_3)={vother}
+ v(xdut.int_5_4)={vother} v(xdut.int_5_5)={vother} v(xdut.int_5_6)={vother} v(xdut.int_5_7)={vother}
.ic v(xdut.int_6_0)={vother} v(xdut.int_6_1)={vother} v(xdut.int_6_2)={vother} v(xdut.int_6_3)={vother}
+ v(xdut.int_6_4)={vother} v(xdut.int_6_5)={vother} v(xdut.int_6_6)={vother} v(xdut.int_6_7)={vother}
.ic v(xdut.int_7_0)={vother} v(xdut.int_7_1)={vother} v(xdut.int_7_2)={vother} v(xdut.int_7_3)={vother}
+ v(xdut.int_7_4)={vother} v(xdut.int_7_5)={vother} v(xdut.int_7_6)={vother} v(xdut.int_7_7)={vother}

* Release row 4 at the end of its slot. The operating point stands in for its
* reset, so the slot keeps only its last 0.5 us.
VSELB4 SELB_4 0 pwl(0 0 0.5u 0 0.51u {vdd} 47.4u {vdd} 47.41u 0)
VRSTB4 RSTB_4 0 pwl(0 0 0.4u 0 0.41u {vdd})

* Read and reset row 2. Its slot runs on to 40.7 us in place of the slots
* of rows 5 to 7, 0 and 1, so that COL sits at a reset level until row 3.
VSELB2 SELB_2 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0 40.7u 0 40.71u {vdd})
VRSTB2 RSTB_2 0 pwl(0 {vdd} 3.5u {vdd} 3.51u 0 40.6u 0 40.61u {vdd})

* Read and reset row 3, then select row 4 for its read at 50.4 us
VSELB3 SELB_3 0 pwl(0 {vdd} 40.7u {vdd} 40.71u 0 47.4u 0 47.41u {vdd})
VRSTB3 RSTB_3 0 pwl(0 {vdd} 43.7u {vdd} 43.71u 0 47.3u 0 47.31u {vdd})

* Deselect the other rows, held in reset while hold is 1
VSELB0 SELB_0 0 {vdd}
VRSTB0 RSTB_0 0 {(1 - hold) * vdd}
VSELB1 SELB_1 0 {vdd}
VRSTB1 RSTB_1 0 {(1 - hold) * vdd}
VSELB5 SELB_5 0 {vdd}
VRSTB5 RSTB_5 0 {(1 - hold) * vdd}
VSELB6 SELB_6 0 {vdd}
VRSTB6 RSTB_6 0 {(1 - hold) * vdd}
VSELB7 SELB_7 0 {vdd}
VRSTB7 RSTB_7 0 {(1 - hold) * vdd}

XDUT IN_0_0 IN_0_1 IN_0_2 IN_0_3 IN_0_4 IN_0_5 IN_0_6 IN_0_7
+ IN_1_0 IN_1_1 IN_1_2 IN_1_3 IN_1_4 IN_1_5 IN_1_6 IN_1_7
+ IN_2_0 IN_2_1 IN_2_2 IN_2_3 IN_2_4 IN_2_5 IN_2_6 IN_2_7
+ IN_3_0 IN_3_1 IN_3_2 IN_3_3 IN_3_4 IN_3_5 IN_3_6 IN_3_7
+ IN_4_0 IN_4_1 IN_4_2 IN_4_3 IN_4_4 IN_4_5 IN_4_6 IN_4_7
+ IN_5_0 IN_5_1 IN_5_2 IN_5_3 IN_5_4 IN_5_5 IN_5_6 IN_5_7
+ IN_6_0 IN_6_1 IN_6_2 IN_6_3 IN_6_4 IN_6_5 IN_6_6 IN_6_7
+ IN_7_0 IN_7_1 IN_7_2 IN_7_3 IN_7_4 IN_7_5 IN_7_6 IN_7_7
+ COL_0 COL_1 COL_2 COL_3 COL_4 COL_5 COL_6 COL_7
+ SELB_0 SELB_1 SELB_2 SELB_3 SELB_4 SELB_5 SELB_6 SELB_7
+ RSTB_0 RSTB_1 RSTB_2 RSTB_3 RSTB_4 RSTB_5 RSTB_6 RSTB_7
+ IBIAS_0 IBIAS_1 IBIAS_2 IBIAS_3 IBIAS_4 IBIAS_5 IBIAS_6 IBIAS_7
+ VCOM VRST VDD VSS bgmi_tile

* Load each column with 0.5 uA and 2 pF. A row is selected at every instant
* of the run, so the sinks stay on.
VBENCH VB 0 1.8
ICOL VB CG 0.5u
XCD CG CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS0 COL_0 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS1 COL_1 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS2 COL_2 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS3 COL_3 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS4 COL_4 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS5 COL_5 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS6 COL_6 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
XCS7 COL_7 CG 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1
CCOL0 COL_0 0 2p
CCOL1 COL_1 0 2p
CCOL2 COL_2 0 2p
CCOL3 COL_3 0 2p
CCOL4 COL_4 0 2p
CCOL5 COL_5 0 2p
CCOL6 COL_6 0 2p
CCOL7 COL_7 0 2p

* Loose tolerances and KLU keep a corner near two minutes. A run at reltol
* 1e-6 and vntol 1e-9 with 20 ns steps moves the figures by under 1 uV.
.option reltol=1e-4 vntol=1e-7 abstol=1e-14 method=gear klu

.control
set num_threads=1
save v(col_0) v(col_1) v(col_2) v(col_3) v(col_4) v(col_5) v(col_6) v(col_7) v(xdut.int_2_0)

* Set the passes: dark neighbour and the others in reset, bright neighbour
* and the others in reset, then neighbour and others at the floor. The last
* pass ends after row 2's read.
setplot const
compose ineighbours values 0 10n 10n
compose vneighbours values 0.95 0.89 0.49
compose iothers values 0 0 10n
compose vothers values 0.95 0.95 0.49
compose holds values 1 1 0
compose stops values 50.4u 50.4u 3.6u
let floor = vector(24)
let pixel = vector(16)
let level = vector(3)

* Run each pass
let pass = 0
while pass < 3
  let value = ineighbours[pass]
  alterparam ineighbour = $&value
  let value = vneighbours[pass]
  alterparam vneighbour = $&value
  let value = iothers[pass]
  alterparam iother = $&value
  let value = vothers[pass]
  alterparam vother = $&value
  let value = holds[pass]
  alterparam hold = $&value
  reset
  let stop = stops[pass]
  tran 10n $&stop 0 100n

  * Read row 2 at 3.5 us and row 4 at 50.4 us
  linearize v(col_0) v(col_1) v(col_2) v(col_3) v(col_4) v(col_5) v(col_6) v(col_7) v(xdut.int_2_0)
  foreach c 0 1 2 3 4 5 6 7
    let floor[8 * pass + $c] = v(col_$c)[350]
    if pass < 2
      let pixel[8 * pass + $c] = v(col_$c)[5040]
    end
  end
  let level[pass] = v(xdut.int_2_0)[350]
  echo "column: pass $&pass of 3 done"
  let pass = pass + 1
end
print floor pixel

* Compare the passes column by column
let xtalk = abs(floor[0,7] - floor[16,23]) * 1000
let seq = abs(pixel[8,15] - pixel[0,7]) * 1000
let xtalkworst = vecmax(xtalk)
let seqworst = vecmax(seq)
let xtalkcolumn = 0
let seqcolumn = 0
let c = 0
while c < 8
  if xtalk[c] = xtalkworst
    let xtalkcolumn = c
  end
  if seq[c] = seqworst
    let seqcolumn = c
  end
  let c = c + 1
end

* Report the worst columns and the floor pixel's INT at its read
let floorint = level[0]
echo "col_xtalk_mv = $&xtalkworst"
echo "col_xtalk_column = $&xtalkcolumn"
echo "xtalk_seq_mv = $&seqworst"
echo "xtalk_seq_column = $&seqcolumn"
echo "floor_int_v = $&floorint"
.endc
.end
