* ==============================================================================================
* model_core_caps.spice  small extracted-style netlist for the model bench's tests
* ==============================================================================================
.subckt rbs_core BL0 BLB0 BL1 WLB15 csup0 VSS
X0 BL0 c1 d VSS sky130_fd_pr__nfet_01v8 ad=0.19 pd=1.39 as=0.17 ps=1.68 w=0.42 l=0.15
Cw0 BL0 BLB0 0.07f
Cw1 BL0 csup0 4e-15
Cw2 BLB0 csup0 4.2f
Cw3 BLB0 BL1 1.5f
Cw4 BL0 VSS 5f
Cw5 WLB15 VSS 20f
Cw6 WLB15 BL0 0.06f
.ends rbs_core
.subckt other A B
C9 A B 1p
.ends other
