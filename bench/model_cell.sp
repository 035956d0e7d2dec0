model_cell: rbs_cell read current over bitline and C1 levels, and hold leakage
* ==============================================================================================
* model_cell.sp  cell currents for the bitline model
* ==============================================================================================
vvdd2  vdd2  0  {vdd2}
vvss   vss   0  0
vcs    cs    0  {vdd}
vcsup  csup  0  {vdd2}

* --- selected cell, word line open, 0 on the BL side ------------------------------------------
* C1 is forced over the rising edge's levels; the cell's own P3 and N5 only fight the source.
vwlb   wlb   0  0
vbl    bl    0  {vdd}
vblb   blb   0  {vdd}
xsel   bl blb wlb cs csup vdd2 vss  rbs_cell
vc1    xsel.c1  0  {vdd}
.nodeset v(xsel.d)=0 v(xsel.db)={vdd2}

* --- unselected cell, word line shut, opposite data -------------------------------------------
vwlbu  wlbu  0  {vdd}
vblu   blu   0  {vdd}
vblbu  blbu  0  {vdd}
xuns   blu blbu wlbu cs csup vdd2 vss  rbs_cell
.nodeset v(xuns.d)={vdd2} v(xuns.db)=0

.control
set wr_singlescale
op
let leak_bl = i(vblu)
let leak_blb = -i(vblbu)
let state_ok = (v(xsel.db) - v(xsel.d) gt 0.5) and (v(xuns.d) - v(xuns.db) gt 0.5)
echo "unselected_leak_bl_a = $&leak_bl"
echo "unselected_leak_blb_a = $&leak_blb"
echo "cells_hold_state = $&state_ok"

* read current from BL and BLB against V_BL, one sweep for each C1 level (fraction of VDD)
let vdd_level = @vcs[dc]
set vdd_level = $&vdd_level
foreach frac 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  let level = $frac * $vdd_level
  alter vc1 dc = $&level
  dc vbl 0 $vdd_level 0.02
  let i_read = -i(vbl)
  let i_blb = -i(vblb)
  wrdata cell_c1_{$frac}.txt i_read i_blb
end
.endc
.end
