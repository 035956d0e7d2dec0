replica_loop: read loop of the replica bitline, far column
* ==============================================================================================
* replica_loop.sp  replica read loop, far column
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/macro_dut.spice
.include $ROOT/tests/cases/energy_stim.spice

* --- supplies ---------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvdd2 vdd2 0 {vdd2}

* --- record -----------------------------------------------------------------------------------
.save v(clk) v(vdd) v(xdut.rcs) v(xdut.xcore.rcsup) v(xdut.xcore.csup15) v(xdut.cs15) v(xdut.wlen) v(xdut.rwlb) v(xdut.rbl) v(xdut.xtim.trip) v(xdut.sae) v(xdut.preb)
+ v(xdut.wlb15) v(xdut.xcore.xr15c15_c1) v(xdut.xcore.xr15c0_c1)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl15) v(xdut.blb15) v(xdut.vddp) v(q15) v(xdut.enb)
+ v(xdut.xdec.x15) v(xdut.rwlb) v(xdut.xcore.xr15c0_c1) v(xdut.wlb0) v(xdut.xtim.rdt)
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
meas tran c1_up      when v(xdut.xcore.xr15c15_c1)=0.5 rise=1 td=$&t_read
meas tran c1_down    when v(xdut.xcore.xr15c15_c1)=0.5 fall=1 td=$&t_read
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
wrdata loop.txt v(clk) v(xdut.rcs) v(xdut.xcore.rcsup) v(xdut.xcore.csup15) v(xdut.cs15) v(xdut.wlen) v(xdut.enb) v(xdut.xdec.x15) v(xdut.wlb15) v(xdut.xcore.xr15c15_c1) v(xdut.rwlb) v(xdut.rbl) v(xdut.xtim.rdt) v(xdut.tripb) v(xdut.xtim.trip) v(xdut.sae) v(xdut.bl15) v(xdut.blb15) v(xdut.preb) v(q15)
.endc
.end
