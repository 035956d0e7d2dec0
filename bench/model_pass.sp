model_pass: time constant of the sense amplifier's pass devices into its latch nodes
* ==============================================================================================
* model_pass.sp  pass device into the latch node
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --- supplies ---------------------------------------------------------------------------------
vvdd   vdd   0  {vdd}
vvss   vss   0  0

* --- sense amplifier, SAE and PDA low ---------------------------------------------------------
xsa    bl blb sae pda q vdd vdd vss  rbs_sa
xld    q vss vss vdd vdd qload  sky130_fd_sc_hd__inv_1
vsrc_lo  src_lo  0  0
xbsae  src_lo vss vss vdd vdd sae  sky130_fd_sc_hd__buf_2
xbpda  src_lo vss vss vdd vdd pda  sky130_fd_sc_hd__buf_2

* --- bitlines ---------------------------------------------------------------------------------
* BL steps 100 mV down in 10 ps, a line far stiffer than SN, so SN's response is the pass
* device's own time constant
vbl    bl   0  PWL(0 {vdd} 0.2n {vdd} 0.21n {vdd - 0.1})
vblb   blb  0  {vdd}

.save v(bl) v(xsa.sn) v(xsa.snb)
.tran 1p 1.2n

* --- figure -----------------------------------------------------------------------------------
* 1 - 1/e of the step, from the step's midpoint
.control
run
let target = @vvdd[dc] - 0.1 * (1 - exp(-1))
meas tran t_63 when v(xsa.sn)=$&target fall=1
let tau_pass_ps = (t_63 - 0.205e-9) * 1e12
echo "tau_pass_ps = $&tau_pass_ps"
.endc
.end
