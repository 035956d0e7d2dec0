wakeup: whole rinboostsram, power-down with data kept, wake-up with PD 2.1 ns after CLK rises
* ==============================================================================================
* wakeup.sp  power-down and wake-up, PD late after CLK rise
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/macro_dut.spice
.include $ROOT/tests/cases/wakeup_stim.spice

* --- supplies ---------------------------------------------------------------------------------
* VDD2 leads VDD at power-up
vvdd  vdd  0 PWL(0 0 0.2n 0 1.2n {vdd})
vvdd2 vdd2 0 PWL(0 0 1n {vdd2})

* --- discharge fixture (bench only) -----------------------------------------------------------
* VDDP and every bitline are pulled to 0 V inside the power-down and released 5 ns before PD
* falls: the state after a long power-down at ff_hot, which a transient can't wait for (at
* ss_cold VDDP would never drop).
vdis dis 0 PWL(0 0 76n 0 76.2n {vdd} 117n {vdd} 117.2n 0)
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

* --- weak pull-up on RDY ----------------------------------------------------------------------
* About 1 uA from the driver rail: RDY stays near 0 V through power-down only while its driver
* holds it, and floats up within ~20 ns if the driver lets go.
xwk_rdy rdy vss vdrv vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- record -----------------------------------------------------------------------------------
.save
+ v(clk) v(vdd) v(rdy) v(pd) v(xdut.pda) v(xdut.vddp)
+ i(vvdd) v(q0) v(q1) v(q2) v(q3) v(q4)
+ v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.bl0)
+ v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6)
+ v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12)
+ v(xdut.bl13) v(xdut.bl14) v(xdut.bl15) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2)
+ v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8)
+ v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14)
+ v(xdut.blb15) v(xdut.xcore.xr0c0_c1) v(xdut.xcore.xr0c1_c1) v(xdut.xcore.xr0c2_c1) v(xdut.xcore.xr0c3_c1) v(xdut.xcore.xr0c4_c1)
+ v(xdut.xcore.xr0c5_c1) v(xdut.xcore.xr0c6_c1) v(xdut.xcore.xr0c7_c1) v(xdut.xcore.xr0c8_c1) v(xdut.xcore.xr0c9_c1) v(xdut.xcore.xr0c10_c1)
+ v(xdut.xcore.xr0c11_c1) v(xdut.xcore.xr0c12_c1) v(xdut.xcore.xr0c13_c1) v(xdut.xcore.xr0c14_c1) v(xdut.xcore.xr0c15_c1) v(xdut.xcore.xr15c0_c1)
+ v(xdut.xcore.xr15c1_c1) v(xdut.xcore.xr15c2_c1) v(xdut.xcore.xr15c3_c1) v(xdut.xcore.xr15c4_c1) v(xdut.xcore.xr15c5_c1) v(xdut.xcore.xr15c6_c1)
+ v(xdut.xcore.xr15c7_c1) v(xdut.xcore.xr15c8_c1) v(xdut.xcore.xr15c9_c1) v(xdut.xcore.xr15c10_c1) v(xdut.xcore.xr15c11_c1) v(xdut.xcore.xr15c12_c1)
+ v(xdut.xcore.xr15c13_c1) v(xdut.xcore.xr15c14_c1) v(xdut.xcore.xr15c15_c1)
.tran 0.1n {t_stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wakeup.txt v(clk) v(vdd) v(rdy) v(pd) v(xdut.pda) v(xdut.vddp) i(vvdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15) v(xdut.xcore.xr0c0_c1) v(xdut.xcore.xr0c1_c1) v(xdut.xcore.xr0c2_c1) v(xdut.xcore.xr0c3_c1) v(xdut.xcore.xr0c4_c1) v(xdut.xcore.xr0c5_c1) v(xdut.xcore.xr0c6_c1) v(xdut.xcore.xr0c7_c1) v(xdut.xcore.xr0c8_c1) v(xdut.xcore.xr0c9_c1) v(xdut.xcore.xr0c10_c1) v(xdut.xcore.xr0c11_c1) v(xdut.xcore.xr0c12_c1) v(xdut.xcore.xr0c13_c1) v(xdut.xcore.xr0c14_c1) v(xdut.xcore.xr0c15_c1) v(xdut.xcore.xr15c0_c1) v(xdut.xcore.xr15c1_c1) v(xdut.xcore.xr15c2_c1) v(xdut.xcore.xr15c3_c1) v(xdut.xcore.xr15c4_c1) v(xdut.xcore.xr15c5_c1) v(xdut.xcore.xr15c6_c1) v(xdut.xcore.xr15c7_c1) v(xdut.xcore.xr15c8_c1) v(xdut.xcore.xr15c9_c1) v(xdut.xcore.xr15c10_c1) v(xdut.xcore.xr15c11_c1) v(xdut.xcore.xr15c12_c1) v(xdut.xcore.xr15c13_c1) v(xdut.xcore.xr15c14_c1) v(xdut.xcore.xr15c15_c1)
.endc
.end
