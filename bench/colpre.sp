colpre: precharge restore of written bitlines and its energy, read, write, read
* ==============================================================================================
* colpre.sp  bitline restore after a write and precharge energy
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --- supplies ---------------------------------------------------------------------------------
* precharge on its own rail vpre; timer, write drivers and sense amplifiers on vddp
vvpre  vpre  0 {vdd}
vvddp  vddp  0 {vdd}
vvdd   vdd   0 {vdd}
vvdd2  vdd2  0 {vdd2}
vvdrv  vdrv  0 {vdd}
vvss   vss   0 0

* --- pins through kit buffers -----------------------------------------------------------------
* read at 2 ns, write of 0 into every column at 12 ns, read at 22 ns; 10 ns clock, 50 % duty
vclk aclk 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0
+ 22n 0 22.05n {vdd} 27n {vdd} 27.05n 0)
vrd  ard  0 pwl(0 {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd})
vwr  awr  0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
xbclk aclk vss vss vdrv vdrv clk sky130_fd_sc_hd__buf_4
xbrd  ard  vss vss vdrv vdrv rd  sky130_fd_sc_hd__buf_1
xbwr  awr  vss vss vdrv vdrv wr  sky130_fd_sc_hd__buf_1

* --- timer; row 0's word line follows WLEN through a kit inverter on VDD -----------------------
xtim clk rd wr vddp vddp act boost preb pre csen wden wlen sae tripb rdc vddp vss rbs_timer
ccsen csen 0 40f
cpre  pre  0 5f
cwlen wlen 0 20f
xwl0  wlen vss vss vdd vdd wlb0 sky130_fd_sc_hd__inv_4

* --- boost: GLO and GHI follow BOOST through kit inverters ------------------------------------
xglb  boost vss vss vdd vdd gloi sky130_fd_sc_hd__inv_1
xglo  gloi vss vss vdd2 vdd2 glo sky130_fd_sc_hd__inv_4
xghi  glo  vss vss vdd2 vdd2 ghi sky130_fd_sc_hd__inv_4

* --- drawn core -------------------------------------------------------------------------------
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wlb0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp vddp
+ vddp vdd vddp glo ghi vdd vdd2 vss rbs_core

