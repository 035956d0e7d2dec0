pd_fall: whole rinboostsram, wake-up with PD falling at a phase of the clock
* ==============================================================================================
* pd_fall.sp  wake-up across the clock phases
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/macro_dut.spice
.include $ROOT/tests/cases/pd_fall_stim.spice

* --- supplies ---------------------------------------------------------------------------------
* on from the start, so that the array's initial state (rows 1-14) holds
vvdd  vdd  0 {vdd}
vvdd2 vdd2 0 {vdd2}

* --- discharge fixture (bench only) -----------------------------------------------------------
* VDDP and every bitline are pulled to 0 V from 72 ns and released 5 ns before PD falls: the
* state after a long power-down, which a transient can't wait for.
vdis dis 0 PWL(0 0 72n 0 72.2n {vdd} {85n+pd_fall_phase} {vdd} {85.2n+pd_fall_phase} 0)
xdis_vddp xdut.vddp dis vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdis_bl0 xdut.bl0 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb0 xdut.blb0 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl1 xdut.bl1 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb1 xdut.blb1 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl2 xdut.bl2 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb2 xdut.blb2 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl3 xdut.bl3 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb3 xdut.blb3 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl4 xdut.bl4 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb4 xdut.blb4 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl5 xdut.bl5 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb5 xdut.blb5 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl6 xdut.bl6 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb6 xdut.blb6 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl7 xdut.bl7 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb7 xdut.blb7 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl8 xdut.bl8 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb8 xdut.blb8 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl9 xdut.bl9 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb9 xdut.blb9 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl10 xdut.bl10 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb10 xdut.blb10 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl11 xdut.bl11 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb11 xdut.blb11 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl12 xdut.bl12 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb12 xdut.blb12 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl13 xdut.bl13 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb13 xdut.blb13 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl14 xdut.bl14 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb14 xdut.blb14 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl15 xdut.bl15 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb15 xdut.blb15 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- record -----------------------------------------------------------------------------------
.save
+ v(clk) v(vdd) v(rdy) v(pd) v(xdut.pda) v(xdut.vddp)
+ i(vvdd) v(q0) v(q1) v(q2) v(q3) v(q4)
+ v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcore.xr0c0_c1)
+ v(xdut.xcore.xr0c15_c1) v(xdut.xcore.xr1c0_c1) v(xdut.xcore.xr1c15_c1) v(xdut.xcore.xr2c0_c1) v(xdut.xcore.xr2c15_c1) v(xdut.xcore.xr3c0_c1)
+ v(xdut.xcore.xr3c15_c1) v(xdut.xcore.xr4c0_c1) v(xdut.xcore.xr4c15_c1) v(xdut.xcore.xr5c0_c1) v(xdut.xcore.xr5c15_c1) v(xdut.xcore.xr6c0_c1)
+ v(xdut.xcore.xr6c15_c1) v(xdut.xcore.xr7c0_c1) v(xdut.xcore.xr7c15_c1) v(xdut.xcore.xr8c0_c1) v(xdut.xcore.xr8c15_c1) v(xdut.xcore.xr9c0_c1)
+ v(xdut.xcore.xr9c15_c1) v(xdut.xcore.xr10c0_c1) v(xdut.xcore.xr10c15_c1) v(xdut.xcore.xr11c0_c1) v(xdut.xcore.xr11c15_c1) v(xdut.xcore.xr12c0_c1)
+ v(xdut.xcore.xr12c15_c1) v(xdut.xcore.xr13c0_c1) v(xdut.xcore.xr13c15_c1) v(xdut.xcore.xr14c0_c1) v(xdut.xcore.xr14c15_c1) v(xdut.xcore.xr15c0_c1)
+ v(xdut.xcore.xr15c15_c1)
.tran 0.1n {t_stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata pd_fall.txt v(clk) v(vdd) v(rdy) v(pd) v(xdut.pda) v(xdut.vddp) i(vvdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcore.xr0c0_c1) v(xdut.xcore.xr0c15_c1) v(xdut.xcore.xr1c0_c1) v(xdut.xcore.xr1c15_c1) v(xdut.xcore.xr2c0_c1) v(xdut.xcore.xr2c15_c1) v(xdut.xcore.xr3c0_c1) v(xdut.xcore.xr3c15_c1) v(xdut.xcore.xr4c0_c1) v(xdut.xcore.xr4c15_c1) v(xdut.xcore.xr5c0_c1) v(xdut.xcore.xr5c15_c1) v(xdut.xcore.xr6c0_c1) v(xdut.xcore.xr6c15_c1) v(xdut.xcore.xr7c0_c1) v(xdut.xcore.xr7c15_c1) v(xdut.xcore.xr8c0_c1) v(xdut.xcore.xr8c15_c1) v(xdut.xcore.xr9c0_c1) v(xdut.xcore.xr9c15_c1) v(xdut.xcore.xr10c0_c1) v(xdut.xcore.xr10c15_c1) v(xdut.xcore.xr11c0_c1) v(xdut.xcore.xr11c15_c1) v(xdut.xcore.xr12c0_c1) v(xdut.xcore.xr12c15_c1) v(xdut.xcore.xr13c0_c1) v(xdut.xcore.xr13c15_c1) v(xdut.xcore.xr14c0_c1) v(xdut.xcore.xr14c15_c1) v(xdut.xcore.xr15c0_c1) v(xdut.xcore.xr15c15_c1)
rusage all > usage.txt
.endc
.end
