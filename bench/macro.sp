macro: whole rinboostsram transient, sequencer in d_cosim, checkerboard on rows 0 and 15
* ==============================================================================================
* macro.sp  whole-macro checkerboard bench
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/macro_dut.spice

* --- stimulus ---------------------------------------------------------------------------------
* Rows 1-14 hold the complement background from the start (.ic in the stimulus), and every read
* expects the complement of the Q before it, so a bit that does not move is an error.
.include $ROOT/tests/cases/macro_stim.spice

* --- supplies ---------------------------------------------------------------------------------
* on from the start, so that the array's initial state holds; PD high and RST_N low at the start
* as at a power-up, whose rail order has benches of its own
vvdd  vdd  0 {vdd}
vvdd2 vdd2 0 {vdd2}

* --- record -----------------------------------------------------------------------------------
.save
+ v(clk) v(vdd) v(rdy) v(q0) v(q1) v(q2)
+ v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
+ v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(q15) v(xdut.sae) v(xdut.preb) v(xdut.wden) v(xdut.vddp) v(xdut.wlb0)
+ v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6)
+ v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12)
+ v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2)
+ v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8)
+ v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14)
+ v(xdut.bl15) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4)
+ v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10)
+ v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15) v(xdut.xcore.xr0c0_c1)
+ v(xdut.xcore.xr0c1_c1) v(xdut.xcore.xr0c2_c1) v(xdut.xcore.xr0c3_c1) v(xdut.xcore.xr0c4_c1) v(xdut.xcore.xr0c5_c1) v(xdut.xcore.xr0c6_c1)
+ v(xdut.xcore.xr0c7_c1) v(xdut.xcore.xr0c8_c1) v(xdut.xcore.xr0c9_c1) v(xdut.xcore.xr0c10_c1) v(xdut.xcore.xr0c11_c1) v(xdut.xcore.xr0c12_c1)
+ v(xdut.xcore.xr0c13_c1) v(xdut.xcore.xr0c14_c1) v(xdut.xcore.xr0c15_c1) v(xdut.xcore.xr1c0_c1) v(xdut.xcore.xr1c1_c1) v(xdut.xcore.xr1c2_c1)
+ v(xdut.xcore.xr1c3_c1) v(xdut.xcore.xr1c4_c1) v(xdut.xcore.xr1c5_c1) v(xdut.xcore.xr1c6_c1) v(xdut.xcore.xr1c7_c1) v(xdut.xcore.xr1c8_c1)
+ v(xdut.xcore.xr1c9_c1) v(xdut.xcore.xr1c10_c1) v(xdut.xcore.xr1c11_c1) v(xdut.xcore.xr1c12_c1) v(xdut.xcore.xr1c13_c1) v(xdut.xcore.xr1c14_c1)
+ v(xdut.xcore.xr1c15_c1) v(xdut.xcore.xr15c0_c1) v(xdut.xcore.xr15c1_c1) v(xdut.xcore.xr15c2_c1) v(xdut.xcore.xr15c3_c1) v(xdut.xcore.xr15c4_c1)
+ v(xdut.xcore.xr15c5_c1) v(xdut.xcore.xr15c6_c1) v(xdut.xcore.xr15c7_c1) v(xdut.xcore.xr15c8_c1) v(xdut.xcore.xr15c9_c1) v(xdut.xcore.xr15c10_c1)
+ v(xdut.xcore.xr15c11_c1) v(xdut.xcore.xr15c12_c1) v(xdut.xcore.xr15c13_c1) v(xdut.xcore.xr15c14_c1) v(xdut.xcore.xr15c15_c1)
+ v(xdut.act) v(xdut.boost) v(xdut.wlen) v(xdut.pre) v(xdut.rd) v(xdut.wr) v(xdut.ar0) v(xdut.ar1) v(xdut.ar2) v(xdut.ar3) v(xdut.dr0) v(xdut.dr1) v(xdut.dr2) v(xdut.dr3) v(xdut.dr4) v(xdut.dr5) v(xdut.dr6) v(xdut.dr7) v(xdut.dr8) v(xdut.dr9) v(xdut.dr10) v(xdut.dr11) v(xdut.dr12) v(xdut.dr13) v(xdut.dr14) v(xdut.dr15) v(xdut.bmr0) v(xdut.bmr1) v(xdut.bmr2) v(xdut.bmr3) v(xdut.bmr4) v(xdut.bmr5) v(xdut.bmr6) v(xdut.bmr7) v(xdut.bmr8) v(xdut.bmr9) v(xdut.bmr10) v(xdut.bmr11) v(xdut.bmr12) v(xdut.bmr13) v(xdut.bmr14) v(xdut.bmr15) v(xdut.cs0) v(xdut.xcore.csup0)
.tran 0.1n {t_stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata macro.txt v(xdut.act) v(xdut.boost) v(xdut.wlen) v(xdut.pre) v(xdut.rd) v(xdut.wr) v(xdut.ar0) v(xdut.ar1) v(xdut.ar2) v(xdut.ar3) v(xdut.dr0) v(xdut.dr1) v(xdut.dr2) v(xdut.dr3) v(xdut.dr4) v(xdut.dr5) v(xdut.dr6) v(xdut.dr7) v(xdut.dr8) v(xdut.dr9) v(xdut.dr10) v(xdut.dr11) v(xdut.dr12) v(xdut.dr13) v(xdut.dr14) v(xdut.dr15) v(xdut.bmr0) v(xdut.bmr1) v(xdut.bmr2) v(xdut.bmr3) v(xdut.bmr4) v(xdut.bmr5) v(xdut.bmr6) v(xdut.bmr7) v(xdut.bmr8) v(xdut.bmr9) v(xdut.bmr10) v(xdut.bmr11) v(xdut.bmr12) v(xdut.bmr13) v(xdut.bmr14) v(xdut.bmr15) v(xdut.cs0) v(xdut.xcore.csup0) v(clk) v(vdd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.sae) v(xdut.preb) v(xdut.wden) v(xdut.vddp) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15) v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7) v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15) v(xdut.xcore.xr0c0_c1) v(xdut.xcore.xr0c1_c1) v(xdut.xcore.xr0c2_c1) v(xdut.xcore.xr0c3_c1) v(xdut.xcore.xr0c4_c1) v(xdut.xcore.xr0c5_c1) v(xdut.xcore.xr0c6_c1) v(xdut.xcore.xr0c7_c1) v(xdut.xcore.xr0c8_c1) v(xdut.xcore.xr0c9_c1) v(xdut.xcore.xr0c10_c1) v(xdut.xcore.xr0c11_c1) v(xdut.xcore.xr0c12_c1) v(xdut.xcore.xr0c13_c1) v(xdut.xcore.xr0c14_c1) v(xdut.xcore.xr0c15_c1) v(xdut.xcore.xr1c0_c1) v(xdut.xcore.xr1c1_c1) v(xdut.xcore.xr1c2_c1) v(xdut.xcore.xr1c3_c1) v(xdut.xcore.xr1c4_c1) v(xdut.xcore.xr1c5_c1) v(xdut.xcore.xr1c6_c1) v(xdut.xcore.xr1c7_c1) v(xdut.xcore.xr1c8_c1) v(xdut.xcore.xr1c9_c1) v(xdut.xcore.xr1c10_c1) v(xdut.xcore.xr1c11_c1) v(xdut.xcore.xr1c12_c1) v(xdut.xcore.xr1c13_c1) v(xdut.xcore.xr1c14_c1) v(xdut.xcore.xr1c15_c1) v(xdut.xcore.xr15c0_c1) v(xdut.xcore.xr15c1_c1) v(xdut.xcore.xr15c2_c1) v(xdut.xcore.xr15c3_c1) v(xdut.xcore.xr15c4_c1) v(xdut.xcore.xr15c5_c1) v(xdut.xcore.xr15c6_c1) v(xdut.xcore.xr15c7_c1) v(xdut.xcore.xr15c8_c1) v(xdut.xcore.xr15c9_c1) v(xdut.xcore.xr15c10_c1) v(xdut.xcore.xr15c11_c1) v(xdut.xcore.xr15c12_c1) v(xdut.xcore.xr15c13_c1) v(xdut.xcore.xr15c14_c1) v(xdut.xcore.xr15c15_c1)
.endc
.end