* --- column periphery: every bit written 0, unmasked ------------------------------------------
xpre0  bl0 blb0 preb vpre rbs_colpre
xwd0   vss vddp wden bl0 blb0 vddp vss rbs_wdrv
xsa0   bl0 blb0 sae vss q0 vddp vdd vss rbs_sa
xpre1  bl1 blb1 preb vpre rbs_colpre
xwd1   vss vddp wden bl1 blb1 vddp vss rbs_wdrv
xsa1   bl1 blb1 sae vss q1 vddp vdd vss rbs_sa
xpre2  bl2 blb2 preb vpre rbs_colpre
xwd2   vss vddp wden bl2 blb2 vddp vss rbs_wdrv
xsa2   bl2 blb2 sae vss q2 vddp vdd vss rbs_sa
xpre3  bl3 blb3 preb vpre rbs_colpre
xwd3   vss vddp wden bl3 blb3 vddp vss rbs_wdrv
xsa3   bl3 blb3 sae vss q3 vddp vdd vss rbs_sa
xpre4  bl4 blb4 preb vpre rbs_colpre
xwd4   vss vddp wden bl4 blb4 vddp vss rbs_wdrv
xsa4   bl4 blb4 sae vss q4 vddp vdd vss rbs_sa
xpre5  bl5 blb5 preb vpre rbs_colpre
xwd5   vss vddp wden bl5 blb5 vddp vss rbs_wdrv
xsa5   bl5 blb5 sae vss q5 vddp vdd vss rbs_sa
xpre6  bl6 blb6 preb vpre rbs_colpre
xwd6   vss vddp wden bl6 blb6 vddp vss rbs_wdrv
xsa6   bl6 blb6 sae vss q6 vddp vdd vss rbs_sa
xpre7  bl7 blb7 preb vpre rbs_colpre
xwd7   vss vddp wden bl7 blb7 vddp vss rbs_wdrv
xsa7   bl7 blb7 sae vss q7 vddp vdd vss rbs_sa
xpre8  bl8 blb8 preb vpre rbs_colpre
xwd8   vss vddp wden bl8 blb8 vddp vss rbs_wdrv
xsa8   bl8 blb8 sae vss q8 vddp vdd vss rbs_sa
xpre9  bl9 blb9 preb vpre rbs_colpre
xwd9   vss vddp wden bl9 blb9 vddp vss rbs_wdrv
xsa9   bl9 blb9 sae vss q9 vddp vdd vss rbs_sa
xpre10 bl10 blb10 preb vpre rbs_colpre
xwd10  vss vddp wden bl10 blb10 vddp vss rbs_wdrv
xsa10  bl10 blb10 sae vss q10 vddp vdd vss rbs_sa
xpre11 bl11 blb11 preb vpre rbs_colpre
xwd11  vss vddp wden bl11 blb11 vddp vss rbs_wdrv
xsa11  bl11 blb11 sae vss q11 vddp vdd vss rbs_sa
xpre12 bl12 blb12 preb vpre rbs_colpre
xwd12  vss vddp wden bl12 blb12 vddp vss rbs_wdrv
xsa12  bl12 blb12 sae vss q12 vddp vdd vss rbs_sa
xpre13 bl13 blb13 preb vpre rbs_colpre
xwd13  vss vddp wden bl13 blb13 vddp vss rbs_wdrv
xsa13  bl13 blb13 sae vss q13 vddp vdd vss rbs_sa
xpre14 bl14 blb14 preb vpre rbs_colpre
xwd14  vss vddp wden bl14 blb14 vddp vss rbs_wdrv
xsa14  bl14 blb14 sae vss q14 vddp vdd vss rbs_sa
xpre15 bl15 blb15 preb vpre rbs_colpre
xwd15  vss vddp wden bl15 blb15 vddp vss rbs_wdrv
xsa15  bl15 blb15 sae vss q15 vddp vdd vss rbs_sa
* replica column's precharge on a bitline of a column's load
xpre16 rbl rblb preb vpre rbs_colpre
crbl  rbl  0 25f
crblb rblb 0 25f

* --- record -----------------------------------------------------------------------------------
.save v(clk) v(preb) v(bl0) v(blb0) v(bl15) v(blb15) v(vpre) i(vvpre) i(vvddp)
.tran 20p 30n

.control
run
let half = v(vpre)[0] / 2
let near = 0.95 * v(vpre)[0]

* restore after the write: PREB falls after the second CLK fall, BL0 and BL15 back to 95 %
meas tran t_clk_preb trig v(clk) val=$&half fall=2 targ v(preb) val=$&half fall=2
meas tran t_bl0 trig v(preb) val=$&half fall=2 targ v(bl0) val=$&near rise=1 td=17n
meas tran t_bl15 trig v(preb) val=$&half fall=2 targ v(bl15) val=$&near rise=1 td=17n
meas tran t_margin trig v(bl0) val=$&near rise=1 td=17n targ v(clk) val=$&half rise=3
meas tran bl_low_v min v(bl0) from=12n to=19n
let split = abs(v(bl0) - v(blb0)) * 1e3
meas tran split_mv max split from=21.9n to=22.1n
let preb_fall_ns = t_clk_preb * 1e9
let restore_ns = t_bl0 * 1e9
let restore15_ns = t_bl15 * 1e9
let restore_margin_ns = t_margin * 1e9
print preb_fall_ns restore_ns restore15_ns restore_margin_ns

* energy of the precharge rail and the timer over the read and the write cycle
let ppre = -i(vvpre) * v(vpre) * 1e12
let pddp = -i(vvddp) * v(vpre) * 1e12
meas tran pre_read_pj  integ ppre from=1n to=11n
meas tran pre_write_pj integ ppre from=11n to=21n
meas tran vddp_read_pj  integ pddp from=1n to=11n
meas tran vddp_write_pj integ pddp from=11n to=21n
.endc
.end
