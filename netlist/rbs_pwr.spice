* ==============================================================================================
* rbs_pwr.spice  power-down control and periphery switch
* ==============================================================================================
.subckt rbs_pwr PD RST_N PREB CLK RDYI PDA RSTB RDY VDDP VDD VDD2 VSS

* --- input inverters (VDD) --------------------------------------------------------------------
* untimed or lightly loaded; PMOS L >= 0.2 for leakage
XRLN   RSTL  RST_N VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRLP   RSTL  RST_N VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKN   CLKB  CLK   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKP   CLKB  CLK   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- access closed: XA = NOR(PREB, PDA) -------------------------------------------------------
* PREB comes from VDDP and collapses with it, so PDA cuts its every path.
* series PMOS 1.26 (L = 0.2): XA rises ~0.25 ns after PREB falls at ss_cold
XXAN1  XA    PREB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXAN2  XA    PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXAP1  XAM   PDA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XXAP2  XA    PREB  XAM   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* --- request latch: REQB = NOT(PD * (REQ + XA * CLKB + RSTL)) ---------------------------------
* PD high sets the request only in CLK's low phase once the access has closed, or at once while
* RST_N is low, so power-down never cuts an open access.
* set stack PD-XA-CLKB at 2.5 um pulls REQB (~25 fF) down in ~0.2 ns at ss_cold; hold (REQ) and
* reset-set (RSTL) legs untimed at 0.84
XRN0   REQB  PD    RN1   VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRN1   RN1   REQ   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRN2   RN1   XA    RN2   VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRN3   RN2   CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRN4   RN1   RSTL  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PD pull-up: the wake-up edge (REQB up on PD down), 1.26 at L = 0.2 (off in power-down)
XRP0   REQB  PD    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* dual pull-up network of the set/hold terms: untimed (only flips while PD is low or during a
* set, where the NMOS side wins), L = 0.25 for leakage
XRP1   RP1   RSTL  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP2   RP2   XA    RP1   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP3   RP2   CLKB  RP1   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP4   REQB  REQ   RP2   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* REQ = NOT REQB (latch feedback and switch control)
XRQN   REQ   REQB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRQP   REQ   REQB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* --- t_rst chain REQB -> C1..C4 -> REQDB ------------------------------------------------------
* Each stage has one weak device (odd: NMOS W/L = 0.42/1.0, even: PMOS 0.42/0.5, balanced for
* ss_cold where pfet_01v8 is ~4x weaker) loaded by an NMOS gate capacitor 1.0 x 1.0 um (~9 fF):
* ~1.5 ns a stage on the wake-up edge at ss_cold; the strong device of each stage resets the
* chain in ~0.1 ns on the power-down edge. Weak devices are off in power-down, so the chain draws
* only junction leakage then.
XT1N   C1    REQB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P   C1    REQB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTC1   VSS   C1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N   C2    C1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2P   C2    C1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC2   VSS   C2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3N   C3    C2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3P   C3    C2    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTC3   VSS   C3    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4N   C4    C3    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT4P   C4    C3    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC4   VSS   C4    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two small inverters square up the slow C4 edge before the PDA gate
XS1N   RDA   C4    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P   RDA   C4    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2N   REQDB RDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P   REQDB RDA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- PDA = NAND(REQB, REQDB) ------------------------------------------------------------------
* PDA rises with the request and falls t_rst after it ends, once VDDP and the bitlines settle.
* ~100 fF (16 SA isolations, clamps, pull-up gates, wire). Pull-up on REQB 8 um: PDA to 50 %
* ~0.3 ns after REQB falls at ss_cold; NMOS stack 3 um: the wake-up fall is not critical
XPN1   PDA   REQB  PX    VSS  sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPN2   PX    REQDB VSS   VSS  sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPP1   PDA   REQB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=8.0 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP2   PDA   REQDB VDD   VDD  sky130_fd_pr__pfet_01v8 w=2.0 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- PDA delay D1 -----------------------------------------------------------------------------
* Two minimum inverters with ~4 fF gate capacitors, the level shifter and the driver delay the
* switch's opening after PDA, so the clamps and isolation act first.
XD1N   E1    PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P   E1    PDA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC1   VSS   E1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2N   E2    E1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P   E2    E1    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC2   VSS   E2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- level shifter VDD -> VDD2 ----------------------------------------------------------------
* LSA pulled low by REQ.E2 (switch off), LSB by REQB or E1 (switch on: REQB acts at once on
* wake-up). Input NMOS 1.5 against 0.84 cross-coupled PMOS.
XLNA1  LSA   REQ   LAX   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLNA2  LAX   E2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLNB1  LSB   REQB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLNB2  LSB   E1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLPA   LSA   LSB   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLPB   LSB   LSA   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* VDD2-side default toward "switch off": with VDD absent all input NMOS are off and XLDP, gated
* by VDD itself, pulls LSB up once VDD2 passes its threshold, so SWG follows VDD2 through the
* ramp. Gated by VSS at L = 16 it left the shifter undecided up to 1.26 V at ss_cold, and SWG's
* late jump pushed about 230 uA into the absent VDD through the switch's gate capacitance. With
* VDD up its gate sits 0.1-0.5 V below its source: 0.12 uA at ff_hot while the periphery is on,
* nothing in power-down (LSB = VDD2). XLDN (gate LSB) then pulls LSA down, so the shifter latches
* "off".
XLDP   LSB   VDD   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLDN   LSA   LSB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- switch gate pre-driver (VDD2) ------------------------------------------------------------
* PMOS 8 um charges the driver's ~40 fF of gate quickly on wake-up; L = 0.2 as it is off in
* power-down
XPRN   SWX   LSB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRP   SWX   LSB   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=8.0 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- switch gate driver (VDD2) ----------------------------------------------------------------
* into ~1.3 pF: NMOS 18 um closes the switch (SWG to 50 % ~0.3 ns at ss_cold; L = 0.18 as it is
* off in power-down, 0.2 nA), PMOS 16 um opens it (on in power-down)
XDRN   SWG   SWX   VSS   VSS  sky130_fd_pr__nfet_01v8 w=18.0 l=0.18 ad=5.22 as=5.22 pd=36.58 ps=36.58
XDRP   SWG   SWX   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- power switch VDD -> VDDP (n-well on VDD) -------------------------------------------------
* ~12 ohm at VGS = -1.4 V, ss_cold (7.9 kohm.um at L = 0.18): the periphery's peaks of a few mA
* in 0.5 ns pulses droop VDDP by tens of mV, which the decoupling of the periphery's own gates and
* wiring absorbs. L = 0.18 with the gate at VDD2: 0.5 nA off at ff_hot (at L = 0.15 and VGS = 0
* the same width would leak ~13 uA)
XSW    VDDP  SWG   VDD   VDD  sky130_fd_pr__pfet_01v8 w=600 l=0.18 ad=174 as=174 pd=1200.58 ps=1200.58
* SWG to VDD2 (200 um2 MOS capacitor): with VDD absent the driver conducts only once VDD2 passes
* ~0.9 V at ss_cold; until then this couples SWG toward VDD2 against the switch's gate capacitance
* to VDD, so SWG's late catch-up pushes less current into VDD
XSGC   VDD2  SWG   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* --- RSTB = NOR(RSTL, PDA) --------------------------------------------------------------------
* one kit input buffer; series PMOS 1.68 (L = 0.2)
XBN1   RSTB  RSTL  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN2   RSTB  PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBP1   BM    PDA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XBP2   RSTB  RSTL  BM    VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* --- RDY = AND(RDYI, PDAB) --------------------------------------------------------------------
* isolation NAND (RDYI's only path is in series with PDAB) and an output inverter for a kit gate
* plus wire; PMOS L >= 0.2 (off in power-down)
XPBN   PDAB  PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPBP   PDAB  PDA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYN1   RDYN  RDYI  YX    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYN2   YX    PDAB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYP1   RDYN  RDYI  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYP2   RDYN  PDAB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYON   RDY   RDYN  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XYOP   RDY   RDYN  VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends rbs_pwr
