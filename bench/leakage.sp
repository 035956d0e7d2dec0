leakage: whole rinboostsram in power-down, standby current from VDD and VDD2
* ==============================================================================================
* leakage.sp  standby current in power-down equilibrium
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/macro_dut_gates.spice

* --- supplies ---------------------------------------------------------------------------------
* on from the start: the operating point is the power-down state (PD high, RST_N low)
vvdd  vdd  0 {vdd}
vvdd2 vdd2 0 {vdd2}
vlo lo 0 0
vhi hi 0 {vdd}

* --- power-down equilibrium -------------------------------------------------------------------
* VDDP and every bitline start discharged, as after a long power-down (at ff_hot VDDP decays
* over ~10 us; two windows 10x apart, ending at 0.1 and 1 us, show what is left)
.ic v(xdut.vddp)=0
.ic v(xdut.bl0)=0 v(xdut.blb0)=0 v(xdut.bl1)=0 v(xdut.blb1)=0 v(xdut.bl2)=0 v(xdut.blb2)=0 v(xdut.bl3)=0 v(xdut.blb3)=0
.ic v(xdut.bl4)=0 v(xdut.blb4)=0 v(xdut.bl5)=0 v(xdut.blb5)=0 v(xdut.bl6)=0 v(xdut.blb6)=0 v(xdut.bl7)=0 v(xdut.blb7)=0
.ic v(xdut.bl8)=0 v(xdut.blb8)=0 v(xdut.bl9)=0 v(xdut.blb9)=0 v(xdut.bl10)=0 v(xdut.blb10)=0 v(xdut.bl11)=0 v(xdut.blb11)=0
.ic v(xdut.bl12)=0 v(xdut.blb12)=0 v(xdut.bl13)=0 v(xdut.blb13)=0 v(xdut.bl14)=0 v(xdut.blb14)=0 v(xdut.bl15)=0 v(xdut.blb15)=0
rsrc_clk lo drv_clk 100
xdrv_clk drv_clk vss vss vdrv vdrv clk sky130_fd_sc_hd__buf_2
rsrc_rst_n lo drv_rst_n 100
xdrv_rst_n drv_rst_n vss vss vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
rsrc_ce lo drv_ce 100
xdrv_ce drv_ce vss vss vdrv vdrv ce sky130_fd_sc_hd__buf_2
rsrc_we lo drv_we 100
xdrv_we drv_we vss vss vdrv vdrv we sky130_fd_sc_hd__buf_2
rsrc_a0 lo drv_a0 100
xdrv_a0 drv_a0 vss vss vdrv vdrv a0 sky130_fd_sc_hd__buf_2
rsrc_a1 lo drv_a1 100
xdrv_a1 drv_a1 vss vss vdrv vdrv a1 sky130_fd_sc_hd__buf_2
rsrc_a2 lo drv_a2 100
xdrv_a2 drv_a2 vss vss vdrv vdrv a2 sky130_fd_sc_hd__buf_2
rsrc_a3 lo drv_a3 100
xdrv_a3 drv_a3 vss vss vdrv vdrv a3 sky130_fd_sc_hd__buf_2
rsrc_d0 lo drv_d0 100
xdrv_d0 drv_d0 vss vss vdrv vdrv d0 sky130_fd_sc_hd__buf_2
rsrc_d1 lo drv_d1 100
xdrv_d1 drv_d1 vss vss vdrv vdrv d1 sky130_fd_sc_hd__buf_2
rsrc_d2 lo drv_d2 100
xdrv_d2 drv_d2 vss vss vdrv vdrv d2 sky130_fd_sc_hd__buf_2
rsrc_d3 lo drv_d3 100
xdrv_d3 drv_d3 vss vss vdrv vdrv d3 sky130_fd_sc_hd__buf_2
rsrc_d4 lo drv_d4 100
xdrv_d4 drv_d4 vss vss vdrv vdrv d4 sky130_fd_sc_hd__buf_2
rsrc_d5 lo drv_d5 100
xdrv_d5 drv_d5 vss vss vdrv vdrv d5 sky130_fd_sc_hd__buf_2
rsrc_d6 lo drv_d6 100
xdrv_d6 drv_d6 vss vss vdrv vdrv d6 sky130_fd_sc_hd__buf_2
rsrc_d7 lo drv_d7 100
xdrv_d7 drv_d7 vss vss vdrv vdrv d7 sky130_fd_sc_hd__buf_2
rsrc_d8 lo drv_d8 100
xdrv_d8 drv_d8 vss vss vdrv vdrv d8 sky130_fd_sc_hd__buf_2
rsrc_d9 lo drv_d9 100
xdrv_d9 drv_d9 vss vss vdrv vdrv d9 sky130_fd_sc_hd__buf_2
rsrc_d10 lo drv_d10 100
xdrv_d10 drv_d10 vss vss vdrv vdrv d10 sky130_fd_sc_hd__buf_2
rsrc_d11 lo drv_d11 100
xdrv_d11 drv_d11 vss vss vdrv vdrv d11 sky130_fd_sc_hd__buf_2
rsrc_d12 lo drv_d12 100
xdrv_d12 drv_d12 vss vss vdrv vdrv d12 sky130_fd_sc_hd__buf_2
rsrc_d13 lo drv_d13 100
xdrv_d13 drv_d13 vss vss vdrv vdrv d13 sky130_fd_sc_hd__buf_2
rsrc_d14 lo drv_d14 100
xdrv_d14 drv_d14 vss vss vdrv vdrv d14 sky130_fd_sc_hd__buf_2
rsrc_d15 lo drv_d15 100
xdrv_d15 drv_d15 vss vss vdrv vdrv d15 sky130_fd_sc_hd__buf_2
rsrc_bm0 lo drv_bm0 100
xdrv_bm0 drv_bm0 vss vss vdrv vdrv bm0 sky130_fd_sc_hd__buf_2
rsrc_bm1 lo drv_bm1 100
xdrv_bm1 drv_bm1 vss vss vdrv vdrv bm1 sky130_fd_sc_hd__buf_2
rsrc_bm2 lo drv_bm2 100
xdrv_bm2 drv_bm2 vss vss vdrv vdrv bm2 sky130_fd_sc_hd__buf_2
rsrc_bm3 lo drv_bm3 100
xdrv_bm3 drv_bm3 vss vss vdrv vdrv bm3 sky130_fd_sc_hd__buf_2
rsrc_bm4 lo drv_bm4 100
xdrv_bm4 drv_bm4 vss vss vdrv vdrv bm4 sky130_fd_sc_hd__buf_2
rsrc_bm5 lo drv_bm5 100
xdrv_bm5 drv_bm5 vss vss vdrv vdrv bm5 sky130_fd_sc_hd__buf_2
rsrc_bm6 lo drv_bm6 100
xdrv_bm6 drv_bm6 vss vss vdrv vdrv bm6 sky130_fd_sc_hd__buf_2
rsrc_bm7 lo drv_bm7 100
xdrv_bm7 drv_bm7 vss vss vdrv vdrv bm7 sky130_fd_sc_hd__buf_2
rsrc_bm8 lo drv_bm8 100
xdrv_bm8 drv_bm8 vss vss vdrv vdrv bm8 sky130_fd_sc_hd__buf_2
rsrc_bm9 lo drv_bm9 100
xdrv_bm9 drv_bm9 vss vss vdrv vdrv bm9 sky130_fd_sc_hd__buf_2
rsrc_bm10 lo drv_bm10 100
xdrv_bm10 drv_bm10 vss vss vdrv vdrv bm10 sky130_fd_sc_hd__buf_2
rsrc_bm11 lo drv_bm11 100
xdrv_bm11 drv_bm11 vss vss vdrv vdrv bm11 sky130_fd_sc_hd__buf_2
rsrc_bm12 lo drv_bm12 100
xdrv_bm12 drv_bm12 vss vss vdrv vdrv bm12 sky130_fd_sc_hd__buf_2
rsrc_bm13 lo drv_bm13 100
xdrv_bm13 drv_bm13 vss vss vdrv vdrv bm13 sky130_fd_sc_hd__buf_2
rsrc_bm14 lo drv_bm14 100
xdrv_bm14 drv_bm14 vss vss vdrv vdrv bm14 sky130_fd_sc_hd__buf_2
rsrc_bm15 lo drv_bm15 100
xdrv_bm15 drv_bm15 vss vss vdrv vdrv bm15 sky130_fd_sc_hd__buf_2
rsrc_pd hi drv_pd 100
xdrv_pd drv_pd vss vss vdrv vdrv pd sky130_fd_sc_hd__buf_2

