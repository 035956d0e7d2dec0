idle: whole rinboostsram in active idle, clock stopped, PD low
* ==============================================================================================
* idle.sp  active-idle leakage with the clock stopped
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/macro_dut_gates.spice
.include $ROOT/tests/cases/idle_stim.spice

* --- supplies ---------------------------------------------------------------------------------
* on from the start, so that the array's initial state (checkerboard) holds
vvdd  vdd  0 {vdd}
vvdd2 vdd2 0 {vdd2}

* --- record -----------------------------------------------------------------------------------
.save
+ v(clk) v(vdd) v(vdd2) i(vvdd) i(vvdd2) v(xdut.vddp) v(xdut.pda) v(xdut.cs0)
+ v(xdut.cs1) v(xdut.cs2) v(xdut.cs3) v(xdut.cs4) v(xdut.cs5) v(xdut.cs6) v(xdut.cs7) v(xdut.cs8)
+ v(xdut.cs9) v(xdut.cs10) v(xdut.cs11) v(xdut.cs12) v(xdut.cs13) v(xdut.cs14) v(xdut.cs15) v(xdut.wlb0)
+ v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8)
+ v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15) v(xdut.xcore.xr0c0_d)
+ v(xdut.xcore.xr0c1_d) v(xdut.xcore.xr0c2_d) v(xdut.xcore.xr0c3_d) v(xdut.xcore.xr0c4_d) v(xdut.xcore.xr0c5_d) v(xdut.xcore.xr0c6_d) v(xdut.xcore.xr0c7_d) v(xdut.xcore.xr0c8_d)
+ v(xdut.xcore.xr0c9_d) v(xdut.xcore.xr0c10_d) v(xdut.xcore.xr0c11_d) v(xdut.xcore.xr0c12_d) v(xdut.xcore.xr0c13_d) v(xdut.xcore.xr0c14_d) v(xdut.xcore.xr0c15_d) v(xdut.xcore.xr1c0_d)
+ v(xdut.xcore.xr1c1_d) v(xdut.xcore.xr1c2_d) v(xdut.xcore.xr1c3_d) v(xdut.xcore.xr1c4_d) v(xdut.xcore.xr1c5_d) v(xdut.xcore.xr1c6_d) v(xdut.xcore.xr1c7_d) v(xdut.xcore.xr1c8_d)
+ v(xdut.xcore.xr1c9_d) v(xdut.xcore.xr1c10_d) v(xdut.xcore.xr1c11_d) v(xdut.xcore.xr1c12_d) v(xdut.xcore.xr1c13_d) v(xdut.xcore.xr1c14_d) v(xdut.xcore.xr1c15_d) v(xdut.xcore.xr2c0_d)
+ v(xdut.xcore.xr2c1_d) v(xdut.xcore.xr2c2_d) v(xdut.xcore.xr2c3_d) v(xdut.xcore.xr2c4_d) v(xdut.xcore.xr2c5_d) v(xdut.xcore.xr2c6_d) v(xdut.xcore.xr2c7_d) v(xdut.xcore.xr2c8_d)
+ v(xdut.xcore.xr2c9_d) v(xdut.xcore.xr2c10_d) v(xdut.xcore.xr2c11_d) v(xdut.xcore.xr2c12_d) v(xdut.xcore.xr2c13_d) v(xdut.xcore.xr2c14_d) v(xdut.xcore.xr2c15_d) v(xdut.xcore.xr3c0_d)
+ v(xdut.xcore.xr3c1_d) v(xdut.xcore.xr3c2_d) v(xdut.xcore.xr3c3_d) v(xdut.xcore.xr3c4_d) v(xdut.xcore.xr3c5_d) v(xdut.xcore.xr3c6_d) v(xdut.xcore.xr3c7_d) v(xdut.xcore.xr3c8_d)
+ v(xdut.xcore.xr3c9_d) v(xdut.xcore.xr3c10_d) v(xdut.xcore.xr3c11_d) v(xdut.xcore.xr3c12_d) v(xdut.xcore.xr3c13_d) v(xdut.xcore.xr3c14_d) v(xdut.xcore.xr3c15_d) v(xdut.xcore.xr4c0_d)
+ v(xdut.xcore.xr4c1_d) v(xdut.xcore.xr4c2_d) v(xdut.xcore.xr4c3_d) v(xdut.xcore.xr4c4_d) v(xdut.xcore.xr4c5_d) v(xdut.xcore.xr4c6_d) v(xdut.xcore.xr4c7_d) v(xdut.xcore.xr4c8_d)
+ v(xdut.xcore.xr4c9_d) v(xdut.xcore.xr4c10_d) v(xdut.xcore.xr4c11_d) v(xdut.xcore.xr4c12_d) v(xdut.xcore.xr4c13_d) v(xdut.xcore.xr4c14_d) v(xdut.xcore.xr4c15_d) v(xdut.xcore.xr5c0_d)
+ v(xdut.xcore.xr5c1_d) v(xdut.xcore.xr5c2_d) v(xdut.xcore.xr5c3_d) v(xdut.xcore.xr5c4_d) v(xdut.xcore.xr5c5_d) v(xdut.xcore.xr5c6_d) v(xdut.xcore.xr5c7_d) v(xdut.xcore.xr5c8_d)
+ v(xdut.xcore.xr5c9_d) v(xdut.xcore.xr5c10_d) v(xdut.xcore.xr5c11_d) v(xdut.xcore.xr5c12_d) v(xdut.xcore.xr5c13_d) v(xdut.xcore.xr5c14_d) v(xdut.xcore.xr5c15_d) v(xdut.xcore.xr6c0_d)
+ v(xdut.xcore.xr6c1_d) v(xdut.xcore.xr6c2_d) v(xdut.xcore.xr6c3_d) v(xdut.xcore.xr6c4_d) v(xdut.xcore.xr6c5_d) v(xdut.xcore.xr6c6_d) v(xdut.xcore.xr6c7_d) v(xdut.xcore.xr6c8_d)
+ v(xdut.xcore.xr6c9_d) v(xdut.xcore.xr6c10_d) v(xdut.xcore.xr6c11_d) v(xdut.xcore.xr6c12_d) v(xdut.xcore.xr6c13_d) v(xdut.xcore.xr6c14_d) v(xdut.xcore.xr6c15_d) v(xdut.xcore.xr7c0_d)
+ v(xdut.xcore.xr7c1_d) v(xdut.xcore.xr7c2_d) v(xdut.xcore.xr7c3_d) v(xdut.xcore.xr7c4_d) v(xdut.xcore.xr7c5_d) v(xdut.xcore.xr7c6_d) v(xdut.xcore.xr7c7_d) v(xdut.xcore.xr7c8_d)
+ v(xdut.xcore.xr7c9_d) v(xdut.xcore.xr7c10_d) v(xdut.xcore.xr7c11_d) v(xdut.xcore.xr7c12_d) v(xdut.xcore.xr7c13_d) v(xdut.xcore.xr7c14_d) v(xdut.xcore.xr7c15_d) v(xdut.xcore.xr8c0_d)
+ v(xdut.xcore.xr8c1_d) v(xdut.xcore.xr8c2_d) v(xdut.xcore.xr8c3_d) v(xdut.xcore.xr8c4_d) v(xdut.xcore.xr8c5_d) v(xdut.xcore.xr8c6_d) v(xdut.xcore.xr8c7_d) v(xdut.xcore.xr8c8_d)
+ v(xdut.xcore.xr8c9_d) v(xdut.xcore.xr8c10_d) v(xdut.xcore.xr8c11_d) v(xdut.xcore.xr8c12_d) v(xdut.xcore.xr8c13_d) v(xdut.xcore.xr8c14_d) v(xdut.xcore.xr8c15_d) v(xdut.xcore.xr9c0_d)
+ v(xdut.xcore.xr9c1_d) v(xdut.xcore.xr9c2_d) v(xdut.xcore.xr9c3_d) v(xdut.xcore.xr9c4_d) v(xdut.xcore.xr9c5_d) v(xdut.xcore.xr9c6_d) v(xdut.xcore.xr9c7_d) v(xdut.xcore.xr9c8_d)
+ v(xdut.xcore.xr9c9_d) v(xdut.xcore.xr9c10_d) v(xdut.xcore.xr9c11_d) v(xdut.xcore.xr9c12_d) v(xdut.xcore.xr9c13_d) v(xdut.xcore.xr9c14_d) v(xdut.xcore.xr9c15_d) v(xdut.xcore.xr10c0_d)
+ v(xdut.xcore.xr10c1_d) v(xdut.xcore.xr10c2_d) v(xdut.xcore.xr10c3_d) v(xdut.xcore.xr10c4_d) v(xdut.xcore.xr10c5_d) v(xdut.xcore.xr10c6_d) v(xdut.xcore.xr10c7_d) v(xdut.xcore.xr10c8_d)
+ v(xdut.xcore.xr10c9_d) v(xdut.xcore.xr10c10_d) v(xdut.xcore.xr10c11_d) v(xdut.xcore.xr10c12_d) v(xdut.xcore.xr10c13_d) v(xdut.xcore.xr10c14_d) v(xdut.xcore.xr10c15_d) v(xdut.xcore.xr11c0_d)
+ v(xdut.xcore.xr11c1_d) v(xdut.xcore.xr11c2_d) v(xdut.xcore.xr11c3_d) v(xdut.xcore.xr11c4_d) v(xdut.xcore.xr11c5_d) v(xdut.xcore.xr11c6_d) v(xdut.xcore.xr11c7_d) v(xdut.xcore.xr11c8_d)
+ v(xdut.xcore.xr11c9_d) v(xdut.xcore.xr11c10_d) v(xdut.xcore.xr11c11_d) v(xdut.xcore.xr11c12_d) v(xdut.xcore.xr11c13_d) v(xdut.xcore.xr11c14_d) v(xdut.xcore.xr11c15_d) v(xdut.xcore.xr12c0_d)
+ v(xdut.xcore.xr12c1_d) v(xdut.xcore.xr12c2_d) v(xdut.xcore.xr12c3_d) v(xdut.xcore.xr12c4_d) v(xdut.xcore.xr12c5_d) v(xdut.xcore.xr12c6_d) v(xdut.xcore.xr12c7_d) v(xdut.xcore.xr12c8_d)
+ v(xdut.xcore.xr12c9_d) v(xdut.xcore.xr12c10_d) v(xdut.xcore.xr12c11_d) v(xdut.xcore.xr12c12_d) v(xdut.xcore.xr12c13_d) v(xdut.xcore.xr12c14_d) v(xdut.xcore.xr12c15_d) v(xdut.xcore.xr13c0_d)
+ v(xdut.xcore.xr13c1_d) v(xdut.xcore.xr13c2_d) v(xdut.xcore.xr13c3_d) v(xdut.xcore.xr13c4_d) v(xdut.xcore.xr13c5_d) v(xdut.xcore.xr13c6_d) v(xdut.xcore.xr13c7_d) v(xdut.xcore.xr13c8_d)
+ v(xdut.xcore.xr13c9_d) v(xdut.xcore.xr13c10_d) v(xdut.xcore.xr13c11_d) v(xdut.xcore.xr13c12_d) v(xdut.xcore.xr13c13_d) v(xdut.xcore.xr13c14_d) v(xdut.xcore.xr13c15_d) v(xdut.xcore.xr14c0_d)
+ v(xdut.xcore.xr14c1_d) v(xdut.xcore.xr14c2_d) v(xdut.xcore.xr14c3_d) v(xdut.xcore.xr14c4_d) v(xdut.xcore.xr14c5_d) v(xdut.xcore.xr14c6_d) v(xdut.xcore.xr14c7_d) v(xdut.xcore.xr14c8_d)
+ v(xdut.xcore.xr14c9_d) v(xdut.xcore.xr14c10_d) v(xdut.xcore.xr14c11_d) v(xdut.xcore.xr14c12_d) v(xdut.xcore.xr14c13_d) v(xdut.xcore.xr14c14_d) v(xdut.xcore.xr14c15_d) v(xdut.xcore.xr15c0_d)
+ v(xdut.xcore.xr15c1_d) v(xdut.xcore.xr15c2_d) v(xdut.xcore.xr15c3_d) v(xdut.xcore.xr15c4_d) v(xdut.xcore.xr15c5_d) v(xdut.xcore.xr15c6_d) v(xdut.xcore.xr15c7_d) v(xdut.xcore.xr15c8_d)
+ v(xdut.xcore.xr15c9_d) v(xdut.xcore.xr15c10_d) v(xdut.xcore.xr15c11_d) v(xdut.xcore.xr15c12_d) v(xdut.xcore.xr15c13_d) v(xdut.xcore.xr15c14_d) v(xdut.xcore.xr15c15_d)
.tran 1n 1u
.control
set wr_singlescale
set wr_vecnames
* The generated clock runs for ever: it is cut to its first pulse, whose fall releases RDY,
* and stays low from 15 ns on. No access is requested.
let vhi = @vvdd[dc]
alter @vsrc_clk[pulse] = [ 0 $&vhi 9.9n 0.2n 0.2n 4.8n 10u ]
run
wrdata idle.txt v(clk) v(vdd) v(vdd2) i(vvdd) i(vvdd2) v(xdut.vddp) v(xdut.pda) v(xdut.cs0) v(xdut.cs1) v(xdut.cs2) v(xdut.cs3) v(xdut.cs4) v(xdut.cs5) v(xdut.cs6) v(xdut.cs7) v(xdut.cs8) v(xdut.cs9) v(xdut.cs10) v(xdut.cs11) v(xdut.cs12) v(xdut.cs13) v(xdut.cs14) v(xdut.cs15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15) v(xdut.xcore.xr0c0_d) v(xdut.xcore.xr0c1_d) v(xdut.xcore.xr0c2_d) v(xdut.xcore.xr0c3_d) v(xdut.xcore.xr0c4_d) v(xdut.xcore.xr0c5_d) v(xdut.xcore.xr0c6_d) v(xdut.xcore.xr0c7_d) v(xdut.xcore.xr0c8_d) v(xdut.xcore.xr0c9_d) v(xdut.xcore.xr0c10_d) v(xdut.xcore.xr0c11_d) v(xdut.xcore.xr0c12_d) v(xdut.xcore.xr0c13_d) v(xdut.xcore.xr0c14_d) v(xdut.xcore.xr0c15_d) v(xdut.xcore.xr1c0_d) v(xdut.xcore.xr1c1_d) v(xdut.xcore.xr1c2_d) v(xdut.xcore.xr1c3_d) v(xdut.xcore.xr1c4_d) v(xdut.xcore.xr1c5_d) v(xdut.xcore.xr1c6_d) v(xdut.xcore.xr1c7_d) v(xdut.xcore.xr1c8_d) v(xdut.xcore.xr1c9_d) v(xdut.xcore.xr1c10_d) v(xdut.xcore.xr1c11_d) v(xdut.xcore.xr1c12_d) v(xdut.xcore.xr1c13_d) v(xdut.xcore.xr1c14_d) v(xdut.xcore.xr1c15_d) v(xdut.xcore.xr2c0_d) v(xdut.xcore.xr2c1_d) v(xdut.xcore.xr2c2_d) v(xdut.xcore.xr2c3_d) v(xdut.xcore.xr2c4_d) v(xdut.xcore.xr2c5_d) v(xdut.xcore.xr2c6_d) v(xdut.xcore.xr2c7_d) v(xdut.xcore.xr2c8_d) v(xdut.xcore.xr2c9_d) v(xdut.xcore.xr2c10_d) v(xdut.xcore.xr2c11_d) v(xdut.xcore.xr2c12_d) v(xdut.xcore.xr2c13_d) v(xdut.xcore.xr2c14_d) v(xdut.xcore.xr2c15_d) v(xdut.xcore.xr3c0_d) v(xdut.xcore.xr3c1_d) v(xdut.xcore.xr3c2_d) v(xdut.xcore.xr3c3_d) v(xdut.xcore.xr3c4_d) v(xdut.xcore.xr3c5_d) v(xdut.xcore.xr3c6_d) v(xdut.xcore.xr3c7_d) v(xdut.xcore.xr3c8_d) v(xdut.xcore.xr3c9_d) v(xdut.xcore.xr3c10_d) v(xdut.xcore.xr3c11_d) v(xdut.xcore.xr3c12_d) v(xdut.xcore.xr3c13_d) v(xdut.xcore.xr3c14_d) v(xdut.xcore.xr3c15_d) v(xdut.xcore.xr4c0_d) v(xdut.xcore.xr4c1_d) v(xdut.xcore.xr4c2_d) v(xdut.xcore.xr4c3_d) v(xdut.xcore.xr4c4_d) v(xdut.xcore.xr4c5_d) v(xdut.xcore.xr4c6_d) v(xdut.xcore.xr4c7_d) v(xdut.xcore.xr4c8_d) v(xdut.xcore.xr4c9_d) v(xdut.xcore.xr4c10_d) v(xdut.xcore.xr4c11_d) v(xdut.xcore.xr4c12_d) v(xdut.xcore.xr4c13_d) v(xdut.xcore.xr4c14_d) v(xdut.xcore.xr4c15_d) v(xdut.xcore.xr5c0_d) v(xdut.xcore.xr5c1_d) v(xdut.xcore.xr5c2_d) v(xdut.xcore.xr5c3_d) v(xdut.xcore.xr5c4_d) v(xdut.xcore.xr5c5_d) v(xdut.xcore.xr5c6_d) v(xdut.xcore.xr5c7_d) v(xdut.xcore.xr5c8_d) v(xdut.xcore.xr5c9_d) v(xdut.xcore.xr5c10_d) v(xdut.xcore.xr5c11_d) v(xdut.xcore.xr5c12_d) v(xdut.xcore.xr5c13_d) v(xdut.xcore.xr5c14_d) v(xdut.xcore.xr5c15_d) v(xdut.xcore.xr6c0_d) v(xdut.xcore.xr6c1_d) v(xdut.xcore.xr6c2_d) v(xdut.xcore.xr6c3_d) v(xdut.xcore.xr6c4_d) v(xdut.xcore.xr6c5_d) v(xdut.xcore.xr6c6_d) v(xdut.xcore.xr6c7_d) v(xdut.xcore.xr6c8_d) v(xdut.xcore.xr6c9_d) v(xdut.xcore.xr6c10_d) v(xdut.xcore.xr6c11_d) v(xdut.xcore.xr6c12_d) v(xdut.xcore.xr6c13_d) v(xdut.xcore.xr6c14_d) v(xdut.xcore.xr6c15_d) v(xdut.xcore.xr7c0_d) v(xdut.xcore.xr7c1_d) v(xdut.xcore.xr7c2_d) v(xdut.xcore.xr7c3_d) v(xdut.xcore.xr7c4_d) v(xdut.xcore.xr7c5_d) v(xdut.xcore.xr7c6_d) v(xdut.xcore.xr7c7_d) v(xdut.xcore.xr7c8_d) v(xdut.xcore.xr7c9_d) v(xdut.xcore.xr7c10_d) v(xdut.xcore.xr7c11_d) v(xdut.xcore.xr7c12_d) v(xdut.xcore.xr7c13_d) v(xdut.xcore.xr7c14_d) v(xdut.xcore.xr7c15_d) v(xdut.xcore.xr8c0_d) v(xdut.xcore.xr8c1_d) v(xdut.xcore.xr8c2_d) v(xdut.xcore.xr8c3_d) v(xdut.xcore.xr8c4_d) v(xdut.xcore.xr8c5_d) v(xdut.xcore.xr8c6_d) v(xdut.xcore.xr8c7_d) v(xdut.xcore.xr8c8_d) v(xdut.xcore.xr8c9_d) v(xdut.xcore.xr8c10_d) v(xdut.xcore.xr8c11_d) v(xdut.xcore.xr8c12_d) v(xdut.xcore.xr8c13_d) v(xdut.xcore.xr8c14_d) v(xdut.xcore.xr8c15_d) v(xdut.xcore.xr9c0_d) v(xdut.xcore.xr9c1_d) v(xdut.xcore.xr9c2_d) v(xdut.xcore.xr9c3_d) v(xdut.xcore.xr9c4_d) v(xdut.xcore.xr9c5_d) v(xdut.xcore.xr9c6_d) v(xdut.xcore.xr9c7_d) v(xdut.xcore.xr9c8_d) v(xdut.xcore.xr9c9_d) v(xdut.xcore.xr9c10_d) v(xdut.xcore.xr9c11_d) v(xdut.xcore.xr9c12_d) v(xdut.xcore.xr9c13_d) v(xdut.xcore.xr9c14_d) v(xdut.xcore.xr9c15_d) v(xdut.xcore.xr10c0_d) v(xdut.xcore.xr10c1_d) v(xdut.xcore.xr10c2_d) v(xdut.xcore.xr10c3_d) v(xdut.xcore.xr10c4_d) v(xdut.xcore.xr10c5_d) v(xdut.xcore.xr10c6_d) v(xdut.xcore.xr10c7_d) v(xdut.xcore.xr10c8_d) v(xdut.xcore.xr10c9_d) v(xdut.xcore.xr10c10_d) v(xdut.xcore.xr10c11_d) v(xdut.xcore.xr10c12_d) v(xdut.xcore.xr10c13_d) v(xdut.xcore.xr10c14_d) v(xdut.xcore.xr10c15_d) v(xdut.xcore.xr11c0_d) v(xdut.xcore.xr11c1_d) v(xdut.xcore.xr11c2_d) v(xdut.xcore.xr11c3_d) v(xdut.xcore.xr11c4_d) v(xdut.xcore.xr11c5_d) v(xdut.xcore.xr11c6_d) v(xdut.xcore.xr11c7_d) v(xdut.xcore.xr11c8_d) v(xdut.xcore.xr11c9_d) v(xdut.xcore.xr11c10_d) v(xdut.xcore.xr11c11_d) v(xdut.xcore.xr11c12_d) v(xdut.xcore.xr11c13_d) v(xdut.xcore.xr11c14_d) v(xdut.xcore.xr11c15_d) v(xdut.xcore.xr12c0_d) v(xdut.xcore.xr12c1_d) v(xdut.xcore.xr12c2_d) v(xdut.xcore.xr12c3_d) v(xdut.xcore.xr12c4_d) v(xdut.xcore.xr12c5_d) v(xdut.xcore.xr12c6_d) v(xdut.xcore.xr12c7_d) v(xdut.xcore.xr12c8_d) v(xdut.xcore.xr12c9_d) v(xdut.xcore.xr12c10_d) v(xdut.xcore.xr12c11_d) v(xdut.xcore.xr12c12_d) v(xdut.xcore.xr12c13_d) v(xdut.xcore.xr12c14_d) v(xdut.xcore.xr12c15_d) v(xdut.xcore.xr13c0_d) v(xdut.xcore.xr13c1_d) v(xdut.xcore.xr13c2_d) v(xdut.xcore.xr13c3_d) v(xdut.xcore.xr13c4_d) v(xdut.xcore.xr13c5_d) v(xdut.xcore.xr13c6_d) v(xdut.xcore.xr13c7_d) v(xdut.xcore.xr13c8_d) v(xdut.xcore.xr13c9_d) v(xdut.xcore.xr13c10_d) v(xdut.xcore.xr13c11_d) v(xdut.xcore.xr13c12_d) v(xdut.xcore.xr13c13_d) v(xdut.xcore.xr13c14_d) v(xdut.xcore.xr13c15_d) v(xdut.xcore.xr14c0_d) v(xdut.xcore.xr14c1_d) v(xdut.xcore.xr14c2_d) v(xdut.xcore.xr14c3_d) v(xdut.xcore.xr14c4_d) v(xdut.xcore.xr14c5_d) v(xdut.xcore.xr14c6_d) v(xdut.xcore.xr14c7_d) v(xdut.xcore.xr14c8_d) v(xdut.xcore.xr14c9_d) v(xdut.xcore.xr14c10_d) v(xdut.xcore.xr14c11_d) v(xdut.xcore.xr14c12_d) v(xdut.xcore.xr14c13_d) v(xdut.xcore.xr14c14_d) v(xdut.xcore.xr14c15_d) v(xdut.xcore.xr15c0_d) v(xdut.xcore.xr15c1_d) v(xdut.xcore.xr15c2_d) v(xdut.xcore.xr15c3_d) v(xdut.xcore.xr15c4_d) v(xdut.xcore.xr15c5_d) v(xdut.xcore.xr15c6_d) v(xdut.xcore.xr15c7_d) v(xdut.xcore.xr15c8_d) v(xdut.xcore.xr15c9_d) v(xdut.xcore.xr15c10_d) v(xdut.xcore.xr15c11_d) v(xdut.xcore.xr15c12_d) v(xdut.xcore.xr15c13_d) v(xdut.xcore.xr15c14_d) v(xdut.xcore.xr15c15_d)
.endc
.end
