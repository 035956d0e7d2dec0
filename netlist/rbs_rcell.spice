* ==============================================================================================
* rbs_rcell.spice  replica bit cell, a stored 0 held
* ==============================================================================================
* rbs_cell's devices and sizes with DB on CSUP, so that N1 conducts as under a stored 0 and the
* bitline discharges through the real N3-N1 path at the column's boosted supply. N4 stays for
* the load and the drawing, both its ends on CSUP, since the replica column has no BLB.
.subckt rbs_rcell BL WLB CS CSUP VDD2 VSS

* latch
XN1    D     CSUP  VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2    CSUP  D     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1    D     CSUP  CSUP  VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2    CSUP  D     CSUP  VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* access
XN3    BL    C1    D     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4    CSUP  C1    CSUP  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C1 inverter
XP3    C1    WLB   CS    VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5    C1    WLB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rbs_rcell
