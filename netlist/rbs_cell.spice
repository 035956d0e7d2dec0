* ==============================================================================================
* rbs_cell.spice  dynamic column-supply 8T bit cell
* ==============================================================================================
* After "Cell stability analysis of conventional 6T dynamic 8T SRAM cell in 45nm technology",
* sections 4.1 and 4.2.
.subckt rbs_cell BL BLB WLB CS CSUP VDD2 VSS

* latch
* pull-downs at cell ratio 2 against N3/N4: the read '0' node stays below the trip point
XN1    D     DB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2    DB    D     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pull-ups, weak against N3/N4 so that a write flips the '1' node quickly
XP1    D     DB    CSUP  VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2    DB    D     CSUP  VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* access
XN3    BL    C1    D     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4    BLB   C1    DB    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C1 inverter
* P3 holds VDD from drain to source whenever CS idles high and the row is shut. L = 0.25 cuts
* its off current at ff_hot by about three decades against L = 0.15; the load is two gates.
XP3    C1    WLB   CS    VDD2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5    C1    WLB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rbs_cell
