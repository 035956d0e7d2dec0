* ==============================================================================================
* rbs_colpre.spice  bitline precharge and equaliser of one column
* ==============================================================================================
.subckt rbs_colpre BL BLB PREB VDDP

* pull-ups: with the equaliser they restore a bitline that a write took to 0 V to 95 % of VDDP
* about 0.8 ns before the next CLK rise at sf_cold, the slowest corner; PREB drives 51 of these
* gates
XPBL   BL    PREB  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XPBLB  BLB   PREB  VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* equaliser
XPEQ   BL    PREB  BLB   VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rbs_colpre
