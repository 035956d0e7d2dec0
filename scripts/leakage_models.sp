leakage_models: rbs_cell hold current, one cell, row shut, bitlines and CS at VDD
* ==============================================================================================
* leakage_models.sp  rbs_cell hold leakage on one model set
* ==============================================================================================
* The latch is set by .ic and the currents are taken from a transient, as an operating point
* alone can leave the latch at its metastable point.

* --- supplies and pins ------------------------------------------------------------------------
vcsup csup 0 {vdd}
vcs   cs   0 {vdd}
vwlb  wlb  0 {vdd}
vbl   bl   0 {vdd}
vblb  blb  0 {vdd}
vwell well 0 {vdd2}

* --- cell -------------------------------------------------------------------------------------
xcell bl blb wlb cs csup well 0 rbs_cell
.ic v(xcell.d)={vdd} v(xcell.db)=0 v(xcell.c1)=0

.tran 1n 400n
.control
run
meas tran i_early avg i(vcsup) from=40n to=80n
meas tran i_late avg i(vcsup) from=360n to=400n
meas tran i_well avg i(vwell) from=360n to=400n
meas tran i_cs avg i(vcs) from=360n to=400n
meas tran i_bl avg i(vbl) from=360n to=400n
meas tran i_blb avg i(vblb) from=360n to=400n
meas tran v_d avg v(xcell.d) from=360n to=400n
meas tran v_db avg v(xcell.db) from=360n to=400n
let cell_hold_na = -i_late * 1e9
let cell_hold_change_pct = abs(i_late - i_early) / abs(i_late) * 100
let well_na = -i_well * 1e9
let cs_na = -i_cs * 1e9
let bitlines_na = -(i_bl + i_blb) * 1e9
let data_v = v_d - v_db
echo "cell_hold_na = $&cell_hold_na"
echo "cell_hold_change_pct = $&cell_hold_change_pct"
echo "well_na = $&well_na"
echo "cs_na = $&cs_na"
echo "bitlines_na = $&bitlines_na"
echo "data_v = $&data_v"
.endc
.end
