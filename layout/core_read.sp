core_read: boosted read of the far row through the extracted core
* ==============================================================================================
* core_read.sp  boosted read of row 15 on the drawn core
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/netlist/rbs_colpre.spice
.include $ROOT/netlist/rbs_sa.spice

* --- supplies ---------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvdd2 vdd2 0 {vdd2}
vvss  vss  0 0

* --- core -------------------------------------------------------------------------------------
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 rbl rwlb rcs
+ glo ghi vdd vdd2 vss rbs_core

* --- drivers: kit inverters with real edges ---------------------------------------------------
* boost: GLO up at 0.3 ns, GHI down at 0.6 ns (break before make)
vaglo aglo 0 pwl(0 {vdd2} 0.3n {vdd2} 0.35n 0)
vaghi aghi 0 pwl(0 0 0.6n 0 0.65n {vdd2})
xdglo aglo vss vss vdd2 vdd2 glo sky130_fd_sc_hd__inv_8
xdghi aghi vss vss vdd2 vdd2 ghi sky130_fd_sc_hd__inv_8
* precharge released at 1.2 ns
vapre apre 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)
xdpre apre vss vss vdd vdd preb sky130_fd_sc_hd__inv_8
* word lines: WLB15 falls at 2.0 ns, the others stay high
vawl awl 0 pwl(0 0 2.0n 0 2.05n {vdd})
xdwl0 vss vss vss vdd vdd wlb0 sky130_fd_sc_hd__inv_4
xdwl1 vss vss vss vdd vdd wlb1 sky130_fd_sc_hd__inv_4
xdwl2 vss vss vss vdd vdd wlb2 sky130_fd_sc_hd__inv_4
xdwl3 vss vss vss vdd vdd wlb3 sky130_fd_sc_hd__inv_4
xdwl4 vss vss vss vdd vdd wlb4 sky130_fd_sc_hd__inv_4
xdwl5 vss vss vss vdd vdd wlb5 sky130_fd_sc_hd__inv_4
xdwl6 vss vss vss vdd vdd wlb6 sky130_fd_sc_hd__inv_4
xdwl7 vss vss vss vdd vdd wlb7 sky130_fd_sc_hd__inv_4
xdwl8 vss vss vss vdd vdd wlb8 sky130_fd_sc_hd__inv_4
xdwl9 vss vss vss vdd vdd wlb9 sky130_fd_sc_hd__inv_4
xdwl10 vss vss vss vdd vdd wlb10 sky130_fd_sc_hd__inv_4
xdwl11 vss vss vss vdd vdd wlb11 sky130_fd_sc_hd__inv_4
xdwl12 vss vss vss vdd vdd wlb12 sky130_fd_sc_hd__inv_4
xdwl13 vss vss vss vdd vdd wlb13 sky130_fd_sc_hd__inv_4
xdwl14 vss vss vss vdd vdd wlb14 sky130_fd_sc_hd__inv_4
xdwl15 awl vss vss vdd vdd wlb15 sky130_fd_sc_hd__inv_4
* replica word line held shut: the replica column boosts with the others and reads nothing
xdrwl vss vss vss vdd vdd rwlb sky130_fd_sc_hd__inv_4
* column selects idle high
xdcs0 vss vss vss vdd vdd cs0 sky130_fd_sc_hd__inv_2
xdcs1 vss vss vss vdd vdd cs1 sky130_fd_sc_hd__inv_2
xdcs2 vss vss vss vdd vdd cs2 sky130_fd_sc_hd__inv_2
xdcs3 vss vss vss vdd vdd cs3 sky130_fd_sc_hd__inv_2
xdcs4 vss vss vss vdd vdd cs4 sky130_fd_sc_hd__inv_2
xdcs5 vss vss vss vdd vdd cs5 sky130_fd_sc_hd__inv_2
xdcs6 vss vss vss vdd vdd cs6 sky130_fd_sc_hd__inv_2
xdcs7 vss vss vss vdd vdd cs7 sky130_fd_sc_hd__inv_2
xdcs8 vss vss vss vdd vdd cs8 sky130_fd_sc_hd__inv_2
xdcs9 vss vss vss vdd vdd cs9 sky130_fd_sc_hd__inv_2
xdcs10 vss vss vss vdd vdd cs10 sky130_fd_sc_hd__inv_2
xdcs11 vss vss vss vdd vdd cs11 sky130_fd_sc_hd__inv_2
xdcs12 vss vss vss vdd vdd cs12 sky130_fd_sc_hd__inv_2
xdcs13 vss vss vss vdd vdd cs13 sky130_fd_sc_hd__inv_2
xdcs14 vss vss vss vdd vdd cs14 sky130_fd_sc_hd__inv_2
xdcs15 vss vss vss vdd vdd cs15 sky130_fd_sc_hd__inv_2
xdrcs vss vss vss vdd vdd rcs sky130_fd_sc_hd__inv_2

