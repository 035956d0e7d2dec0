powerup_together: whole rinboostsram powered up with VDD and VDD2 together, then read and written
* ==============================================================================================
* powerup_together.sp  power-up with VDD and VDD2 together
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/powerup_dut.spice
.include $ROOT/tests/cases/powerup_together_stim.spice

* --- supplies ---------------------------------------------------------------------------------
* both rails and the pin drivers' rail vdrv ramp over 10-1010 ns, so VDD2 stays above VDD
vvdd2  vdd2  0  PWL(0 0 10n 0 1010n {vdd2})
vvdd   vdd   0  PWL(0 0 10n 0 1010n {vdd})
vvdrv  vdrv  0  PWL(0 0 10n 0 1010n {vdd})

* --- PD and RST_N -----------------------------------------------------------------------------
* PD falls 12 ns after the ramps and RST_N 3 ns later, 28 ns and 25 ns before the first access
vsrc_pd_pin     src_pd_pin     0  PWL(0 {vdd} 1022n {vdd} 1022.2n 0)
vsrc_rst_n_pin  src_rst_n_pin  0  PWL(0 0 1025n 0 1025.2n {vdd})

* --- clock ------------------------------------------------------------------------------------
* The host holds CLK low through the ramps: the .control block delays the stimulus file's clock
* to its first rising edge at 1010 ns, on the same 10 ns grid as the accesses.

* --- run --------------------------------------------------------------------------------------
* The pin drivers and loads sit on vdrv, so VDD's source carries the macro's current alone.
.save i(vvdd) i(vvdd2)
.save v(clk) v(vdd) v(vdd2) v(pd_pin) v(rdy) v(q0)
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.save v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
.save v(q13) v(q14) v(q15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2)
.save v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8)
.save v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14)
.save v(xdut.wlb15) v(xdut.vddp) v(xdut.xcore.csup0) v(xdut.xcore.csup1) v(xdut.xcore.csup2) v(xdut.xcore.csup3)
.save v(xdut.xcore.csup4) v(xdut.xcore.csup5) v(xdut.xcore.csup6) v(xdut.xcore.csup7) v(xdut.xcore.csup8) v(xdut.xcore.csup9)
.save v(xdut.xcore.csup10) v(xdut.xcore.csup11) v(xdut.xcore.csup12) v(xdut.xcore.csup13) v(xdut.xcore.csup14) v(xdut.xcore.csup15)
.save v(xdut.cs0) v(xdut.cs1) v(xdut.cs2) v(xdut.cs3) v(xdut.cs4) v(xdut.cs5)
.save v(xdut.cs6) v(xdut.cs7) v(xdut.cs8) v(xdut.cs9) v(xdut.cs10) v(xdut.cs11)
.save v(xdut.cs12) v(xdut.cs13) v(xdut.cs14) v(xdut.cs15)
* Steps of at most 1 ns: longer ones let the trapezoidal rule ring in the supply currents
* through the ramps (a false 35.6 uA in VDD's current with 20 ns steps, VDD2 first, ss_cold).
.tran 0.1n {t_stop} 0 1n
.control
set wr_singlescale
set wr_vecnames
let level = @vsrc_clk[pulse]
let level = level[1]
set clock_high = $&level
alter @vsrc_clk[pulse] = [ 0 $clock_high 1009.9n 0.2n 0.2n 4.8n 10n ]
run
let i_vdd = i(vvdd)
let i_vdd2 = i(vvdd2)
wrdata powerup.txt i_vdd i_vdd2 v(clk) v(vdd) v(vdd2) v(pd_pin) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15) v(xdut.vddp) v(xdut.xcore.csup0) v(xdut.xcore.csup1) v(xdut.xcore.csup2) v(xdut.xcore.csup3) v(xdut.xcore.csup4) v(xdut.xcore.csup5) v(xdut.xcore.csup6) v(xdut.xcore.csup7) v(xdut.xcore.csup8) v(xdut.xcore.csup9) v(xdut.xcore.csup10) v(xdut.xcore.csup11) v(xdut.xcore.csup12) v(xdut.xcore.csup13) v(xdut.xcore.csup14) v(xdut.xcore.csup15) v(xdut.cs0) v(xdut.cs1) v(xdut.cs2) v(xdut.cs3) v(xdut.cs4) v(xdut.cs5) v(xdut.cs6) v(xdut.cs7) v(xdut.cs8) v(xdut.cs9) v(xdut.cs10) v(xdut.cs11) v(xdut.cs12) v(xdut.cs13) v(xdut.cs14) v(xdut.cs15)
.endc
.end
