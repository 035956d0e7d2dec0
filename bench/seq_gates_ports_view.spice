* ==============================================================================================
* seq_gates_ports_view.spice  sequencer on kit cells, with the flow's port cells
* ==============================================================================================
* The synthesised netlist of seq_gates_view.spice behind the cells that the flow puts at the
* routed block's ports: two clock buffers on CLK, an input buffer on every other pin, and a
* hold-repair delay gate ahead of the buffer on each D and BM. Without them the single and4b_1
* that opens the 32 data latches shuts them 0.6 ns after CLK rises at ss_cold, just as the next
* word arrives, and its falling bits pass into DR. The enable's own clock tree is left out, so
* the latches shut earlier than in the routed block, whose hold the flow times.
.include $ROOT/build/seq/rbs_seq_gates.spice
.subckt rbs_seq CLK RSTB PRE CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ BM0 BM1 BM2 BM3 BM4 BM5 BM6 BM7 BM8 BM9 BM10 BM11 BM12 BM13 BM14 BM15
+ AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ BMR0 BMR1 BMR2 BMR3 BMR4 BMR5 BMR6 BMR7 BMR8 BMR9 BMR10 BMR11 BMR12 BMR13 BMR14 BMR15
+ RD WR RDYI VDDP VSS
xgates c_CLK b_RSTB b_PRE b_CE b_WE b_A0 b_A1 b_A2 b_A3
+ b_D0 b_D1 b_D2 b_D3 b_D4 b_D5 b_D6 b_D7 b_D8 b_D9 b_D10 b_D11 b_D12 b_D13 b_D14 b_D15
+ b_BM0 b_BM1 b_BM2 b_BM3 b_BM4 b_BM5 b_BM6 b_BM7 b_BM8 b_BM9 b_BM10 b_BM11 b_BM12 b_BM13 b_BM14 b_BM15
+ AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ BMR0 BMR1 BMR2 BMR3 BMR4 BMR5 BMR6 BMR7 BMR8 BMR9 BMR10 BMR11 BMR12 BMR13 BMR14 BMR15
+ RD WR RDYI VDDP VSS rbs_seq_gates

* --- clock buffers (A VGND VNB VPB VPWR X) ----------------------------------------------------
xck0 CLK   VSS VSS VDDP VDDP t_CLK sky130_fd_sc_hd__clkbuf_8
xck1 t_CLK VSS VSS VDDP VDDP c_CLK sky130_fd_sc_hd__clkbuf_8

* --- input buffers ----------------------------------------------------------------------------
xib_RSTB  RSTB    VSS VSS VDDP VDDP b_RSTB  sky130_fd_sc_hd__clkdlybuf4s18_1
xib_PRE   PRE     VSS VSS VDDP VDDP b_PRE   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_CE    CE      VSS VSS VDDP VDDP b_CE    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_WE    WE      VSS VSS VDDP VDDP b_WE    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_A0    A0      VSS VSS VDDP VDDP b_A0    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_A1    A1      VSS VSS VDDP VDDP b_A1    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_A2    A2      VSS VSS VDDP VDDP b_A2    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_A3    A3      VSS VSS VDDP VDDP b_A3    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D0    h_D0    VSS VSS VDDP VDDP b_D0    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D1    h_D1    VSS VSS VDDP VDDP b_D1    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D2    h_D2    VSS VSS VDDP VDDP b_D2    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D3    h_D3    VSS VSS VDDP VDDP b_D3    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D4    h_D4    VSS VSS VDDP VDDP b_D4    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D5    h_D5    VSS VSS VDDP VDDP b_D5    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D6    h_D6    VSS VSS VDDP VDDP b_D6    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D7    h_D7    VSS VSS VDDP VDDP b_D7    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D8    h_D8    VSS VSS VDDP VDDP b_D8    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D9    h_D9    VSS VSS VDDP VDDP b_D9    sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D10   h_D10   VSS VSS VDDP VDDP b_D10   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D11   h_D11   VSS VSS VDDP VDDP b_D11   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D12   h_D12   VSS VSS VDDP VDDP b_D12   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D13   h_D13   VSS VSS VDDP VDDP b_D13   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D14   h_D14   VSS VSS VDDP VDDP b_D14   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_D15   h_D15   VSS VSS VDDP VDDP b_D15   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM0   h_BM0   VSS VSS VDDP VDDP b_BM0   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM1   h_BM1   VSS VSS VDDP VDDP b_BM1   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM2   h_BM2   VSS VSS VDDP VDDP b_BM2   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM3   h_BM3   VSS VSS VDDP VDDP b_BM3   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM4   h_BM4   VSS VSS VDDP VDDP b_BM4   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM5   h_BM5   VSS VSS VDDP VDDP b_BM5   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM6   h_BM6   VSS VSS VDDP VDDP b_BM6   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM7   h_BM7   VSS VSS VDDP VDDP b_BM7   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM8   h_BM8   VSS VSS VDDP VDDP b_BM8   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM9   h_BM9   VSS VSS VDDP VDDP b_BM9   sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM10  h_BM10  VSS VSS VDDP VDDP b_BM10  sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM11  h_BM11  VSS VSS VDDP VDDP b_BM11  sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM12  h_BM12  VSS VSS VDDP VDDP b_BM12  sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM13  h_BM13  VSS VSS VDDP VDDP b_BM13  sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM14  h_BM14  VSS VSS VDDP VDDP b_BM14  sky130_fd_sc_hd__clkdlybuf4s18_1
xib_BM15  h_BM15  VSS VSS VDDP VDDP b_BM15  sky130_fd_sc_hd__clkdlybuf4s18_1

