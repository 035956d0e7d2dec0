* ==============================================================================================
* rbs_seq.spice  sequencer simulation view through d_cosim
* ==============================================================================================
* The deck must provide the kit's standard-cell SPICE and a global .param vdd, and `make seq-vvp`
* must have built the model and its d_cosim card.
.subckt rbs_seq CLK RSTB PRE CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 BM0 BM1 BM2 BM3 BM4 BM5 BM6 BM7 BM8 BM9 BM10 BM11 BM12 BM13 BM14 BM15 AR0 AR1 AR2 AR3 DR0
+ DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 BMR0 BMR1 BMR2 BMR3 BMR4
+ BMR5 BMR6 BMR7 BMR8 BMR9 BMR10 BMR11 BMR12 BMR13 BMR14 BMR15 RD WR RDYI VDDP VSS

* clock-to-output bounds (seq_max_*, seq_min_*) and the d_cosim model rbs_seq_cosim
.include ../rtl/rbs_seq_delays.spice
.include ../build/seq/rbs_seq_cosim.spice

* bridges and delay models
* Logic thresholds at half the supply; the bridges add 1 ps, the dac's 20 ps edges drive the
* output buffers, whose own delay comes on top of seq_max_* (a pessimistic view).
.model rbs_seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model rbs_seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12
.model rbs_seq_dly_ar d_buffer rise_delay={seq_max_ar} fall_delay={seq_max_ar} input_load=1e-15
.model rbs_seq_dly_dr d_buffer rise_delay={seq_max_dr} fall_delay={seq_max_dr} input_load=1e-15
.model rbs_seq_dly_bmr d_buffer rise_delay={seq_max_bmr} fall_delay={seq_max_bmr} input_load=1e-15
.model rbs_seq_dly_rd d_buffer rise_delay={seq_max_rd} fall_delay={seq_max_rd} input_load=1e-15
.model rbs_seq_dly_wr d_buffer rise_delay={seq_max_wr} fall_delay={seq_max_wr} input_load=1e-15
.model rbs_seq_dly_rdy d_buffer rise_delay={seq_max_rdy} fall_delay={seq_max_rdy} input_load=1e-15

