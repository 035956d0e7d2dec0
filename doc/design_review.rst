.. ==============================================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==============================================================================================

rinboostsram design review
==========================

The plan was reviewed before any circuit (findings DR-1 to DR-11), a second time as cases worked
through the plan (C-1 to C-5), and again after Revision 2 of the architecture (R2-1 to R2-6).
Each line names the test or run that covers the finding and its result. Figures come from the
extracted core in the whole macro unless the line says schematic.

The runs named below are these.

========  ======================================================================================
run       what was run
========  ======================================================================================
CI        ``.ci/run`` on a clean clone: the unit tests, the sequencer benches, the flow,
          ``signoff run`` on signoff/rinboostsram.toml and signoff/core.toml (the README names
          its date and commit)
EB        ``make energy-breakdown`` on the extracted core at tt (runs/energy_breakdown/)
LM        ``make leakage-models`` (runs/leakage_models/)
XR        the crossings, once outside CI (runs/crossings/2026-12-25.md)
PF        ``make powerup-forbidden``, VDD ahead of VDD2 (runs/dr6_forbidden_order/)
PR        ``make pd-rise-sweep``: PD rising at ten phases of a read and of a write, extracted
          core (runs/dr7_pd_phase_sweep/)
PW        ``make pd-fall-sweep``: PD falling at ten phases of the clock, extracted core
          (runs/dr9_wake_phase_sweep/)
========  ======================================================================================

1. Findings on the plan
-----------------------

The first review found these faults in the plan.

=====  ==========================================  ===============================================  ========================================  ====
#      finding                                     test or run                                      result                                    run
=====  ==========================================  ===============================================  ========================================  ====
DR-1   timer was a ring oscillator                 word-line and SAE pulses counted per access;     met at every corner                       CI
                                                   rows dr1_one_word_line_pulse, dr1_one_sae_pulse
DR-2   close of an access unordered                rows dr2_precharge_c1_overlap,                   met at every corner                       CI
                                                   dr2_wden_precharge_overlap; write then read of
                                                   opposite data in the macro bench
DR-3   CS and CSUP edges on floating bitlines      CS idle on reads; tracks BL CSUP CS CSUP BLB     met                                       CI
                                                   with a VSS shield, CSUP over the storage
                                                   nodes; rows dr3_bitline_split_at_word_line
                                                   (5 mV) and dr3_dv_at_sae (120 mV)
DR-4   read energy left out the sequencer          energy bench carries the synthesised sequencer   see the read_energy row                   CI
                                                   on kit cells; the Liberty comparison is not
                                                   built (signoff/pending)
DR-5   a read that never happened could pass       complement read order, a missing Q edge is an    caught                                    CI
                                                   error; fault tests/faults/dead_sae.patch must
                                                   fail function_tt
DR-6   two-rail power-up undefined                 VDD-gated defaults in rbs_pwr and rbs_boostdrv,  forward bias 0.01 V, errors 0; VDD2       CI, PF
                                                   a MOS capacitor from SWG to VDD2; powerup        first at ss_cold 7.7 uA into the absent
                                                   benches in both allowed orders                   VDD against 10 uA
                                                   (bench/powerup_*.sp), rows dr6_* at ss_cold and
                                                   ff_hot; forbidden order: make powerup-forbidden
DR-7   power-down not ordered against an access    rbs_pwr takes PD in CLK's low phase once         C1 in power-down met; sweep: 60 runs,     CI, PR
                                                   precharge is on; row dr7_c1_in_power_down;       none failed, highest C1 4.0 mV (ff_hot)
                                                   make pd-rise-sweep: PD rising at ten phases
                                                   of a read and a write at ss_cold, sf_cold and
                                                   ff_hot (runs/dr7_pd_phase_sweep/)
DR-8   no isolation between VDDP and always-on     isolation gates; rows                            met                                       CI
                                                   dr8_always_on_inputs_at_rail and
                                                   dr8_rdy_held_low (RDY against a 1 uA
                                                   pull-up through power-down)
