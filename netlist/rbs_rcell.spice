* ==============================================================================================
* rbs_rcell.spice  replica cell of the replica column (Revision 3)
* ==============================================================================================
* rbs_cell's eight devices at rbs_cell's sizes and junction areas, with DB tied to CSUP: N1's gate
* sits at the column's cell supply, as under a stored 0, so the read path BL -> N3 -> D -> N1 is
* the real cell's, boost included. The replica column has no BLB line: N4 keeps its size, with
* both its BLB-side terminal and DB on CSUP, so that C1 carries the real cell's load.
.subckt rbs_rcell BL WLB CS CSUP VDD2 VSS

* latch, held at D = 0 by DB = CSUP
XN1    D     CSUP  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2    CSUP  D     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* P1 off (gate at its source); P2 between two CSUP terminals, kept for D's load
XP1    D     CSUP  CSUP  VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2    CSUP  D     CSUP  VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* access: N3 is the read path; N4 only loads C1
XN3    BL    C1    D     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4    CSUP  C1    CSUP  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C1 inverter, as in rbs_cell: WLB is the replica word line RWLB, or VDD in a shut cell
XP3    C1    WLB   CS    VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5    C1    WLB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rbs_rcell
