* ==============================================================================================
* rbs_timer.spice  launch gates and edge order of one access
* ==============================================================================================
.subckt rbs_timer CLK RD WR RBL RWLB ACT BOOST PREB PRE CSEN WDEN WLEN SAE TRIPB RDC VDDP VSS

* --- launch -----------------------------------------------------------------------------------
* CLK pin buffer: the only stage between the pin and the launch gates
XPK1   ckb   CLK   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNK1   ckb   CLK   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPI1   idm   RD    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPI2   idle  WR    idm   VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI1   idle  RD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI2   idle  WR    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR0   nrd   RD    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR0   nrd   RD    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ACT = NOR(ckb, idle): idle settles before CLK rises, so its PMOS sits at the rail
XPA1   acm   idle  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2   ACT   ckb   acm   VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA1   ACT   ckb   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2   ACT   idle  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* BOOST = NOR(ckb, nrd), into the boost driver's isolation gate and level shifter
XPB1   bom   nrd   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB2   BOOST ckb   bom   VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNB1   BOOST ckb   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNB2   BOOST nrd   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* --- delay chain c1..c14 on ACT ---------------------------------------------------------------
* Eight stages at minimum width. Each delay sits in one long PMOS and on one edge only: c4 rises
* late after ACT rises, c8 and c14 fall late after ACT falls, and the other edges are fast, so
* the close adds no t_bw and the stages that follow a slow edge stay small.
XPC1    d1    ACT   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC1    d1    ACT   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* d2 at L = 0.8 sets t_bw: with the boost driver's slow edges, precharge releases no earlier
* against CSUP's 90 % point than it did with the earlier, faster driver, at every corner
XPC2    d2    d1    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC2    d2    d1    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC3    d3    d2    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC3    d3    d2    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* c4: t_bw tap (precharge release)
XPC4    c4    d3    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC4    c4    d3    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC5    d5    c4    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC5    d5    c4    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* c8: t_close1 tap (CSEN, WDEN, SAE fall). The weak PMOS limits the crowbar current of d5's
* slow rise; c8's own rise is untimed, as actx is held by ACT
XPC6    c8    d5    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC6    c8    d5    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* d7 at L = 0.9 sets t_close2 - t_close1
XPC7    d7    c8    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC7    d7    c8    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* c14: t_close2 tap (precharge back on), weak PMOS as at c8
XPC8    c14   d7    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC8    c14   d7    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* --- access stretched to t_close1: actx = ACT + c8 --------------------------------------------
XNHC0  hcb   ACT   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNHC1  hcb   c8    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPHC0  hc1   ACT   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPHC1  hcb   c8    hc1   VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPAX   actx  hcb   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNAX   actx  hcb   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- CSEN = actx * (ACT * WR + CSEN) ----------------------------------------------------------
* writes only, so that no column select moves on a read
* Set only while ACT is high and held until actx falls, so a WR that the reopened request
* latches drop during the close cannot end it before the word line is shut.
XPCN0  csn   actx  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPCN1  cp1   ACT   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPCN2  cp1   WR    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPCN3  csn   CSEN  cp1   VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNCN0  csn   actx  cn1   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNCN1  cn1   ACT   cn2   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNCN2  cn2   WR    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNCN3  cn1   CSEN  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 16 column-select gates and wire, ~40 fF: masked CS must be low well inside t_bw
XPCS   CSEN  csn   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNCS   CSEN  csn   VSS   VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* --- PREB = c4 + c14 --------------------------------------------------------------------------
XNHP0  hpb   c4    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNHP1  hpb   c14   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPHP0  hp1   c4    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPHP1  hpb   c14   hp1   VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 48 precharge gates and wire, ~70 fF: its rise is in the access path
XPPR   PREB  hpb   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNPR   PREB  hpb   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* PRE = NOT actx: the word line is shut and the write drivers and SAE are off, so the request
* latches may reopen; precharge follows t_close2 - t_close1 later
XPPE   PRE   actx  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNPE   PRE   actx  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- WLEN = ACT * PREB * TRIPB ---------------------------------------------------------------
* PREB, sensed on the driven net, arrives last and sits next to the output. TRIPB's pull-up and
* WLEN's pull-down are the word line's shut path on reads.
XPWN0  wn    PREB  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPWN1  wn    TRIPB VDDP  VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPWN2  wn    ACT   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNWN0  wn    PREB  wn1   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNWN1  wn1   TRIPB wn2   VSS   sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNWN2  wn2   ACT   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPWL   WLEN  wn    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNWL   WLEN  wn    VSS   VSS  sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* --- WDEN = CSEN * PREB -----------------------------------------------------------------------
XPDN0  dn    PREB  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPDN1  dn    CSEN  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNDN0  dn    PREB  dn1   VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNDN1  dn1   CSEN  VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPWD   WDEN  dn    VDDP  VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWD   WDEN  dn    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- replica bitline detector ----------------------------------------------------------------
* Skewed high (P 2.5 against N 0.42) so that it trips early in RBL's fall; RBL carries only this
* gate beside the replica column's own cells and precharge.
XPDT   rdt   RBL   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNDT   rdt   RBL   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RDC: a second detector that pulls the selected row's gate down directly, two gates ahead of
* ENB, into seventeen row pull-downs and the decoder's height of wire (~30 fF)
XPDC   RDC   RBL   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNDC   RDC   RBL   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* --- trip latch: set by the detector, cleared while precharge is on ---------------------------
* RBL stops wherever the shut replica row leaves it, so the latch, not RBL, holds the word line
* shut and SAE up until precharge returns. TRIPB = NOR(rdt, trip), trip = NOR(TRIPB, hpb)
XPTA0  ta1   rdt   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPTA1  TRIPB trip  ta1   VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNTA0  TRIPB rdt   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNTA1  TRIPB trip  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trip holds TRIPB low and SAE up
XPTB0  tb1   hpb   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTB1  trip  TRIPB tb1   VDDP sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNTB0  trip  TRIPB VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNTB1  trip  hpb   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- SAE = actx * trip * rwd: set once, held until actx falls at t_close1 --------------------
* SAE waits until the replica row has shut and two stages more, so that each sense latch's
* nodes have followed their stopped bitlines through the pass devices (50 to 120 ps) before SAE
* cuts them off. rwd, RWLB delayed about 0.2 ns at sf_cold by the long pull-down, arrives last.
XPRW1  rw1   RWLB  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNRW1  rw1   RWLB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRW2  rwd   rw1   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNRW2  rwd   rw1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPEN0  saen  actx  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPEN1  saen  trip  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPEN2  saen  rwd   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNEN0  saen  rwd   en1   VSS  sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNEN1  en1   trip  en2   VSS  sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNEN2  en2   actx  VSS   VSS  sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16 sense amplifiers and the line, ~100 fF: SAE's rise is in the access path, ~60 ps
XPSA   SAE   saen  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
XNSA   SAE   saen  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends rbs_timer
