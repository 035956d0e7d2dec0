pd_rise_write: whole rinboostsram, PD rising at a phase of a write of row 15
* ==============================================================================================
* pd_rise_write.sp  PD rise across a write of row 15
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/macro_dut.spice
.include $ROOT/tests/cases/pd_rise_write_stim.spice
.include $ROOT/bench/pd_rise_body.spice
.end
