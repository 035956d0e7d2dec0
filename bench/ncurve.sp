ncurve: rbs_cell N-curves (Grossar), boosted and unboosted read
* ==============================================================================================
* ncurve.sp  bit-cell N-curves, boosted and unboosted
* ==============================================================================================

* --- bias -------------------------------------------------------------------------------------
* word line on (WLB = 0, so C1 = CS = VDD), bitlines clamped at VDD
VREF  vref 0 {vdd}
VCS   cs   0 {vdd}
VWL   wlb  0 0
VBL   bl   0 {vdd}
VBLB  blb  0 {vdd}
VW2   vw2  0 {vdd2}
VSUPA supa 0 {vdd2}
VSUPB supb 0 {vdd2}

* --- cells ------------------------------------------------------------------------------------
* Two instances with their own mismatch: xa has node D swept and xb node DB, so each run sees
* both halves of the cell.
VNA   xa.d  0 0
VNB   xb.db 0 0
xa bl blb wlb cs supa vw2 0 rbs_cell
xb bl blb wlb cs supb vw2 0 rbs_cell

* --- sweeps -----------------------------------------------------------------------------------
* the node holding 0 from 0 V past the cell supply, CSUP at VDD2 (boost) and then at VDD (plain);
* the current the sweep source injects is the N-curve
.control
set wr_singlescale
op
let v_plain = v(vref)
let v_boost = v(vw2)
let v_stop = v_boost + 0.1
set vstop = $&v_stop
set vplain = $&v_plain
set vboost = $&v_boost
dc VNA 0 $vstop 0.002
let iin = -i(VNA)
wrdata nc_a_boost.txt iin
dc VNB 0 $vstop 0.002
let iin = -i(VNB)
wrdata nc_b_boost.txt iin
alter VSUPA dc = $vplain
alter VSUPB dc = $vplain
dc VNA 0 $vstop 0.002
let iin = -i(VNA)
wrdata nc_a_plain.txt iin
dc VNB 0 $vstop 0.002
let iin = -i(VNB)
wrdata nc_b_plain.txt iin
echo "cell_supply_boost_v = $vboost"
echo "cell_supply_plain_v = $vplain"
.endc
.end
