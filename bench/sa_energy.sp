sa_energy: energy per read of one sense amplifier and Q latch, and SAE to Q
* ==============================================================================================
* sa_energy.sp  sense-amplifier energy per read and SAE to Q
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param split_energy = 0.2
.param split_timing = 0.12
.param q_wire = 10f

* --- supplies ---------------------------------------------------------------------------------
* The sense latch (VDDP) and the Q latch (VDD) have their own sources; the bench's drivers and
* Q's load gate run from vdrv, so that only the amplifier's own energy is counted on the first two.
vvddp  vddp  0  {vdd}
vvdd   vdd   0  {vdd}
vdrv   vdrv  0  {vdd}
vvss   vss   0  0

* --- sense amplifier and its load -------------------------------------------------------------
* Q's wire to the macro's edge is q_wire. The energy row sets it to zero, to match the macro's
* energy bench, which loads Q with the kit gate alone.
xsa  bl blb saei pda q vddp vdd vss  rbs_sa
xld  q vss vss vdrv vdrv qload  sky130_fd_sc_hd__inv_1
cwq  q  vss  {q_wire}

* --- bitlines ---------------------------------------------------------------------------------
* Each line is about 24 fF (sixteen cells and the column's wire), precharged to VDDP through
* 5 kohm. One source steps down by the split while the word line would be open and returns
* with the precharge at SAE's fall. Cycles of 10 ns: 0 reads a 0 (settles the state), 1 and 2
* read 1 and 0 at split_energy, 3 and 4 read 1 and 0 at split_timing.
vbl    src_bl   0  PWL(0 {vdd}
+                      1n {vdd}   1.6n {vdd-split_energy}   5n {vdd-split_energy}   5.1n {vdd}
+                     21n {vdd}  21.6n {vdd-split_energy}  25n {vdd-split_energy}  25.1n {vdd}
+                     41n {vdd}  41.6n {vdd-split_timing}  45n {vdd-split_timing}  45.1n {vdd})
vblb   src_blb  0  PWL(0 {vdd}
+                     11n {vdd}  11.6n {vdd-split_energy}  15n {vdd-split_energy}  15.1n {vdd}
+                     31n {vdd}  31.6n {vdd-split_timing}  35n {vdd-split_timing}  35.1n {vdd})
rbl    src_bl   bl   5k
rblb   src_blb  blb  5k
cbl    bl   vss  24f
cblb   blb  vss  24f

* --- sense enable -----------------------------------------------------------------------------
* SAE from a kit inverter of about the timer's drive; 90 fF stands for the other fifteen
* amplifiers (about 5.8 fF each) and the SAE line. SAE rises at about 2 ns and falls at 5 ns in
* every cycle.
vsae   src_sae  0  PULSE(0 {vdd} 1.9n 50p 50p 3n 10n)
xbsae  src_sae vss vss vdrv vdrv saen  sky130_fd_sc_hd__inv_2
xisae  saen vss vss vdrv vdrv sae  sky130_fd_sc_hd__inv_8
csae   sae  vss  90f
vsaei  sae  saei  0

* --- power-down (inactive) --------------------------------------------------------------------
vpda   pda  0  0

.ic v(q)=0
.save v(q) v(sae) v(bl) v(blb) i(vvddp) i(vvdd) i(vbl) i(vblb) i(vsaei)

* --- measures ---------------------------------------------------------------------------------
* Energies are per read over whole cycles (1 reads a 1, 2 a 0), in fJ; sa16_energy_pj is sixteen
* amplifiers at the mean of the two. e_bitline_fj is the charge that the amplifier takes from
* the bitlines, which the precharge returns; it belongs to the precharge's share. sae_load_ff is
* the charge that SAE's rise draws into one amplifier over VDD, for the timer's share. SAE to Q
* is from SAE at 50 % to Q at 50 % in cycles 3 and 4.
.control
tran 2p 50n
let level = @vvdd[dc]
set supply = $&level
let level = @vvdd[dc] / 2
set half = $&level

meas tran qddp_one integ i(vvddp) from=10n to=20n
meas tran qddp_zero integ i(vvddp) from=20n to=30n
meas tran qdd_one integ i(vvdd) from=10n to=20n
meas tran qdd_zero integ i(vvdd) from=20n to=30n
meas tran t_rise trig v(sae) val=$half rise=1 td=30n targ v(q) val=$half rise=1 td=30n
meas tran t_fall trig v(sae) val=$half rise=1 td=40n targ v(q) val=$half fall=1 td=40n
meas tran qbl integ i(vbl) from=10n to=30n
meas tran qblb integ i(vblb) from=10n to=30n
meas tran qsae integ i(vsaei) from=11n to=14n
meas tran q_one_end find v(q) at=19n
meas tran q_zero_end find v(q) at=29n

let e_vddp_one  = -1e15 * $supply * qddp_one
let e_vddp_zero = -1e15 * $supply * qddp_zero
let e_vdd_one   = -1e15 * $supply * qdd_one
let e_vdd_zero  = -1e15 * $supply * qdd_zero
let e_vddp = (e_vddp_one + e_vddp_zero) / 2
let e_vdd  = (e_vdd_one + e_vdd_zero) / 2
let e_bitline = -1e15 * $supply * (qbl + qblb) / 2
let sae_load = 1e15 * qsae / $supply
let sa16 = 16 * (e_vddp + e_vdd) / 1000
let rise_ns = 1e9 * t_rise
let fall_ns = 1e9 * t_fall
let worst_ns = rise_ns
if fall_ns > rise_ns
  let worst_ns = fall_ns
end

* a read that leaves Q at the wrong level voids the energy figures
if (q_one_end lt $half) or (q_zero_end gt $half)
  echo "sa_energy: Q did not follow the reads of cycles 1 and 2, no figures"
else
  echo "e_vddp_one_fj = $&e_vddp_one"
  echo "e_vddp_zero_fj = $&e_vddp_zero"
  echo "e_vdd_one_fj = $&e_vdd_one"
  echo "e_vdd_zero_fj = $&e_vdd_zero"
  echo "e_vddp_fj = $&e_vddp"
  echo "e_vdd_fj = $&e_vdd"
  echo "e_bitline_fj = $&e_bitline"
  echo "sae_load_ff = $&sae_load"
  echo "sa16_energy_pj = $&sa16"
  echo "sae_to_q_rise_ns = $&rise_ns"
  echo "sae_to_q_fall_ns = $&fall_ns"
  echo "sae_to_q_ns = $&worst_ns"
end
.endc
.end
