delay_chain: the timer's c chain taps after ACT, one read and one write
* ==============================================================================================
* delay_chain.sp  c4, c8 and c14 delays and the chain's energy
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/netlist/rbs_colpre.spice

* --- supplies ---------------------------------------------------------------------------------
* the timer on its own rail; drivers and loads on vdrv
vvddp vddp 0 {vdd}
vvdrv vdrv 0 {vdd}
vvss  vss  0 0

* --- pins through kit buffers -----------------------------------------------------------------
* read at 2 ns, write at 12 ns; RD and WR change in the low phase after the close
vclk aclk 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0)
vrd  ard  0 pwl(0 {vdd} 10.5n {vdd} 10.55n 0)
vwr  awr  0 pwl(0 0 10.5n 0 10.55n {vdd})
xbclk aclk vss vss vdrv vdrv clk sky130_fd_sc_hd__buf_4
xbrd  ard  vss vss vdrv vdrv rd  sky130_fd_sc_hd__buf_1
xbwr  awr  vss vss vdrv vdrv wr  sky130_fd_sc_hd__buf_1

* --- timer and its loads ----------------------------------------------------------------------
xtim clk rd wr vddp vddp act boost preb pre csen wden wlen sae tripb rdc vddp vss rbs_timer
* PREB: the 16 columns' and the replica column's precharge gates, bitlines held at VDDP
xpre0  vdrv vdrv preb vdrv rbs_colpre
xpre1  vdrv vdrv preb vdrv rbs_colpre
xpre2  vdrv vdrv preb vdrv rbs_colpre
xpre3  vdrv vdrv preb vdrv rbs_colpre
xpre4  vdrv vdrv preb vdrv rbs_colpre
xpre5  vdrv vdrv preb vdrv rbs_colpre
xpre6  vdrv vdrv preb vdrv rbs_colpre
xpre7  vdrv vdrv preb vdrv rbs_colpre
xpre8  vdrv vdrv preb vdrv rbs_colpre
xpre9  vdrv vdrv preb vdrv rbs_colpre
xpre10 vdrv vdrv preb vdrv rbs_colpre
xpre11 vdrv vdrv preb vdrv rbs_colpre
xpre12 vdrv vdrv preb vdrv rbs_colpre
xpre13 vdrv vdrv preb vdrv rbs_colpre
xpre14 vdrv vdrv preb vdrv rbs_colpre
xpre15 vdrv vdrv preb vdrv rbs_colpre
xpre16 vdrv vdrv preb vdrv rbs_colpre
* estimated gate and wire loads of the other outputs
cpreb preb  0 20f
csae  sae   0 50f
ccsen csen  0 40f
cwden wden  0 30f
cwlen wlen  0 20f
cpre  pre   0 5f
cbst  boost 0 10f

* --- chain current ----------------------------------------------------------------------------
* Every stage of the chain is an inverter with its PMOS source on VDDP, so the chain's energy
* is VDDP times the charge through those PMOS drains.
.save v(act) v(xtim.c4) v(xtim.c8) v(xtim.c14) v(clk) v(preb) v(vddp)
+ @m.xtim.xpc1.msky130_fd_pr__pfet_01v8[id] @m.xtim.xpc2.msky130_fd_pr__pfet_01v8[id]
+ @m.xtim.xpc3.msky130_fd_pr__pfet_01v8[id] @m.xtim.xpc4.msky130_fd_pr__pfet_01v8[id]
+ @m.xtim.xpc5.msky130_fd_pr__pfet_01v8[id] @m.xtim.xpc6.msky130_fd_pr__pfet_01v8[id]
+ @m.xtim.xpc7.msky130_fd_pr__pfet_01v8[id] @m.xtim.xpc8.msky130_fd_pr__pfet_01v8[id]
+ i(vvddp)
.tran 10p 22n

.control
run
let half = v(vddp)[0] / 2
* delays after ACT at 50 %
meas tran t_c4_rise   trig v(act) val=$&half rise=1 targ v(xtim.c4)  val=$&half rise=1
meas tran t_c8_fall   trig v(act) val=$&half fall=1 targ v(xtim.c8)  val=$&half fall=1
meas tran t_c14_fall  trig v(act) val=$&half fall=1 targ v(xtim.c14) val=$&half fall=1
meas tran t_c4_rise_w  trig v(act) val=$&half rise=2 targ v(xtim.c4)  val=$&half rise=2
meas tran t_c8_fall_w  trig v(act) val=$&half fall=2 targ v(xtim.c8)  val=$&half fall=2
meas tran t_c14_fall_w trig v(act) val=$&half fall=2 targ v(xtim.c14) val=$&half fall=2
meas tran t_preb_rise trig v(clk) val=$&half rise=1 targ v(preb) val=$&half rise=1
meas tran t_preb_fall trig v(clk) val=$&half fall=1 targ v(preb) val=$&half fall=1
let c4_rise_ns = t_c4_rise * 1e9
let c8_fall_ns = t_c8_fall * 1e9
let c14_fall_ns = t_c14_fall * 1e9
let c4_rise_w_ns = t_c4_rise_w * 1e9
let c8_fall_w_ns = t_c8_fall_w * 1e9
let c14_fall_w_ns = t_c14_fall_w * 1e9
let preb_rise_ns = t_preb_rise * 1e9
let preb_fall_ns = t_preb_fall * 1e9
print c4_rise_ns c8_fall_ns c14_fall_ns c4_rise_w_ns c8_fall_w_ns c14_fall_w_ns preb_rise_ns preb_fall_ns

* energy of the read's and the write's whole cycle
let ichain = @m.xtim.xpc1.msky130_fd_pr__pfet_01v8[id] + @m.xtim.xpc2.msky130_fd_pr__pfet_01v8[id]
+ + @m.xtim.xpc3.msky130_fd_pr__pfet_01v8[id] + @m.xtim.xpc4.msky130_fd_pr__pfet_01v8[id]
+ + @m.xtim.xpc5.msky130_fd_pr__pfet_01v8[id] + @m.xtim.xpc6.msky130_fd_pr__pfet_01v8[id]
+ + @m.xtim.xpc7.msky130_fd_pr__pfet_01v8[id] + @m.xtim.xpc8.msky130_fd_pr__pfet_01v8[id]
let pchain = ichain * v(vddp) * 1e12
meas tran chain_read_pj  integ pchain from=1n to=11n
meas tran chain_write_pj integ pchain from=11n to=21n
let ptimer = -i(vvddp) * v(vddp) * 1e12
meas tran timer_read_pj  integ ptimer from=1n to=11n
meas tran timer_write_pj integ ptimer from=11n to=21n
.endc
.end
