* ==============================================================================================
* rbs_boostdrv.spice  boost driver of the column headers
* ==============================================================================================
.subckt rbs_boostdrv BOOST PDA GLO GHI VDD VDD2 VSS

* PMOS that are off in standby (GLO = 0, GHI = VDD2) with a full rail across them are at
* L >= 0.2.

* --- isolation (VDD) --------------------------------------------------------------------------
* BOOST enters only a NAND with PDAB, so with PDA high any BOOST level reads as no boost and
* draws nothing.
* PDAB: untimed, as PDA leads the periphery switch by ~1 ns
XPDN   PDAB  PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP   PDAB  PDA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BIB = NAND(BOOST, PDAB)
XIN1   BIB   BOOST IX    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2   IX    PDAB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1   BIB   BOOST VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2   BIB   PDAB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BON = BOOST * PDAB, high only during a read
XBN    BON   BIB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP    BON   BIB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- level shift (VDD2) -----------------------------------------------------------------------
* LA = NOT BON, no boost while high. BON's high level leaves the PMOS 0.1-0.5 V below its
* threshold, so this inverter shifts the level without a latch to flip. L = 0.5 holds its
* current during a read under 5 nA (ff_hot) and still restores LA well inside the low phase.
XLAP   LA    BON   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLAN   LA    BON   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* VDD-side default: with VDD absent XDP, gated by VDD itself, holds LA high whatever BON does,
* which forces the whole no-boost state. With VDD up its gate sits 0.1-0.5 V below its source.
XDP    LA    VDD   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* LB = NOT LA, boost while high; LA and LB each load only two driver gates
XLBP   LB    LA    VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLBN   LB    LA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* --- break-before-make drivers (VDD2) ---------------------------------------------------------
* GLO rises on LA; it falls only through a stack that GHI, back high, opens. While LA is up and
* GHI still low, GLO floats high for the few 100 ps of the GHI edge, so no PMOS gated by GHI
* loads that line. 3 um lifts the GLO line (~45 fF) to 90 % 0.45 ns after BOOST (tt); the
* stack's fall is untimed.
XGLP   GLO   LA    VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGLN1  GLO   LA    GX    VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XGLN2  GX    GHI   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* GHI falls only through a stack that GLO, once up, opens, and floats high while LB is up and
* GLO still low. The 2 um stack takes the GHI line (~80 fF) to 10 % 0.6 ns after BOOST (tt);
* the pull-up's return is untimed.
XGHP   GHI   LB    VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGHN1  GHI   GLO   HX    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGHN2  HX    LB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rbs_boostdrv
