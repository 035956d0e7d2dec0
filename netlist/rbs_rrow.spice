* ==============================================================================================
* rbs_rrow.spice  replica row driver, reads only
* ==============================================================================================
.subckt rbs_rrow WLEN RD TRIPB PDA RWLB VDD VSS

* RWLB = NAND(WLEN, RD, TRIPB) in one stage on VDD, so that the replica cells open ahead of the
* decoder's rows (ENB, row gate, WLB driver) and TRIPB shuts them at once. Opening the replica
* early narrows WLEN, and the farthest column's word line with it.
* 3-stack N 2.0 pulls RWLB (~7 fF of wire and four cells) down in ~50 ps at tt
XNR0 RWLB WLEN  rn1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR1 rn1  RD    rn2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR2 rn2  PDAB  rn3 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR3 rn3  TRIPB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TRIPB's pull-up is the shut edge; the others only restore RWLB after the access
XPR0 RWLB WLEN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPR1 RWLB RD    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPR2 RWLB PDAB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPR3 RWLB TRIPB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* always-on PDAB: PDA holds RWLB high through power-down whatever the VDDP inputs do
XPDN PDAB PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP PDAB PDA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rbs_rrow
