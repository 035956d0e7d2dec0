* ==============================================================================================
* rbs_boostdrv.spice  boost driver of the column headers
* ==============================================================================================
.subckt rbs_boostdrv BOOST PDA GLO GHI VDD VDD2 VSS

* PMOS that are off in standby (GLO = 0, GHI = VDD2) with a full rail across them are at
* L >= 0.2.

* --- isolation (VDD) --------------------------------------------------------------------------
* BOOST enters only gates in series with a PDAB-gated NMOS, so with PDA high any BOOST level reads
* as no boost and draws nothing.
* PDAB: untimed, as PDA leads the periphery switch by ~1 ns
XPDN   PDAB  PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP   PDAB  PDA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BIB = NAND(BOOST, PDAB): its fall turns XMB off as LB must rise, ~60 ps at ss_cold
XIN1   BIB   BOOST IX    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2   IX    PDAB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIP1   BIB   BOOST VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIP2   BIB   PDAB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- level shifter (VDD2) ---------------------------------------------------------------------
* LA pull-down stack (BOOST, PDAB): first edge of the boost path, ~0.1 ns to the GLO NAND
* threshold
XMA1   LA    BOOST MX    VSS  sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMA2   MX    PDAB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* LB pull-down: overpowers XPB at the return
XMB    LB    BIB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* XPA restores LA after a read, untimed
XPA    LA    LB    VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XPB raises LB, which qualifies the GHI fall: LB must be up before GLO is
XPB    LB    LA    VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=3.0 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* VDD2-side default: with VDD absent XDP, gated by VDD itself, pulls LA up and XDN then pulls LB
* down, which forces the whole no-boost state. Gated by VSS at L = 16 it lost to XPB on a 100 ns
* VDD2 ramp and the shifter came up boosting (CSUP at VDD2, 1.7 mA into the absent VDD at ff_hot).
* With VDD up its gate sits 0.1-0.5 V below its source, so it draws current only during a read.
XDP    LA    VDD   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN    LB    LA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- break-before-make drivers (VDD2) ---------------------------------------------------------
* GLO = NAND(LA, GHI): the LA pull-up charges the GLO line (~40 fF) in ~0.15 ns at ss_cold; GLO
* falls only once GHI is back high. The weak NMOS stack does not fight the pull-up as LA falls.
XGLP1  GLO   LA    VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGLP2  GLO   GHI   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGLN1  GLO   LA    GX    VSS  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGLN2  GX    GHI   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GHI = NAND(LB, GLO): falls only once GLO is up; the stack pulls the GHI line (~70 fF) below
* VDD2 - |Vtp| in ~0.15 ns; the LB pull-up is the return edge
XGHP1  GHI   LB    VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XGHP2  GHI   GLO   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGHN1  GHI   GLO   HX    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGHN2  HX    LB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rbs_boostdrv