* input buffers (A VGND VNB VPB VPWR X)
xib_CLK CLK VSS VSS VDDP VDDP b_CLK sky130_fd_sc_hd__buf_1
xib_RSTB RSTB VSS VSS VDDP VDDP b_RSTB sky130_fd_sc_hd__buf_1
xib_PRE PRE VSS VSS VDDP VDDP b_PRE sky130_fd_sc_hd__buf_1
xib_CE CE VSS VSS VDDP VDDP b_CE sky130_fd_sc_hd__buf_1
xib_WE WE VSS VSS VDDP VDDP b_WE sky130_fd_sc_hd__buf_1
xib_A0 A0 VSS VSS VDDP VDDP b_A0 sky130_fd_sc_hd__buf_1
xib_A1 A1 VSS VSS VDDP VDDP b_A1 sky130_fd_sc_hd__buf_1
xib_A2 A2 VSS VSS VDDP VDDP b_A2 sky130_fd_sc_hd__buf_1
xib_A3 A3 VSS VSS VDDP VDDP b_A3 sky130_fd_sc_hd__buf_1
xib_D0 D0 VSS VSS VDDP VDDP b_D0 sky130_fd_sc_hd__buf_1
xib_D1 D1 VSS VSS VDDP VDDP b_D1 sky130_fd_sc_hd__buf_1
xib_D2 D2 VSS VSS VDDP VDDP b_D2 sky130_fd_sc_hd__buf_1
xib_D3 D3 VSS VSS VDDP VDDP b_D3 sky130_fd_sc_hd__buf_1
xib_D4 D4 VSS VSS VDDP VDDP b_D4 sky130_fd_sc_hd__buf_1
xib_D5 D5 VSS VSS VDDP VDDP b_D5 sky130_fd_sc_hd__buf_1
xib_D6 D6 VSS VSS VDDP VDDP b_D6 sky130_fd_sc_hd__buf_1
xib_D7 D7 VSS VSS VDDP VDDP b_D7 sky130_fd_sc_hd__buf_1
xib_D8 D8 VSS VSS VDDP VDDP b_D8 sky130_fd_sc_hd__buf_1
xib_D9 D9 VSS VSS VDDP VDDP b_D9 sky130_fd_sc_hd__buf_1
xib_D10 D10 VSS VSS VDDP VDDP b_D10 sky130_fd_sc_hd__buf_1
xib_D11 D11 VSS VSS VDDP VDDP b_D11 sky130_fd_sc_hd__buf_1
xib_D12 D12 VSS VSS VDDP VDDP b_D12 sky130_fd_sc_hd__buf_1
xib_D13 D13 VSS VSS VDDP VDDP b_D13 sky130_fd_sc_hd__buf_1
xib_D14 D14 VSS VSS VDDP VDDP b_D14 sky130_fd_sc_hd__buf_1
xib_D15 D15 VSS VSS VDDP VDDP b_D15 sky130_fd_sc_hd__buf_1
xib_BM0 BM0 VSS VSS VDDP VDDP b_BM0 sky130_fd_sc_hd__buf_1
xib_BM1 BM1 VSS VSS VDDP VDDP b_BM1 sky130_fd_sc_hd__buf_1
xib_BM2 BM2 VSS VSS VDDP VDDP b_BM2 sky130_fd_sc_hd__buf_1
xib_BM3 BM3 VSS VSS VDDP VDDP b_BM3 sky130_fd_sc_hd__buf_1
xib_BM4 BM4 VSS VSS VDDP VDDP b_BM4 sky130_fd_sc_hd__buf_1
xib_BM5 BM5 VSS VSS VDDP VDDP b_BM5 sky130_fd_sc_hd__buf_1
xib_BM6 BM6 VSS VSS VDDP VDDP b_BM6 sky130_fd_sc_hd__buf_1
xib_BM7 BM7 VSS VSS VDDP VDDP b_BM7 sky130_fd_sc_hd__buf_1
xib_BM8 BM8 VSS VSS VDDP VDDP b_BM8 sky130_fd_sc_hd__buf_1
xib_BM9 BM9 VSS VSS VDDP VDDP b_BM9 sky130_fd_sc_hd__buf_1
xib_BM10 BM10 VSS VSS VDDP VDDP b_BM10 sky130_fd_sc_hd__buf_1
xib_BM11 BM11 VSS VSS VDDP VDDP b_BM11 sky130_fd_sc_hd__buf_1
xib_BM12 BM12 VSS VSS VDDP VDDP b_BM12 sky130_fd_sc_hd__buf_1
xib_BM13 BM13 VSS VSS VDDP VDDP b_BM13 sky130_fd_sc_hd__buf_1
xib_BM14 BM14 VSS VSS VDDP VDDP b_BM14 sky130_fd_sc_hd__buf_1
xib_BM15 BM15 VSS VSS VDDP VDDP b_BM15 sky130_fd_sc_hd__buf_1

* Power-on of the model: every register of the RTL has an asynchronous reset, which in silicon
* holds it cleared for as long as RSTB is low. Icarus acts on the edge only, and RSTB is already
* low when the simulation starts, so the view gives the model's RSTB one high pulse (0.1 ns)
* at the start: its falling edge clears the registers as the level would. The pulse reaches
* the model alone; nothing analog sees it.
vpor por VSS PWL(0 1 100p 1 110p 0)
aporb [ por ] [ d_por ] rbs_seq_por
.model rbs_seq_por adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
aporor [ d_RSTB_pin d_por ] d_RSTB rbs_seq_or
.model rbs_seq_or d_or rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15

