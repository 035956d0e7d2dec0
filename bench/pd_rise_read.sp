pd_rise_read: whole rinboostsram, PD rising at a phase of a read of row 15
* ==============================================================================================
* pd_rise_read.sp  PD rise across a read of row 15
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/macro_dut.spice
.include $ROOT/tests/cases/pd_rise_read_stim.spice
.include $ROOT/bench/pd_rise_body.spice
.end
