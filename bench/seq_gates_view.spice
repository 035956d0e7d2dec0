* ==============================================================================================
* seq_gates_view.spice  sequencer as its synthesised kit-cell netlist
* ==============================================================================================
* Stands in for the d_cosim view where the sequencer's supply moves or the clock is stopped:
* its gates run on VDDP like the real ones, and no event-driven device is left in the deck.
.include $ROOT/build/seq/rbs_seq_gates.spice
.subckt rbs_seq CLK RSTB PRE CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ BM0 BM1 BM2 BM3 BM4 BM5 BM6 BM7 BM8 BM9 BM10 BM11 BM12 BM13 BM14 BM15
+ AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ BMR0 BMR1 BMR2 BMR3 BMR4 BMR5 BMR6 BMR7 BMR8 BMR9 BMR10 BMR11 BMR12 BMR13 BMR14 BMR15
+ RD WR RDYI VDDP VSS
xgates CLK RSTB PRE CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ BM0 BM1 BM2 BM3 BM4 BM5 BM6 BM7 BM8 BM9 BM10 BM11 BM12 BM13 BM14 BM15
+ AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ BMR0 BMR1 BMR2 BMR3 BMR4 BMR5 BMR6 BMR7 BMR8 BMR9 BMR10 BMR11 BMR12 BMR13 BMR14 BMR15
+ RD WR RDYI VDDP VSS rbs_seq_gates
.ends rbs_seq
