* ==============================================================================================
* rbs_wdrv.spice  write driver of one column
* ==============================================================================================
.subckt rbs_wdrv D BMR WDEN BL BLB VDDP VSS

* data complement: drives one NOR2 input; minimum
XPI DB D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI DB D VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable NAND2: WDEN is shared by 16 columns, so its input is kept small (0.84 N in the 2-stack,
* 0.84 P); ENB drives two NOR2 inputs (~5 fF)
XPE1 ENB WDEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPE2 ENB BMR  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE1 ENB WDEN e    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE2 e   BMR  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NOR2 to the BL pull-down: series PMOS 1.26 each (ENB next to the output, D settles first)
* raise GL into the ~3 fF pull-down gate in ~60 ps; NMOS minimum turns it off at the end of the
* write
XPL1 gl1 D   VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPL2 GL  ENB gl1  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNL1 GL  D   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL2 GL  ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR2 to the BLB pull-down: as the BL side
XPR1 gr1 DB  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPR2 GR  ENB gr1  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNR1 GR  DB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNR2 GR  ENB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bitline pull-downs: 1.5 um takes 25 fF from VDDP to ~0.1 V in ~0.1 ns, before the word line
* falls, and keeps the bitline near VSS against the cell's access device during the flip: write
* (WLB 50 % to the flipped node at 90 %) 0.29 ns at tt, 0.50 ns at sf_cold and ss_cold (no
* mismatch)
XNBL  BL  GL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNBLB BLB GR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends rbs_wdrv