* --- VDDP capacitance fixture (bench only) ----------------------------------------------------
* After the late window a kit PMOS from the driver rail feeds VDDP about 2 uA, measured by its
* own 0 V source: VDDP's slope before and after gives its capacitance, hence the share of the
* figure that VDDP's decay still supplies (C dV/dt). Gate at VDD2 before, so it leaks nothing.
vcg cg 0 PWL(0 {vdd2} 1.0u {vdd2} 1.002u 0)
vcfix vdrv cfix 0
xcfix xdut.vddp cg cfix vdrv sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- array data: checkerboard -----------------------------------------------------------------
.ic v(xdut.xcore.xr0c0_d)=0 v(xdut.xcore.xr0c0_db)={vdd} v(xdut.xcore.xr0c1_d)={vdd} v(xdut.xcore.xr0c1_db)=0 v(xdut.xcore.xr0c2_d)=0 v(xdut.xcore.xr0c2_db)={vdd} v(xdut.xcore.xr0c3_d)={vdd} v(xdut.xcore.xr0c3_db)=0 v(xdut.xcore.xr0c4_d)=0 v(xdut.xcore.xr0c4_db)={vdd} v(xdut.xcore.xr0c5_d)={vdd} v(xdut.xcore.xr0c5_db)=0 v(xdut.xcore.xr0c6_d)=0 v(xdut.xcore.xr0c6_db)={vdd} v(xdut.xcore.xr0c7_d)={vdd} v(xdut.xcore.xr0c7_db)=0 v(xdut.xcore.xr0c8_d)=0 v(xdut.xcore.xr0c8_db)={vdd} v(xdut.xcore.xr0c9_d)={vdd} v(xdut.xcore.xr0c9_db)=0 v(xdut.xcore.xr0c10_d)=0 v(xdut.xcore.xr0c10_db)={vdd} v(xdut.xcore.xr0c11_d)={vdd} v(xdut.xcore.xr0c11_db)=0 v(xdut.xcore.xr0c12_d)=0 v(xdut.xcore.xr0c12_db)={vdd} v(xdut.xcore.xr0c13_d)={vdd} v(xdut.xcore.xr0c13_db)=0 v(xdut.xcore.xr0c14_d)=0 v(xdut.xcore.xr0c14_db)={vdd} v(xdut.xcore.xr0c15_d)={vdd} v(xdut.xcore.xr0c15_db)=0
.ic v(xdut.xcore.xr1c0_d)={vdd} v(xdut.xcore.xr1c0_db)=0 v(xdut.xcore.xr1c1_d)=0 v(xdut.xcore.xr1c1_db)={vdd} v(xdut.xcore.xr1c2_d)={vdd} v(xdut.xcore.xr1c2_db)=0 v(xdut.xcore.xr1c3_d)=0 v(xdut.xcore.xr1c3_db)={vdd} v(xdut.xcore.xr1c4_d)={vdd} v(xdut.xcore.xr1c4_db)=0 v(xdut.xcore.xr1c5_d)=0 v(xdut.xcore.xr1c5_db)={vdd} v(xdut.xcore.xr1c6_d)={vdd} v(xdut.xcore.xr1c6_db)=0 v(xdut.xcore.xr1c7_d)=0 v(xdut.xcore.xr1c7_db)={vdd} v(xdut.xcore.xr1c8_d)={vdd} v(xdut.xcore.xr1c8_db)=0 v(xdut.xcore.xr1c9_d)=0 v(xdut.xcore.xr1c9_db)={vdd} v(xdut.xcore.xr1c10_d)={vdd} v(xdut.xcore.xr1c10_db)=0 v(xdut.xcore.xr1c11_d)=0 v(xdut.xcore.xr1c11_db)={vdd} v(xdut.xcore.xr1c12_d)={vdd} v(xdut.xcore.xr1c12_db)=0 v(xdut.xcore.xr1c13_d)=0 v(xdut.xcore.xr1c13_db)={vdd} v(xdut.xcore.xr1c14_d)={vdd} v(xdut.xcore.xr1c14_db)=0 v(xdut.xcore.xr1c15_d)=0 v(xdut.xcore.xr1c15_db)={vdd}
.ic v(xdut.xcore.xr2c0_d)=0 v(xdut.xcore.xr2c0_db)={vdd} v(xdut.xcore.xr2c1_d)={vdd} v(xdut.xcore.xr2c1_db)=0 v(xdut.xcore.xr2c2_d)=0 v(xdut.xcore.xr2c2_db)={vdd} v(xdut.xcore.xr2c3_d)={vdd} v(xdut.xcore.xr2c3_db)=0 v(xdut.xcore.xr2c4_d)=0 v(xdut.xcore.xr2c4_db)={vdd} v(xdut.xcore.xr2c5_d)={vdd} v(xdut.xcore.xr2c5_db)=0 v(xdut.xcore.xr2c6_d)=0 v(xdut.xcore.xr2c6_db)={vdd} v(xdut.xcore.xr2c7_d)={vdd} v(xdut.xcore.xr2c7_db)=0 v(xdut.xcore.xr2c8_d)=0 v(xdut.xcore.xr2c8_db)={vdd} v(xdut.xcore.xr2c9_d)={vdd} v(xdut.xcore.xr2c9_db)=0 v(xdut.xcore.xr2c10_d)=0 v(xdut.xcore.xr2c10_db)={vdd} v(xdut.xcore.xr2c11_d)={vdd} v(xdut.xcore.xr2c11_db)=0 v(xdut.xcore.xr2c12_d)=0 v(xdut.xcore.xr2c12_db)={vdd} v(xdut.xcore.xr2c13_d)={vdd} v(xdut.xcore.xr2c13_db)=0 v(xdut.xcore.xr2c14_d)=0 v(xdut.xcore.xr2c14_db)={vdd} v(xdut.xcore.xr2c15_d)={vdd} v(xdut.xcore.xr2c15_db)=0
.ic v(xdut.xcore.xr3c0_d)={vdd} v(xdut.xcore.xr3c0_db)=0 v(xdut.xcore.xr3c1_d)=0 v(xdut.xcore.xr3c1_db)={vdd} v(xdut.xcore.xr3c2_d)={vdd} v(xdut.xcore.xr3c2_db)=0 v(xdut.xcore.xr3c3_d)=0 v(xdut.xcore.xr3c3_db)={vdd} v(xdut.xcore.xr3c4_d)={vdd} v(xdut.xcore.xr3c4_db)=0 v(xdut.xcore.xr3c5_d)=0 v(xdut.xcore.xr3c5_db)={vdd} v(xdut.xcore.xr3c6_d)={vdd} v(xdut.xcore.xr3c6_db)=0 v(xdut.xcore.xr3c7_d)=0 v(xdut.xcore.xr3c7_db)={vdd} v(xdut.xcore.xr3c8_d)={vdd} v(xdut.xcore.xr3c8_db)=0 v(xdut.xcore.xr3c9_d)=0 v(xdut.xcore.xr3c9_db)={vdd} v(xdut.xcore.xr3c10_d)={vdd} v(xdut.xcore.xr3c10_db)=0 v(xdut.xcore.xr3c11_d)=0 v(xdut.xcore.xr3c11_db)={vdd} v(xdut.xcore.xr3c12_d)={vdd} v(xdut.xcore.xr3c12_db)=0 v(xdut.xcore.xr3c13_d)=0 v(xdut.xcore.xr3c13_db)={vdd} v(xdut.xcore.xr3c14_d)={vdd} v(xdut.xcore.xr3c14_db)=0 v(xdut.xcore.xr3c15_d)=0 v(xdut.xcore.xr3c15_db)={vdd}
.ic v(xdut.xcore.xr4c0_d)=0 v(xdut.xcore.xr4c0_db)={vdd} v(xdut.xcore.xr4c1_d)={vdd} v(xdut.xcore.xr4c1_db)=0 v(xdut.xcore.xr4c2_d)=0 v(xdut.xcore.xr4c2_db)={vdd} v(xdut.xcore.xr4c3_d)={vdd} v(xdut.xcore.xr4c3_db)=0 v(xdut.xcore.xr4c4_d)=0 v(xdut.xcore.xr4c4_db)={vdd} v(xdut.xcore.xr4c5_d)={vdd} v(xdut.xcore.xr4c5_db)=0 v(xdut.xcore.xr4c6_d)=0 v(xdut.xcore.xr4c6_db)={vdd} v(xdut.xcore.xr4c7_d)={vdd} v(xdut.xcore.xr4c7_db)=0 v(xdut.xcore.xr4c8_d)=0 v(xdut.xcore.xr4c8_db)={vdd} v(xdut.xcore.xr4c9_d)={vdd} v(xdut.xcore.xr4c9_db)=0 v(xdut.xcore.xr4c10_d)=0 v(xdut.xcore.xr4c10_db)={vdd} v(xdut.xcore.xr4c11_d)={vdd} v(xdut.xcore.xr4c11_db)=0 v(xdut.xcore.xr4c12_d)=0 v(xdut.xcore.xr4c12_db)={vdd} v(xdut.xcore.xr4c13_d)={vdd} v(xdut.xcore.xr4c13_db)=0 v(xdut.xcore.xr4c14_d)=0 v(xdut.xcore.xr4c14_db)={vdd} v(xdut.xcore.xr4c15_d)={vdd} v(xdut.xcore.xr4c15_db)=0
.ic v(xdut.xcore.xr5c0_d)={vdd} v(xdut.xcore.xr5c0_db)=0 v(xdut.xcore.xr5c1_d)=0 v(xdut.xcore.xr5c1_db)={vdd} v(xdut.xcore.xr5c2_d)={vdd} v(xdut.xcore.xr5c2_db)=0 v(xdut.xcore.xr5c3_d)=0 v(xdut.xcore.xr5c3_db)={vdd} v(xdut.xcore.xr5c4_d)={vdd} v(xdut.xcore.xr5c4_db)=0 v(xdut.xcore.xr5c5_d)=0 v(xdut.xcore.xr5c5_db)={vdd} v(xdut.xcore.xr5c6_d)={vdd} v(xdut.xcore.xr5c6_db)=0 v(xdut.xcore.xr5c7_d)=0 v(xdut.xcore.xr5c7_db)={vdd} v(xdut.xcore.xr5c8_d)={vdd} v(xdut.xcore.xr5c8_db)=0 v(xdut.xcore.xr5c9_d)=0 v(xdut.xcore.xr5c9_db)={vdd} v(xdut.xcore.xr5c10_d)={vdd} v(xdut.xcore.xr5c10_db)=0 v(xdut.xcore.xr5c11_d)=0 v(xdut.xcore.xr5c11_db)={vdd} v(xdut.xcore.xr5c12_d)={vdd} v(xdut.xcore.xr5c12_db)=0 v(xdut.xcore.xr5c13_d)=0 v(xdut.xcore.xr5c13_db)={vdd} v(xdut.xcore.xr5c14_d)={vdd} v(xdut.xcore.xr5c14_db)=0 v(xdut.xcore.xr5c15_d)=0 v(xdut.xcore.xr5c15_db)={vdd}
.ic v(xdut.xcore.xr6c0_d)=0 v(xdut.xcore.xr6c0_db)={vdd} v(xdut.xcore.xr6c1_d)={vdd} v(xdut.xcore.xr6c1_db)=0 v(xdut.xcore.xr6c2_d)=0 v(xdut.xcore.xr6c2_db)={vdd} v(xdut.xcore.xr6c3_d)={vdd} v(xdut.xcore.xr6c3_db)=0 v(xdut.xcore.xr6c4_d)=0 v(xdut.xcore.xr6c4_db)={vdd} v(xdut.xcore.xr6c5_d)={vdd} v(xdut.xcore.xr6c5_db)=0 v(xdut.xcore.xr6c6_d)=0 v(xdut.xcore.xr6c6_db)={vdd} v(xdut.xcore.xr6c7_d)={vdd} v(xdut.xcore.xr6c7_db)=0 v(xdut.xcore.xr6c8_d)=0 v(xdut.xcore.xr6c8_db)={vdd} v(xdut.xcore.xr6c9_d)={vdd} v(xdut.xcore.xr6c9_db)=0 v(xdut.xcore.xr6c10_d)=0 v(xdut.xcore.xr6c10_db)={vdd} v(xdut.xcore.xr6c11_d)={vdd} v(xdut.xcore.xr6c11_db)=0 v(xdut.xcore.xr6c12_d)=0 v(xdut.xcore.xr6c12_db)={vdd} v(xdut.xcore.xr6c13_d)={vdd} v(xdut.xcore.xr6c13_db)=0 v(xdut.xcore.xr6c14_d)=0 v(xdut.xcore.xr6c14_db)={vdd} v(xdut.xcore.xr6c15_d)={vdd} v(xdut.xcore.xr6c15_db)=0
.ic v(xdut.xcore.xr7c0_d)={vdd} v(xdut.xcore.xr7c0_db)=0 v(xdut.xcore.xr7c1_d)=0 v(xdut.xcore.xr7c1_db)={vdd} v(xdut.xcore.xr7c2_d)={vdd} v(xdut.xcore.xr7c2_db)=0 v(xdut.xcore.xr7c3_d)=0 v(xdut.xcore.xr7c3_db)={vdd} v(xdut.xcore.xr7c4_d)={vdd} v(xdut.xcore.xr7c4_db)=0 v(xdut.xcore.xr7c5_d)=0 v(xdut.xcore.xr7c5_db)={vdd} v(xdut.xcore.xr7c6_d)={vdd} v(xdut.xcore.xr7c6_db)=0 v(xdut.xcore.xr7c7_d)=0 v(xdut.xcore.xr7c7_db)={vdd} v(xdut.xcore.xr7c8_d)={vdd} v(xdut.xcore.xr7c8_db)=0 v(xdut.xcore.xr7c9_d)=0 v(xdut.xcore.xr7c9_db)={vdd} v(xdut.xcore.xr7c10_d)={vdd} v(xdut.xcore.xr7c10_db)=0 v(xdut.xcore.xr7c11_d)=0 v(xdut.xcore.xr7c11_db)={vdd} v(xdut.xcore.xr7c12_d)={vdd} v(xdut.xcore.xr7c12_db)=0 v(xdut.xcore.xr7c13_d)=0 v(xdut.xcore.xr7c13_db)={vdd} v(xdut.xcore.xr7c14_d)={vdd} v(xdut.xcore.xr7c14_db)=0 v(xdut.xcore.xr7c15_d)=0 v(xdut.xcore.xr7c15_db)={vdd}
.ic v(xdut.xcore.xr8c0_d)=0 v(xdut.xcore.xr8c0_db)={vdd} v(xdut.xcore.xr8c1_d)={vdd} v(xdut.xcore.xr8c1_db)=0 v(xdut.xcore.xr8c2_d)=0 v(xdut.xcore.xr8c2_db)={vdd} v(xdut.xcore.xr8c3_d)={vdd} v(xdut.xcore.xr8c3_db)=0 v(xdut.xcore.xr8c4_d)=0 v(xdut.xcore.xr8c4_db)={vdd} v(xdut.xcore.xr8c5_d)={vdd} v(xdut.xcore.xr8c5_db)=0 v(xdut.xcore.xr8c6_d)=0 v(xdut.xcore.xr8c6_db)={vdd} v(xdut.xcore.xr8c7_d)={vdd} v(xdut.xcore.xr8c7_db)=0 v(xdut.xcore.xr8c8_d)=0 v(xdut.xcore.xr8c8_db)={vdd} v(xdut.xcore.xr8c9_d)={vdd} v(xdut.xcore.xr8c9_db)=0 v(xdut.xcore.xr8c10_d)=0 v(xdut.xcore.xr8c10_db)={vdd} v(xdut.xcore.xr8c11_d)={vdd} v(xdut.xcore.xr8c11_db)=0 v(xdut.xcore.xr8c12_d)=0 v(xdut.xcore.xr8c12_db)={vdd} v(xdut.xcore.xr8c13_d)={vdd} v(xdut.xcore.xr8c13_db)=0 v(xdut.xcore.xr8c14_d)=0 v(xdut.xcore.xr8c14_db)={vdd} v(xdut.xcore.xr8c15_d)={vdd} v(xdut.xcore.xr8c15_db)=0
.ic v(xdut.xcore.xr9c0_d)={vdd} v(xdut.xcore.xr9c0_db)=0 v(xdut.xcore.xr9c1_d)=0 v(xdut.xcore.xr9c1_db)={vdd} v(xdut.xcore.xr9c2_d)={vdd} v(xdut.xcore.xr9c2_db)=0 v(xdut.xcore.xr9c3_d)=0 v(xdut.xcore.xr9c3_db)={vdd} v(xdut.xcore.xr9c4_d)={vdd} v(xdut.xcore.xr9c4_db)=0 v(xdut.xcore.xr9c5_d)=0 v(xdut.xcore.xr9c5_db)={vdd} v(xdut.xcore.xr9c6_d)={vdd} v(xdut.xcore.xr9c6_db)=0 v(xdut.xcore.xr9c7_d)=0 v(xdut.xcore.xr9c7_db)={vdd} v(xdut.xcore.xr9c8_d)={vdd} v(xdut.xcore.xr9c8_db)=0 v(xdut.xcore.xr9c9_d)=0 v(xdut.xcore.xr9c9_db)={vdd} v(xdut.xcore.xr9c10_d)={vdd} v(xdut.xcore.xr9c10_db)=0 v(xdut.xcore.xr9c11_d)=0 v(xdut.xcore.xr9c11_db)={vdd} v(xdut.xcore.xr9c12_d)={vdd} v(xdut.xcore.xr9c12_db)=0 v(xdut.xcore.xr9c13_d)=0 v(xdut.xcore.xr9c13_db)={vdd} v(xdut.xcore.xr9c14_d)={vdd} v(xdut.xcore.xr9c14_db)=0 v(xdut.xcore.xr9c15_d)=0 v(xdut.xcore.xr9c15_db)={vdd}
.ic v(xdut.xcore.xr10c0_d)=0 v(xdut.xcore.xr10c0_db)={vdd} v(xdut.xcore.xr10c1_d)={vdd} v(xdut.xcore.xr10c1_db)=0 v(xdut.xcore.xr10c2_d)=0 v(xdut.xcore.xr10c2_db)={vdd} v(xdut.xcore.xr10c3_d)={vdd} v(xdut.xcore.xr10c3_db)=0 v(xdut.xcore.xr10c4_d)=0 v(xdut.xcore.xr10c4_db)={vdd} v(xdut.xcore.xr10c5_d)={vdd} v(xdut.xcore.xr10c5_db)=0 v(xdut.xcore.xr10c6_d)=0 v(xdut.xcore.xr10c6_db)={vdd} v(xdut.xcore.xr10c7_d)={vdd} v(xdut.xcore.xr10c7_db)=0 v(xdut.xcore.xr10c8_d)=0 v(xdut.xcore.xr10c8_db)={vdd} v(xdut.xcore.xr10c9_d)={vdd} v(xdut.xcore.xr10c9_db)=0 v(xdut.xcore.xr10c10_d)=0 v(xdut.xcore.xr10c10_db)={vdd} v(xdut.xcore.xr10c11_d)={vdd} v(xdut.xcore.xr10c11_db)=0 v(xdut.xcore.xr10c12_d)=0 v(xdut.xcore.xr10c12_db)={vdd} v(xdut.xcore.xr10c13_d)={vdd} v(xdut.xcore.xr10c13_db)=0 v(xdut.xcore.xr10c14_d)=0 v(xdut.xcore.xr10c14_db)={vdd} v(xdut.xcore.xr10c15_d)={vdd} v(xdut.xcore.xr10c15_db)=0
.ic v(xdut.xcore.xr11c0_d)={vdd} v(xdut.xcore.xr11c0_db)=0 v(xdut.xcore.xr11c1_d)=0 v(xdut.xcore.xr11c1_db)={vdd} v(xdut.xcore.xr11c2_d)={vdd} v(xdut.xcore.xr11c2_db)=0 v(xdut.xcore.xr11c3_d)=0 v(xdut.xcore.xr11c3_db)={vdd} v(xdut.xcore.xr11c4_d)={vdd} v(xdut.xcore.xr11c4_db)=0 v(xdut.xcore.xr11c5_d)=0 v(xdut.xcore.xr11c5_db)={vdd} v(xdut.xcore.xr11c6_d)={vdd} v(xdut.xcore.xr11c6_db)=0 v(xdut.xcore.xr11c7_d)=0 v(xdut.xcore.xr11c7_db)={vdd} v(xdut.xcore.xr11c8_d)={vdd} v(xdut.xcore.xr11c8_db)=0 v(xdut.xcore.xr11c9_d)=0 v(xdut.xcore.xr11c9_db)={vdd} v(xdut.xcore.xr11c10_d)={vdd} v(xdut.xcore.xr11c10_db)=0 v(xdut.xcore.xr11c11_d)=0 v(xdut.xcore.xr11c11_db)={vdd} v(xdut.xcore.xr11c12_d)={vdd} v(xdut.xcore.xr11c12_db)=0 v(xdut.xcore.xr11c13_d)=0 v(xdut.xcore.xr11c13_db)={vdd} v(xdut.xcore.xr11c14_d)={vdd} v(xdut.xcore.xr11c14_db)=0 v(xdut.xcore.xr11c15_d)=0 v(xdut.xcore.xr11c15_db)={vdd}
.ic v(xdut.xcore.xr12c0_d)=0 v(xdut.xcore.xr12c0_db)={vdd} v(xdut.xcore.xr12c1_d)={vdd} v(xdut.xcore.xr12c1_db)=0 v(xdut.xcore.xr12c2_d)=0 v(xdut.xcore.xr12c2_db)={vdd} v(xdut.xcore.xr12c3_d)={vdd} v(xdut.xcore.xr12c3_db)=0 v(xdut.xcore.xr12c4_d)=0 v(xdut.xcore.xr12c4_db)={vdd} v(xdut.xcore.xr12c5_d)={vdd} v(xdut.xcore.xr12c5_db)=0 v(xdut.xcore.xr12c6_d)=0 v(xdut.xcore.xr12c6_db)={vdd} v(xdut.xcore.xr12c7_d)={vdd} v(xdut.xcore.xr12c7_db)=0 v(xdut.xcore.xr12c8_d)=0 v(xdut.xcore.xr12c8_db)={vdd} v(xdut.xcore.xr12c9_d)={vdd} v(xdut.xcore.xr12c9_db)=0 v(xdut.xcore.xr12c10_d)=0 v(xdut.xcore.xr12c10_db)={vdd} v(xdut.xcore.xr12c11_d)={vdd} v(xdut.xcore.xr12c11_db)=0 v(xdut.xcore.xr12c12_d)=0 v(xdut.xcore.xr12c12_db)={vdd} v(xdut.xcore.xr12c13_d)={vdd} v(xdut.xcore.xr12c13_db)=0 v(xdut.xcore.xr12c14_d)=0 v(xdut.xcore.xr12c14_db)={vdd} v(xdut.xcore.xr12c15_d)={vdd} v(xdut.xcore.xr12c15_db)=0
.ic v(xdut.xcore.xr13c0_d)={vdd} v(xdut.xcore.xr13c0_db)=0 v(xdut.xcore.xr13c1_d)=0 v(xdut.xcore.xr13c1_db)={vdd} v(xdut.xcore.xr13c2_d)={vdd} v(xdut.xcore.xr13c2_db)=0 v(xdut.xcore.xr13c3_d)=0 v(xdut.xcore.xr13c3_db)={vdd} v(xdut.xcore.xr13c4_d)={vdd} v(xdut.xcore.xr13c4_db)=0 v(xdut.xcore.xr13c5_d)=0 v(xdut.xcore.xr13c5_db)={vdd} v(xdut.xcore.xr13c6_d)={vdd} v(xdut.xcore.xr13c6_db)=0 v(xdut.xcore.xr13c7_d)=0 v(xdut.xcore.xr13c7_db)={vdd} v(xdut.xcore.xr13c8_d)={vdd} v(xdut.xcore.xr13c8_db)=0 v(xdut.xcore.xr13c9_d)=0 v(xdut.xcore.xr13c9_db)={vdd} v(xdut.xcore.xr13c10_d)={vdd} v(xdut.xcore.xr13c10_db)=0 v(xdut.xcore.xr13c11_d)=0 v(xdut.xcore.xr13c11_db)={vdd} v(xdut.xcore.xr13c12_d)={vdd} v(xdut.xcore.xr13c12_db)=0 v(xdut.xcore.xr13c13_d)=0 v(xdut.xcore.xr13c13_db)={vdd} v(xdut.xcore.xr13c14_d)={vdd} v(xdut.xcore.xr13c14_db)=0 v(xdut.xcore.xr13c15_d)=0 v(xdut.xcore.xr13c15_db)={vdd}
.ic v(xdut.xcore.xr14c0_d)=0 v(xdut.xcore.xr14c0_db)={vdd} v(xdut.xcore.xr14c1_d)={vdd} v(xdut.xcore.xr14c1_db)=0 v(xdut.xcore.xr14c2_d)=0 v(xdut.xcore.xr14c2_db)={vdd} v(xdut.xcore.xr14c3_d)={vdd} v(xdut.xcore.xr14c3_db)=0 v(xdut.xcore.xr14c4_d)=0 v(xdut.xcore.xr14c4_db)={vdd} v(xdut.xcore.xr14c5_d)={vdd} v(xdut.xcore.xr14c5_db)=0 v(xdut.xcore.xr14c6_d)=0 v(xdut.xcore.xr14c6_db)={vdd} v(xdut.xcore.xr14c7_d)={vdd} v(xdut.xcore.xr14c7_db)=0 v(xdut.xcore.xr14c8_d)=0 v(xdut.xcore.xr14c8_db)={vdd} v(xdut.xcore.xr14c9_d)={vdd} v(xdut.xcore.xr14c9_db)=0 v(xdut.xcore.xr14c10_d)=0 v(xdut.xcore.xr14c10_db)={vdd} v(xdut.xcore.xr14c11_d)={vdd} v(xdut.xcore.xr14c11_db)=0 v(xdut.xcore.xr14c12_d)=0 v(xdut.xcore.xr14c12_db)={vdd} v(xdut.xcore.xr14c13_d)={vdd} v(xdut.xcore.xr14c13_db)=0 v(xdut.xcore.xr14c14_d)=0 v(xdut.xcore.xr14c14_db)={vdd} v(xdut.xcore.xr14c15_d)={vdd} v(xdut.xcore.xr14c15_db)=0
.ic v(xdut.xcore.xr15c0_d)={vdd} v(xdut.xcore.xr15c0_db)=0 v(xdut.xcore.xr15c1_d)=0 v(xdut.xcore.xr15c1_db)={vdd} v(xdut.xcore.xr15c2_d)={vdd} v(xdut.xcore.xr15c2_db)=0 v(xdut.xcore.xr15c3_d)=0 v(xdut.xcore.xr15c3_db)={vdd} v(xdut.xcore.xr15c4_d)={vdd} v(xdut.xcore.xr15c4_db)=0 v(xdut.xcore.xr15c5_d)=0 v(xdut.xcore.xr15c5_db)={vdd} v(xdut.xcore.xr15c6_d)={vdd} v(xdut.xcore.xr15c6_db)=0 v(xdut.xcore.xr15c7_d)=0 v(xdut.xcore.xr15c7_db)={vdd} v(xdut.xcore.xr15c8_d)={vdd} v(xdut.xcore.xr15c8_db)=0 v(xdut.xcore.xr15c9_d)=0 v(xdut.xcore.xr15c9_db)={vdd} v(xdut.xcore.xr15c10_d)={vdd} v(xdut.xcore.xr15c10_db)=0 v(xdut.xcore.xr15c11_d)=0 v(xdut.xcore.xr15c11_db)={vdd} v(xdut.xcore.xr15c12_d)={vdd} v(xdut.xcore.xr15c12_db)=0 v(xdut.xcore.xr15c13_d)=0 v(xdut.xcore.xr15c13_db)={vdd} v(xdut.xcore.xr15c14_d)={vdd} v(xdut.xcore.xr15c14_db)=0 v(xdut.xcore.xr15c15_d)=0 v(xdut.xcore.xr15c15_db)={vdd}
* switch current: channel, drain junction and GIDL of the switch device
.save @m.xdut.xpwr.xsw.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpwr.xsw.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xpwr.xsw.msky130_fd_pr__pfet_01v8[igidl] i(vcfix)
.save v(vdd) v(vdd2) i(vvdd) i(vvdd2) v(xdut.vddp) v(xdut.xdec.x0) v(xdut.xdec.x1) v(xdut.xdec.x2) v(xdut.xdec.x3) v(xdut.xdec.x4) v(xdut.xdec.x5) v(xdut.xdec.x6) v(xdut.xdec.x7)
+ v(xdut.xdec.x8) v(xdut.xdec.x9) v(xdut.xdec.x10) v(xdut.xdec.x11) v(xdut.xdec.x12) v(xdut.xdec.x13) v(xdut.xdec.x14) v(xdut.xdec.x15)
+ v(xdut.xsa0.outt) v(xdut.xsa0.outf) v(xdut.xsa1.outt) v(xdut.xsa1.outf) v(xdut.xsa2.outt) v(xdut.xsa2.outf) v(xdut.xsa3.outt) v(xdut.xsa3.outf)
+ v(xdut.xsa4.outt) v(xdut.xsa4.outf) v(xdut.xsa5.outt) v(xdut.xsa5.outf) v(xdut.xsa6.outt) v(xdut.xsa6.outf) v(xdut.xsa7.outt) v(xdut.xsa7.outf)
+ v(xdut.xsa8.outt) v(xdut.xsa8.outf) v(xdut.xsa9.outt) v(xdut.xsa9.outf) v(xdut.xsa10.outt) v(xdut.xsa10.outf) v(xdut.xsa11.outt) v(xdut.xsa11.outf)
+ v(xdut.xsa12.outt) v(xdut.xsa12.outf) v(xdut.xsa13.outt) v(xdut.xsa13.outf) v(xdut.xsa14.outt) v(xdut.xsa14.outf) v(xdut.xsa15.outt) v(xdut.xsa15.outf)
+ v(xdut.sae)
.tran 10n 1.1u
.control
set wr_singlescale
set wr_vecnames
run
linearize
wrdata leakage.txt @m.xdut.xpwr.xsw.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpwr.xsw.msky130_fd_pr__pfet_01v8[ibd] @m.xdut.xpwr.xsw.msky130_fd_pr__pfet_01v8[igidl] i(vcfix) v(vdd) v(vdd2) i(vvdd) i(vvdd2) v(xdut.vddp) v(xdut.xdec.x0) v(xdut.xdec.x1) v(xdut.xdec.x2) v(xdut.xdec.x3) v(xdut.xdec.x4) v(xdut.xdec.x5) v(xdut.xdec.x6) v(xdut.xdec.x7) v(xdut.xdec.x8) v(xdut.xdec.x9) v(xdut.xdec.x10) v(xdut.xdec.x11) v(xdut.xdec.x12) v(xdut.xdec.x13) v(xdut.xdec.x14) v(xdut.xdec.x15) v(xdut.xsa0.outt) v(xdut.xsa0.outf) v(xdut.xsa1.outt) v(xdut.xsa1.outf) v(xdut.xsa2.outt) v(xdut.xsa2.outf) v(xdut.xsa3.outt) v(xdut.xsa3.outf) v(xdut.xsa4.outt) v(xdut.xsa4.outf) v(xdut.xsa5.outt) v(xdut.xsa5.outf) v(xdut.xsa6.outt) v(xdut.xsa6.outf) v(xdut.xsa7.outt) v(xdut.xsa7.outf) v(xdut.xsa8.outt) v(xdut.xsa8.outf) v(xdut.xsa9.outt) v(xdut.xsa9.outf) v(xdut.xsa10.outt) v(xdut.xsa10.outf) v(xdut.xsa11.outt) v(xdut.xsa11.outf) v(xdut.xsa12.outt) v(xdut.xsa12.outf) v(xdut.xsa13.outt) v(xdut.xsa13.outf) v(xdut.xsa14.outt) v(xdut.xsa14.outf) v(xdut.xsa15.outt) v(xdut.xsa15.outf) v(xdut.sae)
.endc
.end
