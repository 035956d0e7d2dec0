* ==============================================================================================
* rbs_colpre.spice  bitline precharge and equaliser of one column
* ==============================================================================================
.subckt rbs_colpre BL BLB PREB VDDP

* Precharge releases about 0.5 ns before CSUP reaches 90 % of its boost on the drawn core (tt),
* so the array's track order, not this block, keeps the CSUP edge from splitting the bitlines.

* pull-ups: restore a bitline that a write took to 0 V within the low phase; PREB drives 48
* gates
XPBL   BL    PREB  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBLB  BLB   PREB  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equaliser
XPEQ   BL    PREB  BLB   VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rbs_colpre
