sa_offset: sense-amplifier input offset of one mismatch sample, by bisection
* ==============================================================================================
* sa_offset.sp  sense-amplifier offset by bisection
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --- supplies ---------------------------------------------------------------------------------
vvdd   vdd   0  {vdd}
vvdd2  vdd2  0  {vdd2}
vvss   vss   0  0

* --- sense amplifier and its load -------------------------------------------------------------
* VDDP is the switch's output in the macro; here it is VDD
xsa  bl blb sae pda q vdd vdd vss  rbs_sa
xld  q vss vss vdd vdd qload  sky130_fd_sc_hd__inv_1

* --- bitlines ---------------------------------------------------------------------------------
* Both lines sit 60 mV below VDDP, the middle of the smallest split at SAE. The 100 kohm source
* impedance sets the level at the operating point and leaves the line floating through the
* decision, as it is in the macro once the word line has shut, so kickback stays on the line.
vbl    src_bl   0  {vdd - 0.06}
vblb   src_blb  0  {vdd - 0.06}
rbl    src_bl   bl   100k
rblb   src_blb  blb  100k

* column slice: 16 cells with their rows shut, CS idle high, and the column's wire
xc0   bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc1   bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc2   bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc3   bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc4   bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc5   bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc6   bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc7   bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc8   bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc9   bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc10  bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc11  bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc12  bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc13  bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc14  bl blb vdd vdd vdd vdd2 vss  rbs_cell
xc15  bl blb vdd vdd vdd vdd2 vss  rbs_cell
cwbl   bl   vss  9.6f
cwblb  blb  vss  9.6f

* alternate data, so that the cells' leakage loads both lines alike
.ic v(xc0.d)={vdd}  v(xc0.db)=0     v(xc1.d)=0      v(xc1.db)={vdd}
.ic v(xc2.d)={vdd}  v(xc2.db)=0     v(xc3.d)=0      v(xc3.db)={vdd}
.ic v(xc4.d)={vdd}  v(xc4.db)=0     v(xc5.d)=0      v(xc5.db)={vdd}
.ic v(xc6.d)={vdd}  v(xc6.db)=0     v(xc7.d)=0      v(xc7.db)={vdd}
.ic v(xc8.d)={vdd}  v(xc8.db)=0     v(xc9.d)=0      v(xc9.db)={vdd}
.ic v(xc10.d)={vdd} v(xc10.db)=0    v(xc11.d)=0     v(xc11.db)={vdd}
.ic v(xc12.d)={vdd} v(xc12.db)=0    v(xc13.d)=0     v(xc13.db)={vdd}
.ic v(xc14.d)={vdd} v(xc14.db)=0    v(xc15.d)=0     v(xc15.db)={vdd}
.ic v(q)=0

* --- sense enable -----------------------------------------------------------------------------
* an SAE inverter of 8.0/4.0 (rbs_timer's own is 5/2.5) behind a kit buffer; 70 fF stands for
* the other fifteen sense amplifiers and the SAE wire
vsae   src_sae  0  PWL(0 {vdd} 0.3n {vdd} 0.4n 0)
rsae   src_sae  drv_sae  100
xbsae  drv_sae vss vss vdd vdd saen  sky130_fd_sc_hd__buf_2
xpsa   sae saen vdd vdd  sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsa   sae saen vss vss  sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
csae   sae  vss  70f

* --- power-down (inactive) --------------------------------------------------------------------
vpda   src_pda  0  0
rpda   src_pda  drv_pda  100
xbpda  drv_pda vss vss vdd vdd pda  sky130_fd_sc_hd__buf_2

.save v(q) v(sae) v(bl) v(blb) v(xsa.sn) v(xsa.snb)

* --- bisection --------------------------------------------------------------------------------
* One transient a trial: Q at the end of the run, 2.6 ns after SAE (about the time from SAE to
* the close of an access at ss_cold), is the decision. Both ends of the range must decide apart
* before the ten halvings start (0.2 mV resolution); else no figure is printed. Each trial also
* takes SN - SNB as SAE crosses 50 %, the split on the latch's own nodes as it starts to
* regenerate, so the offset is printed on the bitlines and on the latch nodes. A read hands the
* latch the second kind of split, which the mismatch bench measures.
.control
let level = @vbl[dc]
set vcm = $&level
let level = @vvdd[dc] / 2
set half = $&level
set lo = -0.1024
set hi = 0.1024

alter vbl  dc = $vcm + $lo / 2
alter vblb dc = $vcm - $lo / 2
tran 5p 3n
let qend = v(q)[length(v(q)) - 1]
set q_lo = $&qend
meas tran t_sae when v(sae)=$half rise=1
meas tran sn_sae find v(xsa.sn) at=$&t_sae
meas tran snb_sae find v(xsa.snb) at=$&t_sae
let latch = sn_sae - snb_sae
set latch_lo = $&latch

alter vbl  dc = $vcm + $hi / 2
alter vblb dc = $vcm - $hi / 2
tran 5p 3n
let qend = v(q)[length(v(q)) - 1]
set q_hi = $&qend
meas tran t_sae when v(sae)=$half rise=1
meas tran sn_sae find v(xsa.sn) at=$&t_sae
meas tran snb_sae find v(xsa.snb) at=$&t_sae
let latch = sn_sae - snb_sae
set latch_hi = $&latch

echo "q at -102.4 mV: $q_lo V, at +102.4 mV: $q_hi V"
let apart = ($q_lo lt $half) and ($q_hi gt $half)
if apart
  set step = 0
  while $step < 10
    let level = ($lo + $hi) / 2
    set mid = $&level
    alter vbl  dc = $vcm + $mid / 2
    alter vblb dc = $vcm - $mid / 2
    tran 5p 3n
    let qend = v(q)[length(v(q)) - 1]
    meas tran t_sae when v(sae)=$half rise=1
    meas tran sn_sae find v(xsa.sn) at=$&t_sae
    meas tran snb_sae find v(xsa.snb) at=$&t_sae
    let latch = sn_sae - snb_sae
    echo "trial $mid V: q $&qend V, latch split $&latch V"
    if qend > $half
      set hi = $mid
      set latch_hi = $&latch
    else
      set lo = $mid
      set latch_lo = $&latch
    end
    let next = $step + 1
    set step = $&next
  end
  let offset = 1000 * ($lo + $hi) / 2
  echo "offset_mv = $&offset"
  let offset = 1000 * ($latch_lo + $latch_hi) / 2
  echo "offset_latch_mv = $&offset"
else
  echo "sa_offset: the ends of the range do not decide apart, no offset"
end
.endc
.end