* --- bitline loads: precharge and sense amplifier of every column, SAE held low ---------------
xpre0 bl0 blb0 preb vdd rbs_colpre
xsa0 bl0 blb0 vss vss q0 vdd vdd vss rbs_sa
xpre1 bl1 blb1 preb vdd rbs_colpre
xsa1 bl1 blb1 vss vss q1 vdd vdd vss rbs_sa
xpre2 bl2 blb2 preb vdd rbs_colpre
xsa2 bl2 blb2 vss vss q2 vdd vdd vss rbs_sa
xpre3 bl3 blb3 preb vdd rbs_colpre
xsa3 bl3 blb3 vss vss q3 vdd vdd vss rbs_sa
xpre4 bl4 blb4 preb vdd rbs_colpre
xsa4 bl4 blb4 vss vss q4 vdd vdd vss rbs_sa
xpre5 bl5 blb5 preb vdd rbs_colpre
xsa5 bl5 blb5 vss vss q5 vdd vdd vss rbs_sa
xpre6 bl6 blb6 preb vdd rbs_colpre
xsa6 bl6 blb6 vss vss q6 vdd vdd vss rbs_sa
xpre7 bl7 blb7 preb vdd rbs_colpre
xsa7 bl7 blb7 vss vss q7 vdd vdd vss rbs_sa
xpre8 bl8 blb8 preb vdd rbs_colpre
xsa8 bl8 blb8 vss vss q8 vdd vdd vss rbs_sa
xpre9 bl9 blb9 preb vdd rbs_colpre
xsa9 bl9 blb9 vss vss q9 vdd vdd vss rbs_sa
xpre10 bl10 blb10 preb vdd rbs_colpre
xsa10 bl10 blb10 vss vss q10 vdd vdd vss rbs_sa
xpre11 bl11 blb11 preb vdd rbs_colpre
xsa11 bl11 blb11 vss vss q11 vdd vdd vss rbs_sa
xpre12 bl12 blb12 preb vdd rbs_colpre
xsa12 bl12 blb12 vss vss q12 vdd vdd vss rbs_sa
xpre13 bl13 blb13 preb vdd rbs_colpre
xsa13 bl13 blb13 vss vss q13 vdd vdd vss rbs_sa
xpre14 bl14 blb14 preb vdd rbs_colpre
xsa14 bl14 blb14 vss vss q14 vdd vdd vss rbs_sa
xpre15 bl15 blb15 preb vdd rbs_colpre
xsa15 bl15 blb15 vss vss q15 vdd vdd vss rbs_sa
* RBL precharged like a bitline (its precharge's BLB side on a node of its own)
xprer rbl rblbx preb vdd rbs_colpre

* --- data: row 15 a checkerboard (D = 0 on even columns), rows 0-14 its complement ------------
* Row 15 is the farthest from the bitline ports, and the fifteen unselected cells of each column
* leak against its read.
.ic v(xcore.xr0c0.d)={vdd} v(xcore.xr0c0.db)=0 v(xcore.xr0c1.d)=0 v(xcore.xr0c1.db)={vdd} v(xcore.xr0c2.d)={vdd} v(xcore.xr0c2.db)=0 v(xcore.xr0c3.d)=0 v(xcore.xr0c3.db)={vdd} v(xcore.xr0c4.d)={vdd} v(xcore.xr0c4.db)=0 v(xcore.xr0c5.d)=0 v(xcore.xr0c5.db)={vdd} v(xcore.xr0c6.d)={vdd} v(xcore.xr0c6.db)=0 v(xcore.xr0c7.d)=0 v(xcore.xr0c7.db)={vdd} v(xcore.xr0c8.d)={vdd} v(xcore.xr0c8.db)=0 v(xcore.xr0c9.d)=0 v(xcore.xr0c9.db)={vdd} v(xcore.xr0c10.d)={vdd} v(xcore.xr0c10.db)=0 v(xcore.xr0c11.d)=0 v(xcore.xr0c11.db)={vdd} v(xcore.xr0c12.d)={vdd} v(xcore.xr0c12.db)=0 v(xcore.xr0c13.d)=0 v(xcore.xr0c13.db)={vdd} v(xcore.xr0c14.d)={vdd} v(xcore.xr0c14.db)=0 v(xcore.xr0c15.d)=0 v(xcore.xr0c15.db)={vdd}
.ic v(xcore.xr1c0.d)={vdd} v(xcore.xr1c0.db)=0 v(xcore.xr1c1.d)=0 v(xcore.xr1c1.db)={vdd} v(xcore.xr1c2.d)={vdd} v(xcore.xr1c2.db)=0 v(xcore.xr1c3.d)=0 v(xcore.xr1c3.db)={vdd} v(xcore.xr1c4.d)={vdd} v(xcore.xr1c4.db)=0 v(xcore.xr1c5.d)=0 v(xcore.xr1c5.db)={vdd} v(xcore.xr1c6.d)={vdd} v(xcore.xr1c6.db)=0 v(xcore.xr1c7.d)=0 v(xcore.xr1c7.db)={vdd} v(xcore.xr1c8.d)={vdd} v(xcore.xr1c8.db)=0 v(xcore.xr1c9.d)=0 v(xcore.xr1c9.db)={vdd} v(xcore.xr1c10.d)={vdd} v(xcore.xr1c10.db)=0 v(xcore.xr1c11.d)=0 v(xcore.xr1c11.db)={vdd} v(xcore.xr1c12.d)={vdd} v(xcore.xr1c12.db)=0 v(xcore.xr1c13.d)=0 v(xcore.xr1c13.db)={vdd} v(xcore.xr1c14.d)={vdd} v(xcore.xr1c14.db)=0 v(xcore.xr1c15.d)=0 v(xcore.xr1c15.db)={vdd}
.ic v(xcore.xr2c0.d)={vdd} v(xcore.xr2c0.db)=0 v(xcore.xr2c1.d)=0 v(xcore.xr2c1.db)={vdd} v(xcore.xr2c2.d)={vdd} v(xcore.xr2c2.db)=0 v(xcore.xr2c3.d)=0 v(xcore.xr2c3.db)={vdd} v(xcore.xr2c4.d)={vdd} v(xcore.xr2c4.db)=0 v(xcore.xr2c5.d)=0 v(xcore.xr2c5.db)={vdd} v(xcore.xr2c6.d)={vdd} v(xcore.xr2c6.db)=0 v(xcore.xr2c7.d)=0 v(xcore.xr2c7.db)={vdd} v(xcore.xr2c8.d)={vdd} v(xcore.xr2c8.db)=0 v(xcore.xr2c9.d)=0 v(xcore.xr2c9.db)={vdd} v(xcore.xr2c10.d)={vdd} v(xcore.xr2c10.db)=0 v(xcore.xr2c11.d)=0 v(xcore.xr2c11.db)={vdd} v(xcore.xr2c12.d)={vdd} v(xcore.xr2c12.db)=0 v(xcore.xr2c13.d)=0 v(xcore.xr2c13.db)={vdd} v(xcore.xr2c14.d)={vdd} v(xcore.xr2c14.db)=0 v(xcore.xr2c15.d)=0 v(xcore.xr2c15.db)={vdd}
.ic v(xcore.xr3c0.d)={vdd} v(xcore.xr3c0.db)=0 v(xcore.xr3c1.d)=0 v(xcore.xr3c1.db)={vdd} v(xcore.xr3c2.d)={vdd} v(xcore.xr3c2.db)=0 v(xcore.xr3c3.d)=0 v(xcore.xr3c3.db)={vdd} v(xcore.xr3c4.d)={vdd} v(xcore.xr3c4.db)=0 v(xcore.xr3c5.d)=0 v(xcore.xr3c5.db)={vdd} v(xcore.xr3c6.d)={vdd} v(xcore.xr3c6.db)=0 v(xcore.xr3c7.d)=0 v(xcore.xr3c7.db)={vdd} v(xcore.xr3c8.d)={vdd} v(xcore.xr3c8.db)=0 v(xcore.xr3c9.d)=0 v(xcore.xr3c9.db)={vdd} v(xcore.xr3c10.d)={vdd} v(xcore.xr3c10.db)=0 v(xcore.xr3c11.d)=0 v(xcore.xr3c11.db)={vdd} v(xcore.xr3c12.d)={vdd} v(xcore.xr3c12.db)=0 v(xcore.xr3c13.d)=0 v(xcore.xr3c13.db)={vdd} v(xcore.xr3c14.d)={vdd} v(xcore.xr3c14.db)=0 v(xcore.xr3c15.d)=0 v(xcore.xr3c15.db)={vdd}
.ic v(xcore.xr4c0.d)={vdd} v(xcore.xr4c0.db)=0 v(xcore.xr4c1.d)=0 v(xcore.xr4c1.db)={vdd} v(xcore.xr4c2.d)={vdd} v(xcore.xr4c2.db)=0 v(xcore.xr4c3.d)=0 v(xcore.xr4c3.db)={vdd} v(xcore.xr4c4.d)={vdd} v(xcore.xr4c4.db)=0 v(xcore.xr4c5.d)=0 v(xcore.xr4c5.db)={vdd} v(xcore.xr4c6.d)={vdd} v(xcore.xr4c6.db)=0 v(xcore.xr4c7.d)=0 v(xcore.xr4c7.db)={vdd} v(xcore.xr4c8.d)={vdd} v(xcore.xr4c8.db)=0 v(xcore.xr4c9.d)=0 v(xcore.xr4c9.db)={vdd} v(xcore.xr4c10.d)={vdd} v(xcore.xr4c10.db)=0 v(xcore.xr4c11.d)=0 v(xcore.xr4c11.db)={vdd} v(xcore.xr4c12.d)={vdd} v(xcore.xr4c12.db)=0 v(xcore.xr4c13.d)=0 v(xcore.xr4c13.db)={vdd} v(xcore.xr4c14.d)={vdd} v(xcore.xr4c14.db)=0 v(xcore.xr4c15.d)=0 v(xcore.xr4c15.db)={vdd}
.ic v(xcore.xr5c0.d)={vdd} v(xcore.xr5c0.db)=0 v(xcore.xr5c1.d)=0 v(xcore.xr5c1.db)={vdd} v(xcore.xr5c2.d)={vdd} v(xcore.xr5c2.db)=0 v(xcore.xr5c3.d)=0 v(xcore.xr5c3.db)={vdd} v(xcore.xr5c4.d)={vdd} v(xcore.xr5c4.db)=0 v(xcore.xr5c5.d)=0 v(xcore.xr5c5.db)={vdd} v(xcore.xr5c6.d)={vdd} v(xcore.xr5c6.db)=0 v(xcore.xr5c7.d)=0 v(xcore.xr5c7.db)={vdd} v(xcore.xr5c8.d)={vdd} v(xcore.xr5c8.db)=0 v(xcore.xr5c9.d)=0 v(xcore.xr5c9.db)={vdd} v(xcore.xr5c10.d)={vdd} v(xcore.xr5c10.db)=0 v(xcore.xr5c11.d)=0 v(xcore.xr5c11.db)={vdd} v(xcore.xr5c12.d)={vdd} v(xcore.xr5c12.db)=0 v(xcore.xr5c13.d)=0 v(xcore.xr5c13.db)={vdd} v(xcore.xr5c14.d)={vdd} v(xcore.xr5c14.db)=0 v(xcore.xr5c15.d)=0 v(xcore.xr5c15.db)={vdd}
.ic v(xcore.xr6c0.d)={vdd} v(xcore.xr6c0.db)=0 v(xcore.xr6c1.d)=0 v(xcore.xr6c1.db)={vdd} v(xcore.xr6c2.d)={vdd} v(xcore.xr6c2.db)=0 v(xcore.xr6c3.d)=0 v(xcore.xr6c3.db)={vdd} v(xcore.xr6c4.d)={vdd} v(xcore.xr6c4.db)=0 v(xcore.xr6c5.d)=0 v(xcore.xr6c5.db)={vdd} v(xcore.xr6c6.d)={vdd} v(xcore.xr6c6.db)=0 v(xcore.xr6c7.d)=0 v(xcore.xr6c7.db)={vdd} v(xcore.xr6c8.d)={vdd} v(xcore.xr6c8.db)=0 v(xcore.xr6c9.d)=0 v(xcore.xr6c9.db)={vdd} v(xcore.xr6c10.d)={vdd} v(xcore.xr6c10.db)=0 v(xcore.xr6c11.d)=0 v(xcore.xr6c11.db)={vdd} v(xcore.xr6c12.d)={vdd} v(xcore.xr6c12.db)=0 v(xcore.xr6c13.d)=0 v(xcore.xr6c13.db)={vdd} v(xcore.xr6c14.d)={vdd} v(xcore.xr6c14.db)=0 v(xcore.xr6c15.d)=0 v(xcore.xr6c15.db)={vdd}
.ic v(xcore.xr7c0.d)={vdd} v(xcore.xr7c0.db)=0 v(xcore.xr7c1.d)=0 v(xcore.xr7c1.db)={vdd} v(xcore.xr7c2.d)={vdd} v(xcore.xr7c2.db)=0 v(xcore.xr7c3.d)=0 v(xcore.xr7c3.db)={vdd} v(xcore.xr7c4.d)={vdd} v(xcore.xr7c4.db)=0 v(xcore.xr7c5.d)=0 v(xcore.xr7c5.db)={vdd} v(xcore.xr7c6.d)={vdd} v(xcore.xr7c6.db)=0 v(xcore.xr7c7.d)=0 v(xcore.xr7c7.db)={vdd} v(xcore.xr7c8.d)={vdd} v(xcore.xr7c8.db)=0 v(xcore.xr7c9.d)=0 v(xcore.xr7c9.db)={vdd} v(xcore.xr7c10.d)={vdd} v(xcore.xr7c10.db)=0 v(xcore.xr7c11.d)=0 v(xcore.xr7c11.db)={vdd} v(xcore.xr7c12.d)={vdd} v(xcore.xr7c12.db)=0 v(xcore.xr7c13.d)=0 v(xcore.xr7c13.db)={vdd} v(xcore.xr7c14.d)={vdd} v(xcore.xr7c14.db)=0 v(xcore.xr7c15.d)=0 v(xcore.xr7c15.db)={vdd}
.ic v(xcore.xr8c0.d)={vdd} v(xcore.xr8c0.db)=0 v(xcore.xr8c1.d)=0 v(xcore.xr8c1.db)={vdd} v(xcore.xr8c2.d)={vdd} v(xcore.xr8c2.db)=0 v(xcore.xr8c3.d)=0 v(xcore.xr8c3.db)={vdd} v(xcore.xr8c4.d)={vdd} v(xcore.xr8c4.db)=0 v(xcore.xr8c5.d)=0 v(xcore.xr8c5.db)={vdd} v(xcore.xr8c6.d)={vdd} v(xcore.xr8c6.db)=0 v(xcore.xr8c7.d)=0 v(xcore.xr8c7.db)={vdd} v(xcore.xr8c8.d)={vdd} v(xcore.xr8c8.db)=0 v(xcore.xr8c9.d)=0 v(xcore.xr8c9.db)={vdd} v(xcore.xr8c10.d)={vdd} v(xcore.xr8c10.db)=0 v(xcore.xr8c11.d)=0 v(xcore.xr8c11.db)={vdd} v(xcore.xr8c12.d)={vdd} v(xcore.xr8c12.db)=0 v(xcore.xr8c13.d)=0 v(xcore.xr8c13.db)={vdd} v(xcore.xr8c14.d)={vdd} v(xcore.xr8c14.db)=0 v(xcore.xr8c15.d)=0 v(xcore.xr8c15.db)={vdd}
.ic v(xcore.xr9c0.d)={vdd} v(xcore.xr9c0.db)=0 v(xcore.xr9c1.d)=0 v(xcore.xr9c1.db)={vdd} v(xcore.xr9c2.d)={vdd} v(xcore.xr9c2.db)=0 v(xcore.xr9c3.d)=0 v(xcore.xr9c3.db)={vdd} v(xcore.xr9c4.d)={vdd} v(xcore.xr9c4.db)=0 v(xcore.xr9c5.d)=0 v(xcore.xr9c5.db)={vdd} v(xcore.xr9c6.d)={vdd} v(xcore.xr9c6.db)=0 v(xcore.xr9c7.d)=0 v(xcore.xr9c7.db)={vdd} v(xcore.xr9c8.d)={vdd} v(xcore.xr9c8.db)=0 v(xcore.xr9c9.d)=0 v(xcore.xr9c9.db)={vdd} v(xcore.xr9c10.d)={vdd} v(xcore.xr9c10.db)=0 v(xcore.xr9c11.d)=0 v(xcore.xr9c11.db)={vdd} v(xcore.xr9c12.d)={vdd} v(xcore.xr9c12.db)=0 v(xcore.xr9c13.d)=0 v(xcore.xr9c13.db)={vdd} v(xcore.xr9c14.d)={vdd} v(xcore.xr9c14.db)=0 v(xcore.xr9c15.d)=0 v(xcore.xr9c15.db)={vdd}
.ic v(xcore.xr10c0.d)={vdd} v(xcore.xr10c0.db)=0 v(xcore.xr10c1.d)=0 v(xcore.xr10c1.db)={vdd} v(xcore.xr10c2.d)={vdd} v(xcore.xr10c2.db)=0 v(xcore.xr10c3.d)=0 v(xcore.xr10c3.db)={vdd} v(xcore.xr10c4.d)={vdd} v(xcore.xr10c4.db)=0 v(xcore.xr10c5.d)=0 v(xcore.xr10c5.db)={vdd} v(xcore.xr10c6.d)={vdd} v(xcore.xr10c6.db)=0 v(xcore.xr10c7.d)=0 v(xcore.xr10c7.db)={vdd} v(xcore.xr10c8.d)={vdd} v(xcore.xr10c8.db)=0 v(xcore.xr10c9.d)=0 v(xcore.xr10c9.db)={vdd} v(xcore.xr10c10.d)={vdd} v(xcore.xr10c10.db)=0 v(xcore.xr10c11.d)=0 v(xcore.xr10c11.db)={vdd} v(xcore.xr10c12.d)={vdd} v(xcore.xr10c12.db)=0 v(xcore.xr10c13.d)=0 v(xcore.xr10c13.db)={vdd} v(xcore.xr10c14.d)={vdd} v(xcore.xr10c14.db)=0 v(xcore.xr10c15.d)=0 v(xcore.xr10c15.db)={vdd}
.ic v(xcore.xr11c0.d)={vdd} v(xcore.xr11c0.db)=0 v(xcore.xr11c1.d)=0 v(xcore.xr11c1.db)={vdd} v(xcore.xr11c2.d)={vdd} v(xcore.xr11c2.db)=0 v(xcore.xr11c3.d)=0 v(xcore.xr11c3.db)={vdd} v(xcore.xr11c4.d)={vdd} v(xcore.xr11c4.db)=0 v(xcore.xr11c5.d)=0 v(xcore.xr11c5.db)={vdd} v(xcore.xr11c6.d)={vdd} v(xcore.xr11c6.db)=0 v(xcore.xr11c7.d)=0 v(xcore.xr11c7.db)={vdd} v(xcore.xr11c8.d)={vdd} v(xcore.xr11c8.db)=0 v(xcore.xr11c9.d)=0 v(xcore.xr11c9.db)={vdd} v(xcore.xr11c10.d)={vdd} v(xcore.xr11c10.db)=0 v(xcore.xr11c11.d)=0 v(xcore.xr11c11.db)={vdd} v(xcore.xr11c12.d)={vdd} v(xcore.xr11c12.db)=0 v(xcore.xr11c13.d)=0 v(xcore.xr11c13.db)={vdd} v(xcore.xr11c14.d)={vdd} v(xcore.xr11c14.db)=0 v(xcore.xr11c15.d)=0 v(xcore.xr11c15.db)={vdd}
.ic v(xcore.xr12c0.d)={vdd} v(xcore.xr12c0.db)=0 v(xcore.xr12c1.d)=0 v(xcore.xr12c1.db)={vdd} v(xcore.xr12c2.d)={vdd} v(xcore.xr12c2.db)=0 v(xcore.xr12c3.d)=0 v(xcore.xr12c3.db)={vdd} v(xcore.xr12c4.d)={vdd} v(xcore.xr12c4.db)=0 v(xcore.xr12c5.d)=0 v(xcore.xr12c5.db)={vdd} v(xcore.xr12c6.d)={vdd} v(xcore.xr12c6.db)=0 v(xcore.xr12c7.d)=0 v(xcore.xr12c7.db)={vdd} v(xcore.xr12c8.d)={vdd} v(xcore.xr12c8.db)=0 v(xcore.xr12c9.d)=0 v(xcore.xr12c9.db)={vdd} v(xcore.xr12c10.d)={vdd} v(xcore.xr12c10.db)=0 v(xcore.xr12c11.d)=0 v(xcore.xr12c11.db)={vdd} v(xcore.xr12c12.d)={vdd} v(xcore.xr12c12.db)=0 v(xcore.xr12c13.d)=0 v(xcore.xr12c13.db)={vdd} v(xcore.xr12c14.d)={vdd} v(xcore.xr12c14.db)=0 v(xcore.xr12c15.d)=0 v(xcore.xr12c15.db)={vdd}
.ic v(xcore.xr13c0.d)={vdd} v(xcore.xr13c0.db)=0 v(xcore.xr13c1.d)=0 v(xcore.xr13c1.db)={vdd} v(xcore.xr13c2.d)={vdd} v(xcore.xr13c2.db)=0 v(xcore.xr13c3.d)=0 v(xcore.xr13c3.db)={vdd} v(xcore.xr13c4.d)={vdd} v(xcore.xr13c4.db)=0 v(xcore.xr13c5.d)=0 v(xcore.xr13c5.db)={vdd} v(xcore.xr13c6.d)={vdd} v(xcore.xr13c6.db)=0 v(xcore.xr13c7.d)=0 v(xcore.xr13c7.db)={vdd} v(xcore.xr13c8.d)={vdd} v(xcore.xr13c8.db)=0 v(xcore.xr13c9.d)=0 v(xcore.xr13c9.db)={vdd} v(xcore.xr13c10.d)={vdd} v(xcore.xr13c10.db)=0 v(xcore.xr13c11.d)=0 v(xcore.xr13c11.db)={vdd} v(xcore.xr13c12.d)={vdd} v(xcore.xr13c12.db)=0 v(xcore.xr13c13.d)=0 v(xcore.xr13c13.db)={vdd} v(xcore.xr13c14.d)={vdd} v(xcore.xr13c14.db)=0 v(xcore.xr13c15.d)=0 v(xcore.xr13c15.db)={vdd}
.ic v(xcore.xr14c0.d)={vdd} v(xcore.xr14c0.db)=0 v(xcore.xr14c1.d)=0 v(xcore.xr14c1.db)={vdd} v(xcore.xr14c2.d)={vdd} v(xcore.xr14c2.db)=0 v(xcore.xr14c3.d)=0 v(xcore.xr14c3.db)={vdd} v(xcore.xr14c4.d)={vdd} v(xcore.xr14c4.db)=0 v(xcore.xr14c5.d)=0 v(xcore.xr14c5.db)={vdd} v(xcore.xr14c6.d)={vdd} v(xcore.xr14c6.db)=0 v(xcore.xr14c7.d)=0 v(xcore.xr14c7.db)={vdd} v(xcore.xr14c8.d)={vdd} v(xcore.xr14c8.db)=0 v(xcore.xr14c9.d)=0 v(xcore.xr14c9.db)={vdd} v(xcore.xr14c10.d)={vdd} v(xcore.xr14c10.db)=0 v(xcore.xr14c11.d)=0 v(xcore.xr14c11.db)={vdd} v(xcore.xr14c12.d)={vdd} v(xcore.xr14c12.db)=0 v(xcore.xr14c13.d)=0 v(xcore.xr14c13.db)={vdd} v(xcore.xr14c14.d)={vdd} v(xcore.xr14c14.db)=0 v(xcore.xr14c15.d)=0 v(xcore.xr14c15.db)={vdd}
.ic v(xcore.xr15c0.d)=0 v(xcore.xr15c0.db)={vdd} v(xcore.xr15c1.d)={vdd} v(xcore.xr15c1.db)=0 v(xcore.xr15c2.d)=0 v(xcore.xr15c2.db)={vdd} v(xcore.xr15c3.d)={vdd} v(xcore.xr15c3.db)=0 v(xcore.xr15c4.d)=0 v(xcore.xr15c4.db)={vdd} v(xcore.xr15c5.d)={vdd} v(xcore.xr15c5.db)=0 v(xcore.xr15c6.d)=0 v(xcore.xr15c6.db)={vdd} v(xcore.xr15c7.d)={vdd} v(xcore.xr15c7.db)=0 v(xcore.xr15c8.d)=0 v(xcore.xr15c8.db)={vdd} v(xcore.xr15c9.d)={vdd} v(xcore.xr15c9.db)=0 v(xcore.xr15c10.d)=0 v(xcore.xr15c10.db)={vdd} v(xcore.xr15c11.d)={vdd} v(xcore.xr15c11.db)=0 v(xcore.xr15c12.d)=0 v(xcore.xr15c12.db)={vdd} v(xcore.xr15c13.d)={vdd} v(xcore.xr15c13.db)=0 v(xcore.xr15c14.d)=0 v(xcore.xr15c14.db)={vdd} v(xcore.xr15c15.d)={vdd} v(xcore.xr15c15.db)=0

.save v(vdd) v(wlb15) v(xcore.xr15c0.c1) v(xcore.xr15c1.c1) v(xcore.xr15c2.c1) v(xcore.xr15c3.c1) v(xcore.xr15c4.c1) v(xcore.xr15c5.c1) v(xcore.xr15c6.c1) v(xcore.xr15c7.c1) v(xcore.xr15c8.c1) v(xcore.xr15c9.c1) v(xcore.xr15c10.c1) v(xcore.xr15c11.c1) v(xcore.xr15c12.c1) v(xcore.xr15c13.c1) v(xcore.xr15c14.c1) v(xcore.xr15c15.c1) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15)

