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
* NMOS pair sets the offset: sigma(dVt) ~11 mV at 0.45 um2; L = 0.25 keeps gm/C up
XN1    SN    SNB   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=1.8 l=0.25 ad=0.522 as=0.522 pd=4.18 ps=4.18
XN2    SNB   SN    TAIL  VSS  sky130_fd_pr__nfet_01v8 w=1.8 l=0.25 ad=0.522 as=0.522 pd=4.18 ps=4.18
* PMOS pair only restores the winner after the NMOS pair has decided
XP1    SN    SNB   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2    SNB   SN    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail: the common mode falls within ~50 ps of SAE at ss_cold; XTP holds TAIL at VDDP between reads
XT     TAIL  SAE   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP    TAIL  SAE   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N   SAEB  SAE   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P   SAEB  SAE   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- output gating (VDDP) ---------------------------------------------------------------------
* OUTT and OUTF stay 0 while SAE is low, so a write never reaches Q.
* OUTT = NOR(SNB, SAEB), late input next to the output; a minimum NMOS raises the switching point.
* Small PMOS: SAEB and the latch nodes swing on every read
XNT1   OUTT  SNB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT2   OUTT  SAEB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT1   NT    SAEB  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT2   OUTT  SNB   NT    VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF1   OUTF  SN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF2   OUTF  SAEB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF1   NF    SAEB  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPF2   OUTF  SN    NF    VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- isolation (always-on) --------------------------------------------------------------------
* the clamps only hold OUTT and OUTF at VSS while VDDP decays: they are already 0 when PDA rises
XCT    OUTT  PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF    OUTF  PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN    PDAB  PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP    PDAB  PDA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- output latch (VDD, always-on) ------------------------------------------------------------
* Always-on PMOS are at L >= 0.2: pfet_01v8 off current at ff_hot is 23 nA/um at L = 0.15 and
* 0.03 nA/um at L = 0.2.
* SETB = NAND(OUTT, PDAB) into the Q pull-up
XSN1   SETB  OUTT  SX    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2   SX    PDAB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1   SETB  OUTT  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP2   SETB  PDAB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Q driver into a kit gate and ~10 fF of wire: sized for ~0.3 ns at ss_cold, not for speed, since
* the read has margin to spare and every read toggles it
XQP    Q     SETB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQN1   Q     OUTF  RX    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN2   RX    PDAB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* keeper: the feedback inverter at L = 2 gives way to the drivers at every corner. At sf_cold
* (slow PMOS, fast NMOS) L = 1 sank 43 uA against XQP's 44 uA and Q took 2.3 ns to rise.
XK1N   QK    Q     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1P   QK    Q     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2N   Q     QK    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2P   Q     QK    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rbs_sa
