write: one column under mismatch, write 0 then 1, run past the close of each access
* ==============================================================================================
* write.sp  one column under mismatch, two writes
* ==============================================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --- supplies ---------------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvdd2 vdd2 0 {vdd2}
vvss  vss  0 0
* always-on and gated periphery share VDD here (no power-down in this bench)

* --- requests ---------------------------------------------------------------------------------
vpda src_pda 0 0
* access 1: CLK high 3-8 ns, write 0 into row 0; access 2: CLK high 13-18 ns, write 1 into row 15
vclk src_clk 0 PWL(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0 13n 0 13.1n {vdd} 18n {vdd} 18.1n 0)
vwr  src_wr  0 PWL(0 0 2.5n 0 2.6n {vdd})
vrd  src_rd  0 0
vbmr src_bmr 0 PWL(0 0 2.5n 0 2.6n {vdd})
vd   src_d   0 PWL(0 0 12n 0 12.1n {vdd})
va   src_a   0 PWL(0 0 12n 0 12.1n {vdd})
rclk src_clk in_clk 100
xbclk in_clk vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
rwr src_wr in_wr 100
xbwr in_wr vss vss vdd vdd wr sky130_fd_sc_hd__buf_2
rrd src_rd in_rd 100
xbrd in_rd vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
rbmr src_bmr in_bmr 100
xbbmr in_bmr vss vss vdd vdd bmr sky130_fd_sc_hd__buf_2
rd src_d in_d 100
xbd in_d vss vss vdd vdd d sky130_fd_sc_hd__buf_2
ra src_a in_a 100
xba in_a vss vss vdd vdd a sky130_fd_sc_hd__buf_2
rpda src_pda in_pda 100
xbpda in_pda vss vss vdd vdd pda sky130_fd_sc_hd__buf_2

* --- periphery of one column ------------------------------------------------------------------
xtim clk rd wr rbl vdd act boost preb pre csen wden wlen sae tripb rdc vdd vss rbs_timer
xdec a a a a wlen tripb rdc pda wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 enb
+ vdd vdd vss rbs_rowdec
xrrow enb rd tripb rdc pda rwlb vdd vdd vss rbs_rrow
xprer rbl vdd preb vdd rbs_colpre
xpre bl blb preb vdd rbs_colpre
xcs csen bmr pda cs vdd vss rbs_csdrv
xwd d bmr wden bl blb vdd vss rbs_wdrv

* --- column -----------------------------------------------------------------------------------
* the other 15 columns' loads on the shared lines: 15 more of each row's 16 cells
xh csup 0 vdd2 vdd vdd2 rbs_hdr
xc0 bl blb wlb0 cs csup vdd2 vss rbs_cell
xc1 bl blb wlb1 cs csup vdd2 vss rbs_cell
xc2 bl blb wlb2 cs csup vdd2 vss rbs_cell
xc3 bl blb wlb3 cs csup vdd2 vss rbs_cell
xc4 bl blb wlb4 cs csup vdd2 vss rbs_cell
xc5 bl blb wlb5 cs csup vdd2 vss rbs_cell
xc6 bl blb wlb6 cs csup vdd2 vss rbs_cell
xc7 bl blb wlb7 cs csup vdd2 vss rbs_cell
xc8 bl blb wlb8 cs csup vdd2 vss rbs_cell
xc9 bl blb wlb9 cs csup vdd2 vss rbs_cell
xc10 bl blb wlb10 cs csup vdd2 vss rbs_cell
xc11 bl blb wlb11 cs csup vdd2 vss rbs_cell
xc12 bl blb wlb12 cs csup vdd2 vss rbs_cell
xc13 bl blb wlb13 cs csup vdd2 vss rbs_cell
xc14 bl blb wlb14 cs csup vdd2 vss rbs_cell
xc15 bl blb wlb15 cs csup vdd2 vss rbs_cell

* wiring of the drawn core's column (extracted bitlines 15.7 fF, vertical lines rounded up), and
* each word line's 22 fF of wire plus the gates of the 15 other cells of its row (~1.3 fF each)
cwbl bl vss 16f
cwblb blb vss 16f
cwcs cs vss 16f
cwcsup csup vss 16f
cwwl0 wlb0 vss 42f
cwwl1 wlb1 vss 42f
cwwl2 wlb2 vss 42f
cwwl3 wlb3 vss 42f
cwwl4 wlb4 vss 42f
cwwl5 wlb5 vss 42f
cwwl6 wlb6 vss 42f
cwwl7 wlb7 vss 42f
cwwl8 wlb8 vss 42f
cwwl9 wlb9 vss 42f
cwwl10 wlb10 vss 42f
cwwl11 wlb11 vss 42f
cwwl12 wlb12 vss 42f
cwwl13 wlb13 vss 42f
cwwl14 wlb14 vss 42f
cwwl15 wlb15 vss 42f

* --- data and run -----------------------------------------------------------------------------
* initial data: row 0 holds 1, row 15 holds 0, the rows between alternate
.ic v(xc0.d)={vdd} v(xc0.db)=0 v(xc15.d)=0 v(xc15.db)={vdd}
.ic v(xc1.d)={vdd} v(xc1.db)=0
.ic v(xc2.d)=0 v(xc2.db)={vdd}
.ic v(xc3.d)={vdd} v(xc3.db)=0
.ic v(xc4.d)=0 v(xc4.db)={vdd}
.ic v(xc5.d)={vdd} v(xc5.db)=0
.ic v(xc6.d)=0 v(xc6.db)={vdd}
.ic v(xc7.d)={vdd} v(xc7.db)=0
.ic v(xc8.d)=0 v(xc8.db)={vdd}
.ic v(xc9.d)={vdd} v(xc9.db)=0
.ic v(xc10.d)=0 v(xc10.db)={vdd}
.ic v(xc11.d)={vdd} v(xc11.db)=0
.ic v(xc12.d)=0 v(xc12.db)={vdd}
.ic v(xc13.d)={vdd} v(xc13.db)=0
.ic v(xc14.d)=0 v(xc14.db)={vdd}
* flipping nodes, recorded for bench/write_post.py
.save v(vdd) v(wlb0) v(wlb15) v(xc0.d) v(xc0.db) v(xc15.d) v(xc15.db)
.tran 5p 24n 0 20p
.control
set wr_singlescale
set wr_vecnames
run
linearize
wrdata write.txt v(vdd) v(wlb0) v(wlb15) v(xc0.d) v(xc0.db) v(xc15.d) v(xc15.db)
.endc
.end