DR-9   wake-up met 30 ns at one phase only         one-flop synchroniser on CLK falling; wakeup     wakeup met; sweep: 30 runs, none failed,  CI, PW
                                                   bench with PD at one phase; make                 longest 24.86 ns (ss_cold, PD 8.7 ns
                                                   pd-fall-sweep: PD falling at ten phases at       after CLK rising), at most 1 ns more
                                                   ss_cold, sf_cold and ff_hot                      between phases; not the wakeup bench's
                                                   (runs/dr9_wake_phase_sweep/)                     phase (doc/design-notes.md)
DR-10  leakage measured before settling            leakage from the power-down equilibrium; rows    met                                       CI
                                                   dr10_leakage_settled, dr10_vddp_at_wake,
                                                   dr10_vddp_charge_share and the switch current
DR-11  clock-to-output typed, untied to the flow   rtl/rbs_seq_delays.spice read by the view and    flow rows met; the PRE path is not timed  CI
                                                   the SDC; ACT no longer leaves the sequencer      by the flow (signoff/pending)
=====  ==========================================  ===============================================  ========================================  ====

2. Cases of the second review
-----------------------------

The second review worked these cases through the plan.

=====  ==========================================  ===============================================  ========================================  ====
#      case                                        test or run                                      result                                    run
=====  ==========================================  ===============================================  ========================================  ====
C-1    PD just after CLK rising cancels an access  the request latch sets only in CLK's low phase   every access taken and completed; PD 0.4  PR
                                                   with precharge on; make pd-rise-sweep (PD        ns before CLK rising drops the access
                                                   0.5 to 6.5 ns after the access's CLK rising)     while RDY is high (doc/design-notes.md)
C-2    no address settles before the word line     request latches shut at CLK rising and the       met at every corner                       CI
                                                   launch gates need CLK high; row
                                                   r23_request_still_under_word_line with the
                                                   pins at their hold bound
C-3    word-line pull-ups fed VDDP backwards       last WLB stage on VDD, its input clamped by PDA  fixed                                     CI
C-4    no row fails on a small differential        row dr3_dv_at_sae and the sa_offset row          met                                       CI
C-5    no bench writes every address               full-address bench at tt, row c5_full_address    see the row                               CI
=====  ==========================================  ===============================================  ========================================  ====

3. Review of Revision 2
-----------------------

The review of Revision 2 found these faults.

=====  ==========================================  ===============================================  ========================================  ====
#      finding                                     test or run                                      result                                    run
=====  ==========================================  ===============================================  ========================================  ====
R2-1   clock gate with no reset opens row 0 on     ACT and BOOST are transistor gates on CLK with   met at ss_cold and ff_hot                 CI
       wake-up                                     RD and WR cleared by RSTB; wakeup_early bench
                                                   (PD falls 0.5 ns after CLK rising), row
                                                   r2_1_wakeup_in_clock_high; the Icarus reset
                                                   test asserts reset in the high phase and in
                                                   an access
R2-2   bitline swings fully                        word line shut from the SAE chain before SAE;    missed, about 1.2 V (signoff/pending)     CI
                                                   row r22_read_bitline_swing (0.5 V)
R2-3   launch through the flow's clock tree; low   launch gates in rbs_timer; pins change at the    met                                       CI
       phase too short for PRE                     hold bound in the macro bench; row r23; flow
                                                   rows with PRE's input delay
R2-4   CS clamp fights its pull-up                 PDA cuts the CS pull-up; row                     met                                       CI
                                                   r2_4_trst_vdd_current (mean VDD current in
                                                   t_rst, 2 mA)
R2-5   CS idling high leaks through P3             P3 at L = 0.25; active-idle leakage printed by   measured                                  CI
                                                   the idle bench
R2-6   standby margin on one model set             make leakage-models: rbs_cell hold current at    1.02 nA (combined) against 5.37 nA (kit   LM
                                                   ff_hot on both model sets                        ngspice library)
=====  ==========================================  ===============================================  ========================================  ====
