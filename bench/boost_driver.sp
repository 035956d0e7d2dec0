boost_driver: boost driver into the drawn core's headers, two reads, power-down and VDD absent
* ==============================================================================================
* boost_driver.sp  GLO, GHI and CSUP edges and the driver's energy
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/netlist/rbs_colpre.spice

* --- supplies ---------------------------------------------------------------------------------
* driver, core and timer on rails of their own; pin drivers on vdrv
vvddb  vddb  0 pwl(0 {vdd} 30n {vdd} 31n 0)
vvdd2b vdd2b 0 {vdd2}
vvddc  vddc  0 pwl(0 {vdd} 30n {vdd} 31n 0)
vvdd2c vdd2c 0 {vdd2}
vvddp  vddp  0 {vdd}
vvdrv  vdrv  0 {vdd}
vvss   vss   0 0

* --- pins through kit buffers -----------------------------------------------------------------
* reads at 2 and 12 ns; PDA up at 21 ns, then CLK high at 24 ns with PDA up; VDD gone at 31 ns
vclk aclk 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0
+ 24n 0 24.05n {vdd} 27n {vdd} 27.05n 0)
vpda apda 0 pwl(0 0 21n 0 21.05n {vdd})
xbclk aclk vss vss vdrv vdrv clk sky130_fd_sc_hd__buf_4
xbrd  vdrv vss vss vdrv vdrv rd  sky130_fd_sc_hd__buf_1
xbpda apda vss vss vddb vddb pda sky130_fd_sc_hd__buf_1

* --- timer: launch gates, c chain and PREB ----------------------------------------------------
xtim clk rd vss vddp vddp act boost preb pre csen wden wlen sae tripb rdc vddp vss rbs_timer
csae  sae   0 50f
ccsen csen  0 40f
cwden wden  0 30f
cwlen wlen  0 20f
cpre  pre   0 5f
cpreb preb  0 20f

* --- boost driver -----------------------------------------------------------------------------
xbst boost pda glo ghi vddb vdd2b vss rbs_boostdrv
* GLO and GHI from the driver to the core's edge and on to the replica column
cglo glo 0 4f
cghi ghi 0 4.5f

* --- drawn core: word lines shut, column selects high, bitlines precharged ----------------------
xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv
+ vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv
+ vdrv vdrv vdrv glo ghi vddc vdd2c vss rbs_core
xpre0  bl0  blb0  preb vddp rbs_colpre
xpre1  bl1  blb1  preb vddp rbs_colpre
xpre2  bl2  blb2  preb vddp rbs_colpre
xpre3  bl3  blb3  preb vddp rbs_colpre
xpre4  bl4  blb4  preb vddp rbs_colpre
xpre5  bl5  blb5  preb vddp rbs_colpre
xpre6  bl6  blb6  preb vddp rbs_colpre
xpre7  bl7  blb7  preb vddp rbs_colpre
xpre8  bl8  blb8  preb vddp rbs_colpre
xpre9  bl9  blb9  preb vddp rbs_colpre
xpre10 bl10 blb10 preb vddp rbs_colpre
xpre11 bl11 blb11 preb vddp rbs_colpre
xpre12 bl12 blb12 preb vddp rbs_colpre
xpre13 bl13 blb13 preb vddp rbs_colpre
xpre14 bl14 blb14 preb vddp rbs_colpre
xpre15 bl15 blb15 preb vddp rbs_colpre
xpre16 rbl  rblb  preb vddp rbs_colpre
crbl rbl 0 25f

* --- replica column's header: 16 cells and the drawn column's CSUP wire (31 fF) ---------------
xhdr16 csupr glo ghi vddc vdd2c rbs_hdr
ccsupr csupr 0 31f
xrc0  rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc1  rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc2  rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc3  rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc4  rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc5  rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc6  rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc7  rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc8  rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc9  rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc10 rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc11 rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc12 rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc13 rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc14 rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell
xrc15 rbl rblb vdrv vdrv csupr vdd2c vss rbs_cell

