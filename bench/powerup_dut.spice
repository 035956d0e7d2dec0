* ==============================================================================================
* powerup_dut.spice  rinboostsram at power-up, with its loads, PD and RST_N
* ==============================================================================================
.include $ROOT/netlist/rbs_macro.spice
* The sequencer is on kit cells: its gates come up with VDDP as on silicon, and with no
* event-driven device in the deck the ramps run at the default truncation tolerance.
.include $ROOT/bench/seq_gates_ports_view.spice

* --- macro ------------------------------------------------------------------------------------
* PD and RST_N come from this file's drivers; those of the stimulus file (nodes pd, rst_n) are
* left open, since their release times are those of the benches that start powered.
vvss  vss  0  0
xdut vdd vdd2 vss clk rst_n_pin pd_pin ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 bm8 bm9 bm10 bm11 bm12 bm13 bm14 bm15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rdy  rbs_macro

* --- output loads -----------------------------------------------------------------------------
xld_rdy  rdy  vss vss vdrv vdrv ld_rdy  sky130_fd_sc_hd__inv_1
xld_q0   q0   vss vss vdrv vdrv ld_q0   sky130_fd_sc_hd__inv_1
xld_q1   q1   vss vss vdrv vdrv ld_q1   sky130_fd_sc_hd__inv_1
xld_q2   q2   vss vss vdrv vdrv ld_q2   sky130_fd_sc_hd__inv_1
xld_q3   q3   vss vss vdrv vdrv ld_q3   sky130_fd_sc_hd__inv_1
xld_q4   q4   vss vss vdrv vdrv ld_q4   sky130_fd_sc_hd__inv_1
xld_q5   q5   vss vss vdrv vdrv ld_q5   sky130_fd_sc_hd__inv_1
xld_q6   q6   vss vss vdrv vdrv ld_q6   sky130_fd_sc_hd__inv_1
xld_q7   q7   vss vss vdrv vdrv ld_q7   sky130_fd_sc_hd__inv_1
xld_q8   q8   vss vss vdrv vdrv ld_q8   sky130_fd_sc_hd__inv_1
xld_q9   q9   vss vss vdrv vdrv ld_q9   sky130_fd_sc_hd__inv_1
xld_q10  q10  vss vss vdrv vdrv ld_q10  sky130_fd_sc_hd__inv_1
xld_q11  q11  vss vss vdrv vdrv ld_q11  sky130_fd_sc_hd__inv_1
xld_q12  q12  vss vss vdrv vdrv ld_q12  sky130_fd_sc_hd__inv_1
xld_q13  q13  vss vss vdrv vdrv ld_q13  sky130_fd_sc_hd__inv_1
xld_q14  q14  vss vss vdrv vdrv ld_q14  sky130_fd_sc_hd__inv_1
xld_q15  q15  vss vss vdrv vdrv ld_q15  sky130_fd_sc_hd__inv_1

* --- PD and RST_N drivers ---------------------------------------------------------------------
* on vdrv, which the decks ramp with VDD; the decks' sources src_pd_pin and src_rst_n_pin hold PD
* high and RST_N low through the ramps
rsrc_pd_pin     src_pd_pin     drv_pd_pin     100
rsrc_rst_n_pin  src_rst_n_pin  drv_rst_n_pin  100
xdrv_pd_pin     drv_pd_pin     vss vss vdrv vdrv pd_pin     sky130_fd_sc_hd__buf_2
xdrv_rst_n_pin  drv_rst_n_pin  vss vss vdrv vdrv rst_n_pin  sky130_fd_sc_hd__buf_2