* to logic, in the module's port order, buses most significant bit first
aadc [ b_CLK b_RSTB b_PRE b_CE b_WE b_A3 b_A2 b_A1 b_A0 b_D15 b_D14 b_D13 b_D12 b_D11 b_D10 b_D9
+ b_D8 b_D7 b_D6 b_D5 b_D4 b_D3 b_D2 b_D1 b_D0 b_BM15 b_BM14 b_BM13 b_BM12 b_BM11 b_BM10
+ b_BM9 b_BM8 b_BM7 b_BM6 b_BM5 b_BM4 b_BM3 b_BM2 b_BM1 b_BM0 ] [ d_CLK d_RSTB_pin d_PRE d_CE d_WE
+ d_A3 d_A2 d_A1 d_A0 d_D15 d_D14 d_D13 d_D12 d_D11 d_D10 d_D9 d_D8 d_D7 d_D6 d_D5 d_D4 d_D3
+ d_D2 d_D1 d_D0 d_BM15 d_BM14 d_BM13 d_BM12 d_BM11 d_BM10 d_BM9 d_BM8 d_BM7 d_BM6 d_BM5
+ d_BM4 d_BM3 d_BM2 d_BM1 d_BM0 ] rbs_seq_adc
acosim [ d_CLK d_RSTB d_PRE d_CE d_WE d_A3 d_A2 d_A1 d_A0 d_D15 d_D14 d_D13 d_D12 d_D11 d_D10 d_D9
+ d_D8 d_D7 d_D6 d_D5 d_D4 d_D3 d_D2 d_D1 d_D0 d_BM15 d_BM14 d_BM13 d_BM12 d_BM11 d_BM10
+ d_BM9 d_BM8 d_BM7 d_BM6 d_BM5 d_BM4 d_BM3 d_BM2 d_BM1 d_BM0 ] [ q_AR3 q_AR2 q_AR1 q_AR0
+ q_DR15 q_DR14 q_DR13 q_DR12 q_DR11 q_DR10 q_DR9 q_DR8 q_DR7 q_DR6 q_DR5 q_DR4 q_DR3 q_DR2
+ q_DR1 q_DR0 q_BMR15 q_BMR14 q_BMR13 q_BMR12 q_BMR11 q_BMR10 q_BMR9 q_BMR8 q_BMR7 q_BMR6
+ q_BMR5 q_BMR4 q_BMR3 q_BMR2 q_BMR1 q_BMR0 q_RD q_WR q_RDYI ] rbs_seq_cosim

