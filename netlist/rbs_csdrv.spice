* ==============================================================================================
* rbs_csdrv.spice  column-select driver, idles high
* ==============================================================================================
.subckt rbs_csdrv CSEN BMR PDA CS VDDP VSS

* PMOS n-wells sit on VDDP: on VDD they drew 9-20 nA a column in power-down at ff_hot.

* mask complement
XPI    bmrb  BMR   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI    bmrb  BMR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down: masked column of a write, or power-down clamp
* the stack lowers ~40 fF (wire, 16 P3 sources) to 10 % within ~0.3 ns at ss_cold, inside t_bw
XN1    CS    CSEN  m     VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2    m     bmrb  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the clamp only holds a line that is already low or falling with PDA
XNC    CS    PDA   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up, cut by PDA so that the clamp never fights it in power-down or during t_rst
* CS's rise ends a masked write after the word line is shut, and restores every CS at wake-up
XPC    k     PDA   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1    CS    CSEN  k     VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2    CS    bmrb  k     VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rbs_csdrv