* --- hold repair ------------------------------------------------------------------------------
xhd_D0    D0      VSS VSS VDDP VDDP h_D0    sky130_fd_sc_hd__dlygate4sd3_1
xhd_D1    D1      VSS VSS VDDP VDDP h_D1    sky130_fd_sc_hd__dlygate4sd3_1
xhd_D2    D2      VSS VSS VDDP VDDP h_D2    sky130_fd_sc_hd__dlygate4sd3_1
xhd_D3    D3      VSS VSS VDDP VDDP h_D3    sky130_fd_sc_hd__dlygate4sd3_1
xhd_D4    D4      VSS VSS VDDP VDDP h_D4    sky130_fd_sc_hd__dlygate4sd3_1
xhd_D5    D5      VSS VSS VDDP VDDP h_D5    sky130_fd_sc_hd__dlygate4sd3_1
xhd_D6    D6      VSS VSS VDDP VDDP h_D6    sky130_fd_sc_hd__dlygate4sd3_1
xhd_D7    D7      VSS VSS VDDP VDDP h_D7    sky130_fd_sc_hd__dlygate4sd3_1
xhd_D8    D8      VSS VSS VDDP VDDP h_D8    sky130_fd_sc_hd__dlygate4sd3_1
xhd_D9    D9      VSS VSS VDDP VDDP h_D9    sky130_fd_sc_hd__dlygate4sd3_1
xhd_D10   D10     VSS VSS VDDP VDDP h_D10   sky130_fd_sc_hd__dlygate4sd3_1
xhd_D11   D11     VSS VSS VDDP VDDP h_D11   sky130_fd_sc_hd__dlygate4sd3_1
xhd_D12   D12     VSS VSS VDDP VDDP h_D12   sky130_fd_sc_hd__dlygate4sd3_1
xhd_D13   D13     VSS VSS VDDP VDDP h_D13   sky130_fd_sc_hd__dlygate4sd3_1
xhd_D14   D14     VSS VSS VDDP VDDP h_D14   sky130_fd_sc_hd__dlygate4sd3_1
xhd_D15   D15     VSS VSS VDDP VDDP h_D15   sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM0   BM0     VSS VSS VDDP VDDP h_BM0   sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM1   BM1     VSS VSS VDDP VDDP h_BM1   sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM2   BM2     VSS VSS VDDP VDDP h_BM2   sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM3   BM3     VSS VSS VDDP VDDP h_BM3   sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM4   BM4     VSS VSS VDDP VDDP h_BM4   sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM5   BM5     VSS VSS VDDP VDDP h_BM5   sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM6   BM6     VSS VSS VDDP VDDP h_BM6   sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM7   BM7     VSS VSS VDDP VDDP h_BM7   sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM8   BM8     VSS VSS VDDP VDDP h_BM8   sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM9   BM9     VSS VSS VDDP VDDP h_BM9   sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM10  BM10    VSS VSS VDDP VDDP h_BM10  sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM11  BM11    VSS VSS VDDP VDDP h_BM11  sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM12  BM12    VSS VSS VDDP VDDP h_BM12  sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM13  BM13    VSS VSS VDDP VDDP h_BM13  sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM14  BM14    VSS VSS VDDP VDDP h_BM14  sky130_fd_sc_hd__dlygate4sd3_1
xhd_BM15  BM15    VSS VSS VDDP VDDP h_BM15  sky130_fd_sc_hd__dlygate4sd3_1
.ends rbs_seq
