* ==============================================================================================
* pd_rise_body.spice  supplies, discharge and record of the PD rise sweep
* ==============================================================================================
* supplies on from the start, so that the array's initial state holds
vvdd  vdd  0 {vdd}
vvdd2 vdd2 0 {vdd2}

* --- discharge fixture (bench only) -----------------------------------------------------------
* VDDP and every bitline are pulled to 0 V from 72 ns, once the switch has opened after the
* latest phase, and released 5 ns before PD falls: the state after a long power-down, which a
* transient can't wait for.
vdis dis 0 PWL(0 0 72n 0 72.2n {vdd} 81n {vdd} 81.2n 0)
xdis_vddp xdut.vddp dis vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdis_bl0 xdut.bl0 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb0 xdut.blb0 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl1 xdut.bl1 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb1 xdut.blb1 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl2 xdut.bl2 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb2 xdut.blb2 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl3 xdut.bl3 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb3 xdut.blb3 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl4 xdut.bl4 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb4 xdut.blb4 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl5 xdut.bl5 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb5 xdut.blb5 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl6 xdut.bl6 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb6 xdut.blb6 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl7 xdut.bl7 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb7 xdut.blb7 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl8 xdut.bl8 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb8 xdut.blb8 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl9 xdut.bl9 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb9 xdut.blb9 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl10 xdut.bl10 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb10 xdut.blb10 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl11 xdut.bl11 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb11 xdut.blb11 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl12 xdut.bl12 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb12 xdut.blb12 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl13 xdut.bl13 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb13 xdut.blb13 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl14 xdut.bl14 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb14 xdut.blb14 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_bl15 xdut.bl15 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdis_blb15 xdut.blb15 dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- record -----------------------------------------------------------------------------------
* The storage nodes of every cell are kept for the closing snapshot only.
.save
+ v(clk) v(vdd) v(pd) v(rdy) v(xdut.pda) v(xdut.vddp)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
+ v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xdut.wlb0) v(xdut.wlb1)
+ v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7)
+ v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13)
+ v(xdut.wlb14) v(xdut.wlb15) v(xdut.xcore.xr0c0_c1) v(xdut.xcore.xr0c1_c1) v(xdut.xcore.xr0c2_c1) v(xdut.xcore.xr0c3_c1)
+ v(xdut.xcore.xr0c4_c1) v(xdut.xcore.xr0c5_c1) v(xdut.xcore.xr0c6_c1) v(xdut.xcore.xr0c7_c1) v(xdut.xcore.xr0c8_c1) v(xdut.xcore.xr0c9_c1)
+ v(xdut.xcore.xr0c10_c1) v(xdut.xcore.xr0c11_c1) v(xdut.xcore.xr0c12_c1) v(xdut.xcore.xr0c13_c1) v(xdut.xcore.xr0c14_c1) v(xdut.xcore.xr0c15_c1)
+ v(xdut.xcore.xr1c0_c1) v(xdut.xcore.xr1c15_c1) v(xdut.xcore.xr2c0_c1) v(xdut.xcore.xr2c15_c1) v(xdut.xcore.xr3c0_c1) v(xdut.xcore.xr3c15_c1)
+ v(xdut.xcore.xr4c0_c1) v(xdut.xcore.xr4c15_c1) v(xdut.xcore.xr5c0_c1) v(xdut.xcore.xr5c15_c1) v(xdut.xcore.xr6c0_c1) v(xdut.xcore.xr6c15_c1)
+ v(xdut.xcore.xr7c0_c1) v(xdut.xcore.xr7c15_c1) v(xdut.xcore.xr8c0_c1) v(xdut.xcore.xr8c15_c1) v(xdut.xcore.xr9c0_c1) v(xdut.xcore.xr9c15_c1)
+ v(xdut.xcore.xr10c0_c1) v(xdut.xcore.xr10c15_c1) v(xdut.xcore.xr11c0_c1) v(xdut.xcore.xr11c15_c1) v(xdut.xcore.xr12c0_c1) v(xdut.xcore.xr12c15_c1)
+ v(xdut.xcore.xr13c0_c1) v(xdut.xcore.xr13c15_c1) v(xdut.xcore.xr14c0_c1) v(xdut.xcore.xr14c15_c1) v(xdut.xcore.xr15c0_c1) v(xdut.xcore.xr15c1_c1)
+ v(xdut.xcore.xr15c2_c1) v(xdut.xcore.xr15c3_c1) v(xdut.xcore.xr15c4_c1) v(xdut.xcore.xr15c5_c1) v(xdut.xcore.xr15c6_c1) v(xdut.xcore.xr15c7_c1)
+ v(xdut.xcore.xr15c8_c1) v(xdut.xcore.xr15c9_c1) v(xdut.xcore.xr15c10_c1) v(xdut.xcore.xr15c11_c1) v(xdut.xcore.xr15c12_c1) v(xdut.xcore.xr15c13_c1)
+ v(xdut.xcore.xr15c14_c1) v(xdut.xcore.xr15c15_c1)
+ v(xdut.xcore.xr0c0_d) v(xdut.xcore.xr0c1_d) v(xdut.xcore.xr0c2_d) v(xdut.xcore.xr0c3_d) v(xdut.xcore.xr0c4_d) v(xdut.xcore.xr0c5_d)
+ v(xdut.xcore.xr0c6_d) v(xdut.xcore.xr0c7_d) v(xdut.xcore.xr0c8_d) v(xdut.xcore.xr0c9_d) v(xdut.xcore.xr0c10_d) v(xdut.xcore.xr0c11_d)
+ v(xdut.xcore.xr0c12_d) v(xdut.xcore.xr0c13_d) v(xdut.xcore.xr0c14_d) v(xdut.xcore.xr0c15_d) v(xdut.xcore.xr1c0_d) v(xdut.xcore.xr1c1_d)
+ v(xdut.xcore.xr1c2_d) v(xdut.xcore.xr1c3_d) v(xdut.xcore.xr1c4_d) v(xdut.xcore.xr1c5_d) v(xdut.xcore.xr1c6_d) v(xdut.xcore.xr1c7_d)
+ v(xdut.xcore.xr1c8_d) v(xdut.xcore.xr1c9_d) v(xdut.xcore.xr1c10_d) v(xdut.xcore.xr1c11_d) v(xdut.xcore.xr1c12_d) v(xdut.xcore.xr1c13_d)
+ v(xdut.xcore.xr1c14_d) v(xdut.xcore.xr1c15_d) v(xdut.xcore.xr2c0_d) v(xdut.xcore.xr2c1_d) v(xdut.xcore.xr2c2_d) v(xdut.xcore.xr2c3_d)
+ v(xdut.xcore.xr2c4_d) v(xdut.xcore.xr2c5_d) v(xdut.xcore.xr2c6_d) v(xdut.xcore.xr2c7_d) v(xdut.xcore.xr2c8_d) v(xdut.xcore.xr2c9_d)
+ v(xdut.xcore.xr2c10_d) v(xdut.xcore.xr2c11_d) v(xdut.xcore.xr2c12_d) v(xdut.xcore.xr2c13_d) v(xdut.xcore.xr2c14_d) v(xdut.xcore.xr2c15_d)
+ v(xdut.xcore.xr3c0_d) v(xdut.xcore.xr3c1_d) v(xdut.xcore.xr3c2_d) v(xdut.xcore.xr3c3_d) v(xdut.xcore.xr3c4_d) v(xdut.xcore.xr3c5_d)
+ v(xdut.xcore.xr3c6_d) v(xdut.xcore.xr3c7_d) v(xdut.xcore.xr3c8_d) v(xdut.xcore.xr3c9_d) v(xdut.xcore.xr3c10_d) v(xdut.xcore.xr3c11_d)
+ v(xdut.xcore.xr3c12_d) v(xdut.xcore.xr3c13_d) v(xdut.xcore.xr3c14_d) v(xdut.xcore.xr3c15_d) v(xdut.xcore.xr4c0_d) v(xdut.xcore.xr4c1_d)
+ v(xdut.xcore.xr4c2_d) v(xdut.xcore.xr4c3_d) v(xdut.xcore.xr4c4_d) v(xdut.xcore.xr4c5_d) v(xdut.xcore.xr4c6_d) v(xdut.xcore.xr4c7_d)
+ v(xdut.xcore.xr4c8_d) v(xdut.xcore.xr4c9_d) v(xdut.xcore.xr4c10_d) v(xdut.xcore.xr4c11_d) v(xdut.xcore.xr4c12_d) v(xdut.xcore.xr4c13_d)
+ v(xdut.xcore.xr4c14_d) v(xdut.xcore.xr4c15_d) v(xdut.xcore.xr5c0_d) v(xdut.xcore.xr5c1_d) v(xdut.xcore.xr5c2_d) v(xdut.xcore.xr5c3_d)
+ v(xdut.xcore.xr5c4_d) v(xdut.xcore.xr5c5_d) v(xdut.xcore.xr5c6_d) v(xdut.xcore.xr5c7_d) v(xdut.xcore.xr5c8_d) v(xdut.xcore.xr5c9_d)
+ v(xdut.xcore.xr5c10_d) v(xdut.xcore.xr5c11_d) v(xdut.xcore.xr5c12_d) v(xdut.xcore.xr5c13_d) v(xdut.xcore.xr5c14_d) v(xdut.xcore.xr5c15_d)
+ v(xdut.xcore.xr6c0_d) v(xdut.xcore.xr6c1_d) v(xdut.xcore.xr6c2_d) v(xdut.xcore.xr6c3_d) v(xdut.xcore.xr6c4_d) v(xdut.xcore.xr6c5_d)
+ v(xdut.xcore.xr6c6_d) v(xdut.xcore.xr6c7_d) v(xdut.xcore.xr6c8_d) v(xdut.xcore.xr6c9_d) v(xdut.xcore.xr6c10_d) v(xdut.xcore.xr6c11_d)
+ v(xdut.xcore.xr6c12_d) v(xdut.xcore.xr6c13_d) v(xdut.xcore.xr6c14_d) v(xdut.xcore.xr6c15_d) v(xdut.xcore.xr7c0_d) v(xdut.xcore.xr7c1_d)
+ v(xdut.xcore.xr7c2_d) v(xdut.xcore.xr7c3_d) v(xdut.xcore.xr7c4_d) v(xdut.xcore.xr7c5_d) v(xdut.xcore.xr7c6_d) v(xdut.xcore.xr7c7_d)
+ v(xdut.xcore.xr7c8_d) v(xdut.xcore.xr7c9_d) v(xdut.xcore.xr7c10_d) v(xdut.xcore.xr7c11_d) v(xdut.xcore.xr7c12_d) v(xdut.xcore.xr7c13_d)
+ v(xdut.xcore.xr7c14_d) v(xdut.xcore.xr7c15_d) v(xdut.xcore.xr8c0_d) v(xdut.xcore.xr8c1_d) v(xdut.xcore.xr8c2_d) v(xdut.xcore.xr8c3_d)
+ v(xdut.xcore.xr8c4_d) v(xdut.xcore.xr8c5_d) v(xdut.xcore.xr8c6_d) v(xdut.xcore.xr8c7_d) v(xdut.xcore.xr8c8_d) v(xdut.xcore.xr8c9_d)
+ v(xdut.xcore.xr8c10_d) v(xdut.xcore.xr8c11_d) v(xdut.xcore.xr8c12_d) v(xdut.xcore.xr8c13_d) v(xdut.xcore.xr8c14_d) v(xdut.xcore.xr8c15_d)
+ v(xdut.xcore.xr9c0_d) v(xdut.xcore.xr9c1_d) v(xdut.xcore.xr9c2_d) v(xdut.xcore.xr9c3_d) v(xdut.xcore.xr9c4_d) v(xdut.xcore.xr9c5_d)
+ v(xdut.xcore.xr9c6_d) v(xdut.xcore.xr9c7_d) v(xdut.xcore.xr9c8_d) v(xdut.xcore.xr9c9_d) v(xdut.xcore.xr9c10_d) v(xdut.xcore.xr9c11_d)
+ v(xdut.xcore.xr9c12_d) v(xdut.xcore.xr9c13_d) v(xdut.xcore.xr9c14_d) v(xdut.xcore.xr9c15_d) v(xdut.xcore.xr10c0_d) v(xdut.xcore.xr10c1_d)
+ v(xdut.xcore.xr10c2_d) v(xdut.xcore.xr10c3_d) v(xdut.xcore.xr10c4_d) v(xdut.xcore.xr10c5_d) v(xdut.xcore.xr10c6_d) v(xdut.xcore.xr10c7_d)
+ v(xdut.xcore.xr10c8_d) v(xdut.xcore.xr10c9_d) v(xdut.xcore.xr10c10_d) v(xdut.xcore.xr10c11_d) v(xdut.xcore.xr10c12_d) v(xdut.xcore.xr10c13_d)
+ v(xdut.xcore.xr10c14_d) v(xdut.xcore.xr10c15_d) v(xdut.xcore.xr11c0_d) v(xdut.xcore.xr11c1_d) v(xdut.xcore.xr11c2_d) v(xdut.xcore.xr11c3_d)
+ v(xdut.xcore.xr11c4_d) v(xdut.xcore.xr11c5_d) v(xdut.xcore.xr11c6_d) v(xdut.xcore.xr11c7_d) v(xdut.xcore.xr11c8_d) v(xdut.xcore.xr11c9_d)
+ v(xdut.xcore.xr11c10_d) v(xdut.xcore.xr11c11_d) v(xdut.xcore.xr11c12_d) v(xdut.xcore.xr11c13_d) v(xdut.xcore.xr11c14_d) v(xdut.xcore.xr11c15_d)
+ v(xdut.xcore.xr12c0_d) v(xdut.xcore.xr12c1_d) v(xdut.xcore.xr12c2_d) v(xdut.xcore.xr12c3_d) v(xdut.xcore.xr12c4_d) v(xdut.xcore.xr12c5_d)
+ v(xdut.xcore.xr12c6_d) v(xdut.xcore.xr12c7_d) v(xdut.xcore.xr12c8_d) v(xdut.xcore.xr12c9_d) v(xdut.xcore.xr12c10_d) v(xdut.xcore.xr12c11_d)
+ v(xdut.xcore.xr12c12_d) v(xdut.xcore.xr12c13_d) v(xdut.xcore.xr12c14_d) v(xdut.xcore.xr12c15_d) v(xdut.xcore.xr13c0_d) v(xdut.xcore.xr13c1_d)
+ v(xdut.xcore.xr13c2_d) v(xdut.xcore.xr13c3_d) v(xdut.xcore.xr13c4_d) v(xdut.xcore.xr13c5_d) v(xdut.xcore.xr13c6_d) v(xdut.xcore.xr13c7_d)
+ v(xdut.xcore.xr13c8_d) v(xdut.xcore.xr13c9_d) v(xdut.xcore.xr13c10_d) v(xdut.xcore.xr13c11_d) v(xdut.xcore.xr13c12_d) v(xdut.xcore.xr13c13_d)
+ v(xdut.xcore.xr13c14_d) v(xdut.xcore.xr13c15_d) v(xdut.xcore.xr14c0_d) v(xdut.xcore.xr14c1_d) v(xdut.xcore.xr14c2_d) v(xdut.xcore.xr14c3_d)
+ v(xdut.xcore.xr14c4_d) v(xdut.xcore.xr14c5_d) v(xdut.xcore.xr14c6_d) v(xdut.xcore.xr14c7_d) v(xdut.xcore.xr14c8_d) v(xdut.xcore.xr14c9_d)
+ v(xdut.xcore.xr14c10_d) v(xdut.xcore.xr14c11_d) v(xdut.xcore.xr14c12_d) v(xdut.xcore.xr14c13_d) v(xdut.xcore.xr14c14_d) v(xdut.xcore.xr14c15_d)
+ v(xdut.xcore.xr15c0_d) v(xdut.xcore.xr15c1_d) v(xdut.xcore.xr15c2_d) v(xdut.xcore.xr15c3_d) v(xdut.xcore.xr15c4_d) v(xdut.xcore.xr15c5_d)
+ v(xdut.xcore.xr15c6_d) v(xdut.xcore.xr15c7_d) v(xdut.xcore.xr15c8_d) v(xdut.xcore.xr15c9_d) v(xdut.xcore.xr15c10_d) v(xdut.xcore.xr15c11_d)
+ v(xdut.xcore.xr15c12_d) v(xdut.xcore.xr15c13_d) v(xdut.xcore.xr15c14_d) v(xdut.xcore.xr15c15_d)
.tran 0.1n {t_stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata pd_rise.txt v(clk) v(vdd) v(pd) v(rdy) v(xdut.pda) v(xdut.vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15) v(xdut.xcore.xr0c0_c1) v(xdut.xcore.xr0c1_c1) v(xdut.xcore.xr0c2_c1) v(xdut.xcore.xr0c3_c1) v(xdut.xcore.xr0c4_c1) v(xdut.xcore.xr0c5_c1) v(xdut.xcore.xr0c6_c1) v(xdut.xcore.xr0c7_c1) v(xdut.xcore.xr0c8_c1) v(xdut.xcore.xr0c9_c1) v(xdut.xcore.xr0c10_c1) v(xdut.xcore.xr0c11_c1) v(xdut.xcore.xr0c12_c1) v(xdut.xcore.xr0c13_c1) v(xdut.xcore.xr0c14_c1) v(xdut.xcore.xr0c15_c1) v(xdut.xcore.xr1c0_c1) v(xdut.xcore.xr1c15_c1) v(xdut.xcore.xr2c0_c1) v(xdut.xcore.xr2c15_c1) v(xdut.xcore.xr3c0_c1) v(xdut.xcore.xr3c15_c1) v(xdut.xcore.xr4c0_c1) v(xdut.xcore.xr4c15_c1) v(xdut.xcore.xr5c0_c1) v(xdut.xcore.xr5c15_c1) v(xdut.xcore.xr6c0_c1) v(xdut.xcore.xr6c15_c1) v(xdut.xcore.xr7c0_c1) v(xdut.xcore.xr7c15_c1) v(xdut.xcore.xr8c0_c1) v(xdut.xcore.xr8c15_c1) v(xdut.xcore.xr9c0_c1) v(xdut.xcore.xr9c15_c1) v(xdut.xcore.xr10c0_c1) v(xdut.xcore.xr10c15_c1) v(xdut.xcore.xr11c0_c1) v(xdut.xcore.xr11c15_c1) v(xdut.xcore.xr12c0_c1) v(xdut.xcore.xr12c15_c1) v(xdut.xcore.xr13c0_c1) v(xdut.xcore.xr13c15_c1) v(xdut.xcore.xr14c0_c1) v(xdut.xcore.xr14c15_c1) v(xdut.xcore.xr15c0_c1) v(xdut.xcore.xr15c1_c1) v(xdut.xcore.xr15c2_c1) v(xdut.xcore.xr15c3_c1) v(xdut.xcore.xr15c4_c1) v(xdut.xcore.xr15c5_c1) v(xdut.xcore.xr15c6_c1) v(xdut.xcore.xr15c7_c1) v(xdut.xcore.xr15c8_c1) v(xdut.xcore.xr15c9_c1) v(xdut.xcore.xr15c10_c1) v(xdut.xcore.xr15c11_c1) v(xdut.xcore.xr15c12_c1) v(xdut.xcore.xr15c13_c1) v(xdut.xcore.xr15c14_c1) v(xdut.xcore.xr15c15_c1)
rusage all > usage.txt
let last = length(time) - 1
print v(xdut.xcore.xr0c0_d)[last] v(xdut.xcore.xr0c1_d)[last] v(xdut.xcore.xr0c2_d)[last] v(xdut.xcore.xr0c3_d)[last] v(xdut.xcore.xr0c4_d)[last] v(xdut.xcore.xr0c5_d)[last] v(xdut.xcore.xr0c6_d)[last] v(xdut.xcore.xr0c7_d)[last] v(xdut.xcore.xr0c8_d)[last] v(xdut.xcore.xr0c9_d)[last] v(xdut.xcore.xr0c10_d)[last] v(xdut.xcore.xr0c11_d)[last] v(xdut.xcore.xr0c12_d)[last] v(xdut.xcore.xr0c13_d)[last] v(xdut.xcore.xr0c14_d)[last] v(xdut.xcore.xr0c15_d)[last] > cells.txt
print v(xdut.xcore.xr1c0_d)[last] v(xdut.xcore.xr1c1_d)[last] v(xdut.xcore.xr1c2_d)[last] v(xdut.xcore.xr1c3_d)[last] v(xdut.xcore.xr1c4_d)[last] v(xdut.xcore.xr1c5_d)[last] v(xdut.xcore.xr1c6_d)[last] v(xdut.xcore.xr1c7_d)[last] v(xdut.xcore.xr1c8_d)[last] v(xdut.xcore.xr1c9_d)[last] v(xdut.xcore.xr1c10_d)[last] v(xdut.xcore.xr1c11_d)[last] v(xdut.xcore.xr1c12_d)[last] v(xdut.xcore.xr1c13_d)[last] v(xdut.xcore.xr1c14_d)[last] v(xdut.xcore.xr1c15_d)[last] >> cells.txt
print v(xdut.xcore.xr2c0_d)[last] v(xdut.xcore.xr2c1_d)[last] v(xdut.xcore.xr2c2_d)[last] v(xdut.xcore.xr2c3_d)[last] v(xdut.xcore.xr2c4_d)[last] v(xdut.xcore.xr2c5_d)[last] v(xdut.xcore.xr2c6_d)[last] v(xdut.xcore.xr2c7_d)[last] v(xdut.xcore.xr2c8_d)[last] v(xdut.xcore.xr2c9_d)[last] v(xdut.xcore.xr2c10_d)[last] v(xdut.xcore.xr2c11_d)[last] v(xdut.xcore.xr2c12_d)[last] v(xdut.xcore.xr2c13_d)[last] v(xdut.xcore.xr2c14_d)[last] v(xdut.xcore.xr2c15_d)[last] >> cells.txt
print v(xdut.xcore.xr3c0_d)[last] v(xdut.xcore.xr3c1_d)[last] v(xdut.xcore.xr3c2_d)[last] v(xdut.xcore.xr3c3_d)[last] v(xdut.xcore.xr3c4_d)[last] v(xdut.xcore.xr3c5_d)[last] v(xdut.xcore.xr3c6_d)[last] v(xdut.xcore.xr3c7_d)[last] v(xdut.xcore.xr3c8_d)[last] v(xdut.xcore.xr3c9_d)[last] v(xdut.xcore.xr3c10_d)[last] v(xdut.xcore.xr3c11_d)[last] v(xdut.xcore.xr3c12_d)[last] v(xdut.xcore.xr3c13_d)[last] v(xdut.xcore.xr3c14_d)[last] v(xdut.xcore.xr3c15_d)[last] >> cells.txt
print v(xdut.xcore.xr4c0_d)[last] v(xdut.xcore.xr4c1_d)[last] v(xdut.xcore.xr4c2_d)[last] v(xdut.xcore.xr4c3_d)[last] v(xdut.xcore.xr4c4_d)[last] v(xdut.xcore.xr4c5_d)[last] v(xdut.xcore.xr4c6_d)[last] v(xdut.xcore.xr4c7_d)[last] v(xdut.xcore.xr4c8_d)[last] v(xdut.xcore.xr4c9_d)[last] v(xdut.xcore.xr4c10_d)[last] v(xdut.xcore.xr4c11_d)[last] v(xdut.xcore.xr4c12_d)[last] v(xdut.xcore.xr4c13_d)[last] v(xdut.xcore.xr4c14_d)[last] v(xdut.xcore.xr4c15_d)[last] >> cells.txt
print v(xdut.xcore.xr5c0_d)[last] v(xdut.xcore.xr5c1_d)[last] v(xdut.xcore.xr5c2_d)[last] v(xdut.xcore.xr5c3_d)[last] v(xdut.xcore.xr5c4_d)[last] v(xdut.xcore.xr5c5_d)[last] v(xdut.xcore.xr5c6_d)[last] v(xdut.xcore.xr5c7_d)[last] v(xdut.xcore.xr5c8_d)[last] v(xdut.xcore.xr5c9_d)[last] v(xdut.xcore.xr5c10_d)[last] v(xdut.xcore.xr5c11_d)[last] v(xdut.xcore.xr5c12_d)[last] v(xdut.xcore.xr5c13_d)[last] v(xdut.xcore.xr5c14_d)[last] v(xdut.xcore.xr5c15_d)[last] >> cells.txt
print v(xdut.xcore.xr6c0_d)[last] v(xdut.xcore.xr6c1_d)[last] v(xdut.xcore.xr6c2_d)[last] v(xdut.xcore.xr6c3_d)[last] v(xdut.xcore.xr6c4_d)[last] v(xdut.xcore.xr6c5_d)[last] v(xdut.xcore.xr6c6_d)[last] v(xdut.xcore.xr6c7_d)[last] v(xdut.xcore.xr6c8_d)[last] v(xdut.xcore.xr6c9_d)[last] v(xdut.xcore.xr6c10_d)[last] v(xdut.xcore.xr6c11_d)[last] v(xdut.xcore.xr6c12_d)[last] v(xdut.xcore.xr6c13_d)[last] v(xdut.xcore.xr6c14_d)[last] v(xdut.xcore.xr6c15_d)[last] >> cells.txt
print v(xdut.xcore.xr7c0_d)[last] v(xdut.xcore.xr7c1_d)[last] v(xdut.xcore.xr7c2_d)[last] v(xdut.xcore.xr7c3_d)[last] v(xdut.xcore.xr7c4_d)[last] v(xdut.xcore.xr7c5_d)[last] v(xdut.xcore.xr7c6_d)[last] v(xdut.xcore.xr7c7_d)[last] v(xdut.xcore.xr7c8_d)[last] v(xdut.xcore.xr7c9_d)[last] v(xdut.xcore.xr7c10_d)[last] v(xdut.xcore.xr7c11_d)[last] v(xdut.xcore.xr7c12_d)[last] v(xdut.xcore.xr7c13_d)[last] v(xdut.xcore.xr7c14_d)[last] v(xdut.xcore.xr7c15_d)[last] >> cells.txt
print v(xdut.xcore.xr8c0_d)[last] v(xdut.xcore.xr8c1_d)[last] v(xdut.xcore.xr8c2_d)[last] v(xdut.xcore.xr8c3_d)[last] v(xdut.xcore.xr8c4_d)[last] v(xdut.xcore.xr8c5_d)[last] v(xdut.xcore.xr8c6_d)[last] v(xdut.xcore.xr8c7_d)[last] v(xdut.xcore.xr8c8_d)[last] v(xdut.xcore.xr8c9_d)[last] v(xdut.xcore.xr8c10_d)[last] v(xdut.xcore.xr8c11_d)[last] v(xdut.xcore.xr8c12_d)[last] v(xdut.xcore.xr8c13_d)[last] v(xdut.xcore.xr8c14_d)[last] v(xdut.xcore.xr8c15_d)[last] >> cells.txt
print v(xdut.xcore.xr9c0_d)[last] v(xdut.xcore.xr9c1_d)[last] v(xdut.xcore.xr9c2_d)[last] v(xdut.xcore.xr9c3_d)[last] v(xdut.xcore.xr9c4_d)[last] v(xdut.xcore.xr9c5_d)[last] v(xdut.xcore.xr9c6_d)[last] v(xdut.xcore.xr9c7_d)[last] v(xdut.xcore.xr9c8_d)[last] v(xdut.xcore.xr9c9_d)[last] v(xdut.xcore.xr9c10_d)[last] v(xdut.xcore.xr9c11_d)[last] v(xdut.xcore.xr9c12_d)[last] v(xdut.xcore.xr9c13_d)[last] v(xdut.xcore.xr9c14_d)[last] v(xdut.xcore.xr9c15_d)[last] >> cells.txt
print v(xdut.xcore.xr10c0_d)[last] v(xdut.xcore.xr10c1_d)[last] v(xdut.xcore.xr10c2_d)[last] v(xdut.xcore.xr10c3_d)[last] v(xdut.xcore.xr10c4_d)[last] v(xdut.xcore.xr10c5_d)[last] v(xdut.xcore.xr10c6_d)[last] v(xdut.xcore.xr10c7_d)[last] v(xdut.xcore.xr10c8_d)[last] v(xdut.xcore.xr10c9_d)[last] v(xdut.xcore.xr10c10_d)[last] v(xdut.xcore.xr10c11_d)[last] v(xdut.xcore.xr10c12_d)[last] v(xdut.xcore.xr10c13_d)[last] v(xdut.xcore.xr10c14_d)[last] v(xdut.xcore.xr10c15_d)[last] >> cells.txt
print v(xdut.xcore.xr11c0_d)[last] v(xdut.xcore.xr11c1_d)[last] v(xdut.xcore.xr11c2_d)[last] v(xdut.xcore.xr11c3_d)[last] v(xdut.xcore.xr11c4_d)[last] v(xdut.xcore.xr11c5_d)[last] v(xdut.xcore.xr11c6_d)[last] v(xdut.xcore.xr11c7_d)[last] v(xdut.xcore.xr11c8_d)[last] v(xdut.xcore.xr11c9_d)[last] v(xdut.xcore.xr11c10_d)[last] v(xdut.xcore.xr11c11_d)[last] v(xdut.xcore.xr11c12_d)[last] v(xdut.xcore.xr11c13_d)[last] v(xdut.xcore.xr11c14_d)[last] v(xdut.xcore.xr11c15_d)[last] >> cells.txt
print v(xdut.xcore.xr12c0_d)[last] v(xdut.xcore.xr12c1_d)[last] v(xdut.xcore.xr12c2_d)[last] v(xdut.xcore.xr12c3_d)[last] v(xdut.xcore.xr12c4_d)[last] v(xdut.xcore.xr12c5_d)[last] v(xdut.xcore.xr12c6_d)[last] v(xdut.xcore.xr12c7_d)[last] v(xdut.xcore.xr12c8_d)[last] v(xdut.xcore.xr12c9_d)[last] v(xdut.xcore.xr12c10_d)[last] v(xdut.xcore.xr12c11_d)[last] v(xdut.xcore.xr12c12_d)[last] v(xdut.xcore.xr12c13_d)[last] v(xdut.xcore.xr12c14_d)[last] v(xdut.xcore.xr12c15_d)[last] >> cells.txt
print v(xdut.xcore.xr13c0_d)[last] v(xdut.xcore.xr13c1_d)[last] v(xdut.xcore.xr13c2_d)[last] v(xdut.xcore.xr13c3_d)[last] v(xdut.xcore.xr13c4_d)[last] v(xdut.xcore.xr13c5_d)[last] v(xdut.xcore.xr13c6_d)[last] v(xdut.xcore.xr13c7_d)[last] v(xdut.xcore.xr13c8_d)[last] v(xdut.xcore.xr13c9_d)[last] v(xdut.xcore.xr13c10_d)[last] v(xdut.xcore.xr13c11_d)[last] v(xdut.xcore.xr13c12_d)[last] v(xdut.xcore.xr13c13_d)[last] v(xdut.xcore.xr13c14_d)[last] v(xdut.xcore.xr13c15_d)[last] >> cells.txt
print v(xdut.xcore.xr14c0_d)[last] v(xdut.xcore.xr14c1_d)[last] v(xdut.xcore.xr14c2_d)[last] v(xdut.xcore.xr14c3_d)[last] v(xdut.xcore.xr14c4_d)[last] v(xdut.xcore.xr14c5_d)[last] v(xdut.xcore.xr14c6_d)[last] v(xdut.xcore.xr14c7_d)[last] v(xdut.xcore.xr14c8_d)[last] v(xdut.xcore.xr14c9_d)[last] v(xdut.xcore.xr14c10_d)[last] v(xdut.xcore.xr14c11_d)[last] v(xdut.xcore.xr14c12_d)[last] v(xdut.xcore.xr14c13_d)[last] v(xdut.xcore.xr14c14_d)[last] v(xdut.xcore.xr14c15_d)[last] >> cells.txt
print v(xdut.xcore.xr15c0_d)[last] v(xdut.xcore.xr15c1_d)[last] v(xdut.xcore.xr15c2_d)[last] v(xdut.xcore.xr15c3_d)[last] v(xdut.xcore.xr15c4_d)[last] v(xdut.xcore.xr15c5_d)[last] v(xdut.xcore.xr15c6_d)[last] v(xdut.xcore.xr15c7_d)[last] v(xdut.xcore.xr15c8_d)[last] v(xdut.xcore.xr15c9_d)[last] v(xdut.xcore.xr15c10_d)[last] v(xdut.xcore.xr15c11_d)[last] v(xdut.xcore.xr15c12_d)[last] v(xdut.xcore.xr15c13_d)[last] v(xdut.xcore.xr15c14_d)[last] v(xdut.xcore.xr15c15_d)[last] >> cells.txt
.endc
