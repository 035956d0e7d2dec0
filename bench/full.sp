full: whole rinboostsram, every address written, five overwritten under masks, all read
* ==============================================================================================
* full.sp  full-address write, masked overwrite and read-back
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/macro_dut.spice
.include $ROOT/tests/cases/full_stim.spice

* --- supplies ---------------------------------------------------------------------------------
* on from the start, so that the complement background set by .ic holds until each row's write
vvdd   vdd   0  {vdd}
vvdd2  vdd2  0  {vdd2}

* --- run --------------------------------------------------------------------------------------
.save
+ v(clk) v(vdd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4)
+ v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13) v(q14) v(q15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4)
+ v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12)
+ v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
.tran 0.1n {t_stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata full.txt v(clk) v(vdd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
.endc
.end
