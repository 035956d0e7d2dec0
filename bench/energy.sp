energy: read energy per word of rinboostsram, both rails, sequencer included
* ==============================================================================================
* energy.sp  read energy per word, both rails
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/macro_dut.spice
.include $ROOT/tests/cases/energy_stim.spice
.include $ROOT/build/seq/rbs_seq_gates.spice

* --- supplies ---------------------------------------------------------------------------------
vvdd  vdd  0 PWL(0 0 0.2n 0 1.2n {vdd})
vvdd2 vdd2 0 PWL(0 0 1n {vdd2})
vvseq vseq 0 PWL(0 0 0.2n 0 1.2n {vdd})

* --- sequencer's energy -----------------------------------------------------------------------
* d_cosim draws no current, so the sequencer's synthesised netlist on kit transistor cells runs
* beside it on its own rail vseq, fed the same pins, RSTB and PRE; its outputs are left open.
xshadow clk xdut.rstb xdut.pre ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 bm8 bm9 bm10 bm11 bm12 bm13 bm14 bm15
+ sh_ar0 sh_ar1 sh_ar2 sh_ar3 sh_dr0 sh_dr1 sh_dr2 sh_dr3 sh_dr4 sh_dr5 sh_dr6 sh_dr7 sh_dr8 sh_dr9 sh_dr10 sh_dr11 sh_dr12 sh_dr13 sh_dr14 sh_dr15 sh_bmr0 sh_bmr1 sh_bmr2 sh_bmr3 sh_bmr4 sh_bmr5 sh_bmr6 sh_bmr7 sh_bmr8 sh_bmr9 sh_bmr10 sh_bmr11 sh_bmr12 sh_bmr13 sh_bmr14 sh_bmr15 sh_rd sh_wr sh_rdy
+ vseq vss rbs_seq_gates

* --- record -----------------------------------------------------------------------------------
.save v(clk) v(vdd) v(vdd2) v(vseq) i(vvdd) i(vvdd2) i(vvseq)
.tran 0.1n {t_stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata energy.txt v(clk) v(vdd) v(vdd2) v(vseq) i(vvdd) i(vvdd2) i(vvseq)
.endc
.end