* --- read of row 15 ---------------------------------------------------------------------------
* Each column's differential is taken 0.4 ns after its C1 crosses VDD/2, signed by the data;
* dv_far_mv is the smallest of the sixteen and c1_delay_ps the slowest WLB15 to C1 delay.
.control
tran 5p 3.2n
let vhalf = v(vdd)[0] / 2
set vhalf = "$&vhalf"
meas tran t_wl when v(wlb15)=$vhalf fall=1
let dv_min = 10
let c1_max = 0
let c1_0 = v(xcore.xr15c0.c1)
let c1_1 = v(xcore.xr15c1.c1)
let c1_2 = v(xcore.xr15c2.c1)
let c1_3 = v(xcore.xr15c3.c1)
let c1_4 = v(xcore.xr15c4.c1)
let c1_5 = v(xcore.xr15c5.c1)
let c1_6 = v(xcore.xr15c6.c1)
let c1_7 = v(xcore.xr15c7.c1)
let c1_8 = v(xcore.xr15c8.c1)
let c1_9 = v(xcore.xr15c9.c1)
let c1_10 = v(xcore.xr15c10.c1)
let c1_11 = v(xcore.xr15c11.c1)
let c1_12 = v(xcore.xr15c12.c1)
let c1_13 = v(xcore.xr15c13.c1)
let c1_14 = v(xcore.xr15c14.c1)
let c1_15 = v(xcore.xr15c15.c1)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran t_c1 when c1_$c=$vhalf rise=1
  let t_sense = t_c1 + 0.4n
  set t_sense = "$&t_sense"
  meas tran v_bl find v(bl$c) at=$t_sense
  meas tran v_blb find v(blb$c) at=$t_sense
  let sign = 1 - 2 * ($c - 2 * floor($c / 2))
  let dv = (v_blb - v_bl) * sign
  if dv < dv_min
    let dv_min = dv
  end
  if t_c1 - t_wl > c1_max
    let c1_max = t_c1 - t_wl
  end
end
let dv_far_mv = dv_min * 1000
let c1_delay_ps = c1_max * 1e12
echo "dv_far_mv = $&dv_far_mv"
echo "c1_delay_ps = $&c1_delay_ps"
.endc
.end