* --- record -----------------------------------------------------------------------------------
.save v(boost) v(act) v(glo) v(ghi) v(preb) v(pda) v(vddb) v(vdd2b) v(vddc) v(vdd2c)
+ v(xcore.csup0) v(xcore.csup15) v(csupr)
+ i(vvddb) i(vvdd2b) i(vvddc) i(vvdd2c)
.tran 20p 38n

.control
run
let lo = v(vddb)[0]
let hi = v(vdd2b)[0]
let half = lo / 2
let hhalf = hi / 2
let g90 = 0.9 * hi
let g10 = 0.1 * hi
let c90 = lo + 0.9 * (hi - lo)
let c10 = lo + 0.1 * (hi - lo)

* second read: boost edge after BOOST rises at 50 %
meas tran t_glo50 trig v(boost) val=$&half rise=2 targ v(glo) val=$&hhalf rise=2
meas tran t_glo90 trig v(boost) val=$&half rise=2 targ v(glo) val=$&g90 rise=2
meas tran t_ghi50 trig v(boost) val=$&half rise=2 targ v(ghi) val=$&hhalf fall=2
meas tran t_ghi10 trig v(boost) val=$&half rise=2 targ v(ghi) val=$&g10 fall=2
meas tran t_csup0 trig v(boost) val=$&half rise=2 targ v(xcore.csup0) val=$&c90 rise=2
meas tran t_csup15 trig v(boost) val=$&half rise=2 targ v(xcore.csup15) val=$&c90 rise=2
meas tran t_csupr trig v(boost) val=$&half rise=2 targ v(csupr) val=$&c90 rise=2
meas tran t_preb trig v(boost) val=$&half rise=2 targ v(preb) val=$&half rise=2
meas tran t_act trig v(boost) val=$&half rise=2 targ v(act) val=$&half rise=2
* return after BOOST falls
meas tran t_ghi_ret trig v(boost) val=$&half fall=2 targ v(ghi) val=$&hhalf rise=2
meas tran t_glo_ret trig v(boost) val=$&half fall=2 targ v(glo) val=$&hhalf fall=2
meas tran t_csup_ret trig v(boost) val=$&half fall=2 targ v(xcore.csup0) val=$&c10 td=17n fall=1
let glo50_ns = t_glo50 * 1e9
let glo90_ns = t_glo90 * 1e9
let ghi50_ns = t_ghi50 * 1e9
let ghi10_ns = t_ghi10 * 1e9
let csup0_90_ns = t_csup0 * 1e9
let csup15_90_ns = t_csup15 * 1e9
let csupr_90_ns = t_csupr * 1e9
let preb_rise_ns = t_preb * 1e9
let act_after_boost_ns = t_act * 1e9
let ghi_return_ns = t_ghi_ret * 1e9
let glo_return_ns = t_glo_ret * 1e9
let csup_return_ns = t_csup_ret * 1e9
let preb_after_csup_ns = preb_rise_ns - csup0_90_ns
print preb_after_csup_ns
print glo50_ns glo90_ns ghi50_ns ghi10_ns csup0_90_ns csup15_90_ns csupr_90_ns preb_rise_ns act_after_boost_ns
print ghi_return_ns glo_return_ns csup_return_ns

* energy of the second read's whole cycle
let pdrv = (-i(vvddb) * v(vddb) - i(vvdd2b) * v(vdd2b)) * 1e12
let pdrv2 = -i(vvdd2b) * v(vdd2b) * 1e12
let pcore = (-i(vvddc) * v(vddc) - i(vvdd2c) * v(vdd2c)) * 1e12
meas tran boost_read_pj integ pdrv from=11n to=21n
meas tran boost_vdd2_pj integ pdrv2 from=11n to=21n
meas tran core_read_pj integ pcore from=11n to=21n

* power-down with BOOST high, then VDD absent: GHI must stay at VDD2
meas tran ghi_pd_min_v min v(ghi) from=24.5n to=27n
meas tran glo_pd_max_v max v(glo) from=24.5n to=27n
meas tran ghi_off_min_v min v(ghi) from=32n to=38n
let ivdd2 = -i(vvdd2b) - i(vvdd2c)
meas tran vdd2_off_ua avg ivdd2 from=34n to=38n
let vdd2_off_ua = vdd2_off_ua * 1e6
print vdd2_off_ua
.endc
.end