* clock-to-output delays: every change waits its seq_max_* bound, which the flow's SDC holds
* the routed block to
adly_AR3 q_AR3 qd_AR3 rbs_seq_dly_ar
adly_AR2 q_AR2 qd_AR2 rbs_seq_dly_ar
adly_AR1 q_AR1 qd_AR1 rbs_seq_dly_ar
adly_AR0 q_AR0 qd_AR0 rbs_seq_dly_ar
adly_DR15 q_DR15 qd_DR15 rbs_seq_dly_dr
adly_DR14 q_DR14 qd_DR14 rbs_seq_dly_dr
adly_DR13 q_DR13 qd_DR13 rbs_seq_dly_dr
adly_DR12 q_DR12 qd_DR12 rbs_seq_dly_dr
adly_DR11 q_DR11 qd_DR11 rbs_seq_dly_dr
adly_DR10 q_DR10 qd_DR10 rbs_seq_dly_dr
adly_DR9 q_DR9 qd_DR9 rbs_seq_dly_dr
adly_DR8 q_DR8 qd_DR8 rbs_seq_dly_dr
adly_DR7 q_DR7 qd_DR7 rbs_seq_dly_dr
adly_DR6 q_DR6 qd_DR6 rbs_seq_dly_dr
adly_DR5 q_DR5 qd_DR5 rbs_seq_dly_dr
adly_DR4 q_DR4 qd_DR4 rbs_seq_dly_dr
adly_DR3 q_DR3 qd_DR3 rbs_seq_dly_dr
adly_DR2 q_DR2 qd_DR2 rbs_seq_dly_dr
adly_DR1 q_DR1 qd_DR1 rbs_seq_dly_dr
adly_DR0 q_DR0 qd_DR0 rbs_seq_dly_dr
adly_BMR15 q_BMR15 qd_BMR15 rbs_seq_dly_bmr
adly_BMR14 q_BMR14 qd_BMR14 rbs_seq_dly_bmr
adly_BMR13 q_BMR13 qd_BMR13 rbs_seq_dly_bmr
adly_BMR12 q_BMR12 qd_BMR12 rbs_seq_dly_bmr
adly_BMR11 q_BMR11 qd_BMR11 rbs_seq_dly_bmr
adly_BMR10 q_BMR10 qd_BMR10 rbs_seq_dly_bmr
adly_BMR9 q_BMR9 qd_BMR9 rbs_seq_dly_bmr
adly_BMR8 q_BMR8 qd_BMR8 rbs_seq_dly_bmr
adly_BMR7 q_BMR7 qd_BMR7 rbs_seq_dly_bmr
adly_BMR6 q_BMR6 qd_BMR6 rbs_seq_dly_bmr
adly_BMR5 q_BMR5 qd_BMR5 rbs_seq_dly_bmr
adly_BMR4 q_BMR4 qd_BMR4 rbs_seq_dly_bmr
adly_BMR3 q_BMR3 qd_BMR3 rbs_seq_dly_bmr
adly_BMR2 q_BMR2 qd_BMR2 rbs_seq_dly_bmr
adly_BMR1 q_BMR1 qd_BMR1 rbs_seq_dly_bmr
adly_BMR0 q_BMR0 qd_BMR0 rbs_seq_dly_bmr
adly_RD q_RD qd_RD rbs_seq_dly_rd
adly_WR q_WR qd_WR rbs_seq_dly_wr
adly_RDYI q_RDYI qd_RDYI rbs_seq_dly_rdy
adac [ qd_AR3 qd_AR2 qd_AR1 qd_AR0 qd_DR15 qd_DR14 qd_DR13 qd_DR12 qd_DR11 qd_DR10 qd_DR9
+ qd_DR8 qd_DR7 qd_DR6 qd_DR5 qd_DR4 qd_DR3 qd_DR2 qd_DR1 qd_DR0 qd_BMR15 qd_BMR14 qd_BMR13
+ qd_BMR12 qd_BMR11 qd_BMR10 qd_BMR9 qd_BMR8 qd_BMR7 qd_BMR6 qd_BMR5 qd_BMR4 qd_BMR3 qd_BMR2
+ qd_BMR1 qd_BMR0 qd_RD qd_WR qd_RDYI ] [ o_AR3 o_AR2 o_AR1 o_AR0 o_DR15
+ o_DR14 o_DR13 o_DR12 o_DR11 o_DR10 o_DR9 o_DR8 o_DR7 o_DR6 o_DR5 o_DR4 o_DR3 o_DR2 o_DR1
+ o_DR0 o_BMR15 o_BMR14 o_BMR13 o_BMR12 o_BMR11 o_BMR10 o_BMR9 o_BMR8 o_BMR7 o_BMR6 o_BMR5
+ o_BMR4 o_BMR3 o_BMR2 o_BMR1 o_BMR0 o_RD o_WR o_RDYI ] rbs_seq_dac

