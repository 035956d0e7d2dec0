replica_loop: read loop of the replica bitline on the schematic core
* ==============================================================================================
* replica_loop.sp  replica read loop, far column, schematic core
* ==============================================================================================
* Run with --schematic: the probes use the schematic core's instance names.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/macro_dut.spice
.include $ROOT/tests/cases/energy_stim.spice

* --- supplies ---------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvdd2 vdd2 0 {vdd2}

* --- array wiring -----------------------------------------------------------------------------
* The schematic core has no wiring: each line gets its extracted capacitance from the drawn core
* of the 16 real columns (bitlines 12 fF, word lines 24 fF, CS 31 fF), and RBL a bitline's.
cwbl0 xdut.bl0 0 12f
cwblb0 xdut.blb0 0 12f
cwcs0 xdut.cs0 0 31f
cwbl1 xdut.bl1 0 12f
cwblb1 xdut.blb1 0 12f
cwcs1 xdut.cs1 0 31f
cwbl2 xdut.bl2 0 12f
cwblb2 xdut.blb2 0 12f
cwcs2 xdut.cs2 0 31f
cwbl3 xdut.bl3 0 12f
cwblb3 xdut.blb3 0 12f
cwcs3 xdut.cs3 0 31f
cwbl4 xdut.bl4 0 12f
cwblb4 xdut.blb4 0 12f
cwcs4 xdut.cs4 0 31f
cwbl5 xdut.bl5 0 12f
cwblb5 xdut.blb5 0 12f
cwcs5 xdut.cs5 0 31f
cwbl6 xdut.bl6 0 12f
cwblb6 xdut.blb6 0 12f
cwcs6 xdut.cs6 0 31f
cwbl7 xdut.bl7 0 12f
cwblb7 xdut.blb7 0 12f
cwcs7 xdut.cs7 0 31f
cwbl8 xdut.bl8 0 12f
cwblb8 xdut.blb8 0 12f
cwcs8 xdut.cs8 0 31f
cwbl9 xdut.bl9 0 12f
cwblb9 xdut.blb9 0 12f
cwcs9 xdut.cs9 0 31f
cwbl10 xdut.bl10 0 12f
cwblb10 xdut.blb10 0 12f
cwcs10 xdut.cs10 0 31f
cwbl11 xdut.bl11 0 12f
cwblb11 xdut.blb11 0 12f
cwcs11 xdut.cs11 0 31f
cwbl12 xdut.bl12 0 12f
cwblb12 xdut.blb12 0 12f
cwcs12 xdut.cs12 0 31f
cwbl13 xdut.bl13 0 12f
cwblb13 xdut.blb13 0 12f
cwcs13 xdut.cs13 0 31f
cwbl14 xdut.bl14 0 12f
cwblb14 xdut.blb14 0 12f
cwcs14 xdut.cs14 0 31f
cwbl15 xdut.bl15 0 12f
cwblb15 xdut.blb15 0 12f
cwcs15 xdut.cs15 0 31f
cwwl0 xdut.wlb0 0 24f
cwwl1 xdut.wlb1 0 24f
cwwl2 xdut.wlb2 0 24f
cwwl3 xdut.wlb3 0 24f
cwwl4 xdut.wlb4 0 24f
cwwl5 xdut.wlb5 0 24f
cwwl6 xdut.wlb6 0 24f
cwwl7 xdut.wlb7 0 24f
cwwl8 xdut.wlb8 0 24f
cwwl9 xdut.wlb9 0 24f
cwwl10 xdut.wlb10 0 24f
cwwl11 xdut.wlb11 0 24f
cwwl12 xdut.wlb12 0 24f
cwwl13 xdut.wlb13 0 24f
cwwl14 xdut.wlb14 0 24f
cwwl15 xdut.wlb15 0 24f
cwrbl xdut.rbl 0 12f
cwrcs xdut.rcs 0 31f
cwrwl xdut.rwlb 0 6f

