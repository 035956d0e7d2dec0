* ==============================================================================================
* rbs_sa.spice  latch sense amplifier with always-on output latch
* ==============================================================================================
.subckt rbs_sa BL BLB SAE PDA Q VDDP VDD VSS

* --- sense latch (VDDP) -----------------------------------------------------------------------
* The pass devices cut the bitlines as SAE rises, before the tail conducts much.
* pass devices: their junctions and gates load the bitline; 16 kohm into ~6 fF follows it in
* ~0.1 ns
XPA    SN    SAE   BL    VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB    SNB   SAE   BLB   VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS pair sets the offset: sigma ~12 mV at 0.45 um2 (1.5 um gives 14 mV); a shorter L at the
* same area is no faster and adds offset
XN1    SN    SNB   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=1.8 l=0.25 ad=0.522 as=0.522 pd=4.18 ps=4.18
XN2    SNB   SN    TAIL  VSS  sky130_fd_pr__nfet_01v8 w=1.8 l=0.25 ad=0.522 as=0.522 pd=4.18 ps=4.18
* PMOS pair only restores the winner after the NMOS pair has decided
XP1    SN    SNB   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2    SNB   SN    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* No tail precharge: between reads TAIL floats up to one threshold below the latch nodes, which
* costs the bitlines less than a pull-up to VDDP and keeps a device off SAE. Wider tails buy
* ~15 ps a 0.25 um at ss_cold for 0.35 fF more on SAE.
XT     TAIL  SAE   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* --- output inverters (VDDP) ------------------------------------------------------------------
* OUTT = NOT SNB and OUTF = NOT SN; SAE qualifies them in the Q latch's gates, so no SAEB node
* swings on a read. Wide PMOS: the falling latch node turns it on late at cold.
XNT    OUTT  SNB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT    OUTT  SNB   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNF    OUTF  SN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF    OUTF  SN    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* --- isolation (always-on) --------------------------------------------------------------------
* the clamps only hold OUTT and OUTF at VSS while VDDP decays: they are already 0 when PDA rises
XCT    OUTT  PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF    OUTF  PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN    PDAB  PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP    PDAB  PDA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- output latch (VDD, always-on) ------------------------------------------------------------
* Always-on PMOS are at L >= 0.2: pfet_01v8 off current at ff_hot is 23 nA/um at L = 0.15 and
* 0.03 nA/um at L = 0.2.
* SAE enters the set and reset stacks beside PDAB. In power-down PDAB cuts both stacks and holds
* SETB high, so SAE, a VDDP signal, can sit at any level without a path through them.
* SETB = NAND(OUTT, SAE, PDAB) into the Q pull-up; OUTT, the late input, is next to SETB
XSN1   SETB  OUTT  SX1   VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSN2   SX1   SAE   SX2   VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSN3   SX2   PDAB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* SETB's rise at SAE's fall sets no timing: minimum pull-ups
XSP1   SETB  OUTT  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2   SETB  SAE   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3   SETB  PDAB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Q driver into a kit gate and ~10 fF of wire. The pull-up sets the access at ss_cold and sf_cold
* (about 28 uA/um at L = 0.2): 2.52 um gives Q in ~0.21 ns after SETB; 3 um buys 10 to 15 ps
* more for 1 fJ a read.
XQP    Q     SETB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* pull-down three high at 0.84 um still falls ahead of the rise at tt, ss_cold and sf_cold
XQN1   Q     OUTF  RX1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN2   RX1   SAE   RX2   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN3   RX2   PDAB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* keeper: minimum devices, with each half cut while the driver against it conducts. SETB low cuts
* the pull-down; OUTF and SAE both high cut the pull-up. QK loads ~1.5 fF.
XK1N   QK    Q     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1P   QK    Q     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2P   Q     OUTF  KP    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4P   Q     SAE   KP    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3P   KP    QK    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2N   Q     SETB  KN    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3N   KN    QK    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rbs_sa