* output buffers
xob_AR0 o_AR0 VSS VSS VDDP VDDP AR0 sky130_fd_sc_hd__buf_2
xob_AR1 o_AR1 VSS VSS VDDP VDDP AR1 sky130_fd_sc_hd__buf_2
xob_AR2 o_AR2 VSS VSS VDDP VDDP AR2 sky130_fd_sc_hd__buf_2
xob_AR3 o_AR3 VSS VSS VDDP VDDP AR3 sky130_fd_sc_hd__buf_2
xob_DR0 o_DR0 VSS VSS VDDP VDDP DR0 sky130_fd_sc_hd__buf_2
xob_DR1 o_DR1 VSS VSS VDDP VDDP DR1 sky130_fd_sc_hd__buf_2
xob_DR2 o_DR2 VSS VSS VDDP VDDP DR2 sky130_fd_sc_hd__buf_2
xob_DR3 o_DR3 VSS VSS VDDP VDDP DR3 sky130_fd_sc_hd__buf_2
xob_DR4 o_DR4 VSS VSS VDDP VDDP DR4 sky130_fd_sc_hd__buf_2
xob_DR5 o_DR5 VSS VSS VDDP VDDP DR5 sky130_fd_sc_hd__buf_2
xob_DR6 o_DR6 VSS VSS VDDP VDDP DR6 sky130_fd_sc_hd__buf_2
xob_DR7 o_DR7 VSS VSS VDDP VDDP DR7 sky130_fd_sc_hd__buf_2
xob_DR8 o_DR8 VSS VSS VDDP VDDP DR8 sky130_fd_sc_hd__buf_2
xob_DR9 o_DR9 VSS VSS VDDP VDDP DR9 sky130_fd_sc_hd__buf_2
xob_DR10 o_DR10 VSS VSS VDDP VDDP DR10 sky130_fd_sc_hd__buf_2
xob_DR11 o_DR11 VSS VSS VDDP VDDP DR11 sky130_fd_sc_hd__buf_2
xob_DR12 o_DR12 VSS VSS VDDP VDDP DR12 sky130_fd_sc_hd__buf_2
xob_DR13 o_DR13 VSS VSS VDDP VDDP DR13 sky130_fd_sc_hd__buf_2
xob_DR14 o_DR14 VSS VSS VDDP VDDP DR14 sky130_fd_sc_hd__buf_2
xob_DR15 o_DR15 VSS VSS VDDP VDDP DR15 sky130_fd_sc_hd__buf_2
xob_BMR0 o_BMR0 VSS VSS VDDP VDDP BMR0 sky130_fd_sc_hd__buf_2
xob_BMR1 o_BMR1 VSS VSS VDDP VDDP BMR1 sky130_fd_sc_hd__buf_2
xob_BMR2 o_BMR2 VSS VSS VDDP VDDP BMR2 sky130_fd_sc_hd__buf_2
xob_BMR3 o_BMR3 VSS VSS VDDP VDDP BMR3 sky130_fd_sc_hd__buf_2
xob_BMR4 o_BMR4 VSS VSS VDDP VDDP BMR4 sky130_fd_sc_hd__buf_2
xob_BMR5 o_BMR5 VSS VSS VDDP VDDP BMR5 sky130_fd_sc_hd__buf_2
xob_BMR6 o_BMR6 VSS VSS VDDP VDDP BMR6 sky130_fd_sc_hd__buf_2
xob_BMR7 o_BMR7 VSS VSS VDDP VDDP BMR7 sky130_fd_sc_hd__buf_2
xob_BMR8 o_BMR8 VSS VSS VDDP VDDP BMR8 sky130_fd_sc_hd__buf_2
xob_BMR9 o_BMR9 VSS VSS VDDP VDDP BMR9 sky130_fd_sc_hd__buf_2
xob_BMR10 o_BMR10 VSS VSS VDDP VDDP BMR10 sky130_fd_sc_hd__buf_2
xob_BMR11 o_BMR11 VSS VSS VDDP VDDP BMR11 sky130_fd_sc_hd__buf_2
xob_BMR12 o_BMR12 VSS VSS VDDP VDDP BMR12 sky130_fd_sc_hd__buf_2
xob_BMR13 o_BMR13 VSS VSS VDDP VDDP BMR13 sky130_fd_sc_hd__buf_2
xob_BMR14 o_BMR14 VSS VSS VDDP VDDP BMR14 sky130_fd_sc_hd__buf_2
xob_BMR15 o_BMR15 VSS VSS VDDP VDDP BMR15 sky130_fd_sc_hd__buf_2
xob_RD o_RD VSS VSS VDDP VDDP RD sky130_fd_sc_hd__buf_2
xob_WR o_WR VSS VSS VDDP VDDP WR sky130_fd_sc_hd__buf_2
xob_RDYI o_RDYI VSS VSS VDDP VDDP RDYI sky130_fd_sc_hd__buf_2
.ends rbs_seq