* --- record -----------------------------------------------------------------------------------
.save v(clk) v(vdd) v(xdut.wlen) v(xdut.rwlb) v(xdut.rbl) v(xdut.xtim.trip) v(xdut.sae) v(xdut.preb)
+ v(xdut.wlb15) v(xdut.xcore.xr15c15.c1) v(xdut.xcore.xr15c0.c1) v(xdut.xcore.xrr0.c1)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl15) v(xdut.blb15) v(xdut.vddp) v(q15) v(xdut.xdec.enb)
+ v(xdut.xdec.x15) v(xdut.rwlb) v(xdut.xcore.xr15c0.c1) v(xdut.wlb0) v(xdut.xtim.rdt)
+ v(xdut.tripb)
.tran 0.1n 66n

* --- figures ----------------------------------------------------------------------------------
.control
run
* the read of row 15 taken at 60 ns
let t_read = 59.9e-9
let half = vecmax(v(vdd)) / 2
meas tran wlen_up    when v(xdut.wlen)=$&half rise=1 td=$&t_read
meas tran wlen_down  when v(xdut.wlen)=$&half fall=1 td=$&t_read
meas tran c1_up      when v(xdut.xcore.xr15c15.c1)=0.5 rise=1 td=$&t_read
meas tran c1_down    when v(xdut.xcore.xr15c15.c1)=0.5 fall=1 td=$&t_read
meas tran sae_up     when v(xdut.sae)=$&half rise=1 td=$&t_read
meas tran trip_up    when v(xdut.xtim.rdt)=$&half rise=1 td=$&t_read
meas tran clk_up     when v(clk)=$&half rise=1 td=$&t_read
meas tran bl_at_sae  find v(xdut.bl15) at=$&sae_up
meas tran blb_at_sae find v(xdut.blb15) at=$&sae_up
meas tran bl0_at_sae  find v(xdut.bl0) at=$&sae_up
meas tran blb0_at_sae find v(xdut.blb0) at=$&sae_up
meas tran vddp_read  find v(xdut.vddp) at=$&t_read
let t_end = t_read + 5n
meas tran bl15_min   min v(xdut.bl15)  from=$&t_read to=$&t_end
meas tran blb15_min  min v(xdut.blb15) from=$&t_read to=$&t_end
meas tran bl0_min    min v(xdut.bl0)   from=$&t_read to=$&t_end
meas tran blb0_min   min v(xdut.blb0)  from=$&t_read to=$&t_end
meas tran rbl_min    min v(xdut.rbl)   from=$&t_read to=$&t_end
let wlen_width_ns = (wlen_down - wlen_up) * 1e9
let far_c1_high_ns = (c1_down - c1_up) * 1e9
let trip_after_wlen_ns = (trip_up - wlen_up) * 1e9
let sae_after_clk_ns = (sae_up - clk_up) * 1e9
let dv_sae_far_mv = abs(bl_at_sae - blb_at_sae) * 1000
let dv_sae_near_mv = abs(bl0_at_sae - blb0_at_sae) * 1000
let bl_swing_max_v = vddp_read - bl15_min
if vddp_read - blb15_min > bl_swing_max_v
  let bl_swing_max_v = vddp_read - blb15_min
end
if vddp_read - bl0_min > bl_swing_max_v
  let bl_swing_max_v = vddp_read - bl0_min
end
if vddp_read - blb0_min > bl_swing_max_v
  let bl_swing_max_v = vddp_read - blb0_min
end
let rbl_swing_v = vddp_read - rbl_min
echo "wlen_width_ns = $&wlen_width_ns"
echo "far_c1_high_ns = $&far_c1_high_ns"
echo "trip_after_wlen_ns = $&trip_after_wlen_ns"
echo "sae_after_clk_ns = $&sae_after_clk_ns"
echo "dv_sae_far_mv = $&dv_sae_far_mv"
echo "dv_sae_near_mv = $&dv_sae_near_mv"
echo "bl_swing_max_v = $&bl_swing_max_v"
echo "rbl_swing_v = $&rbl_swing_v"
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(xdut.wlen) v(xdut.xdec.enb) v(xdut.xdec.x15) v(xdut.wlb15) v(xdut.xcore.xr15c15.c1) v(xdut.rwlb) v(xdut.xcore.xrr0.c1) v(xdut.rbl) v(xdut.xtim.rdt) v(xdut.tripb) v(xdut.xtim.trip) v(xdut.sae) v(xdut.bl15) v(xdut.blb15) v(xdut.preb) v(q15)
.endc
.end
