.. ==============================================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==============================================================================================

rinboostsram design review
==========================

The plan was reviewed before any circuit (findings DR-1 to DR-11), a second time as cases worked
through the plan (C-1 to C-5), again after Revisions 2, 3 and 4 of the architecture (R2-1 to
R2-6, R3-1 to R3-5, R4-1 to R4-5, R4-7 to R4-11), and by a fixed-seed mismatch run of the read
path (R4-6).
Each line names the test or run that covers the finding and its result. Figures come from the
extracted core in the whole macro unless the line says schematic.

The runs named below are these.

========  ======================================================================================
run       what was run
========  ======================================================================================
CI        ``.ci/run`` on a clean clone: the unit tests, the sequencer benches, the flow,
          ``signoff run`` on signoff/rinboostsram.toml and signoff/core.toml (the README names
          its date and commit)
EB        ``make energy-breakdown`` on the extracted core at tt (runs/energy_breakdown/, the
          latest 2026-12-26-1653.md)
LM        ``make leakage-models`` (runs/leakage_models/)
XR        the crossings, once outside CI (runs/crossings/2026-12-25.md)
PF        ``make powerup-forbidden``, VDD ahead of VDD2 (runs/dr6_forbidden_order/)
LE        ``make seq-liberty-energy`` (runs/dr4_liberty_estimate/)
PR        ``make pd-rise-sweep`` (runs/dr7_pd_phase_sweep/), on the circuits before the replica
PF2       ``make pd-fall-sweep`` (runs/dr9_wake_phase_sweep/), on the circuits before the replica
MF        the model bench at sf_cold on a copy with tests/faults/sa_pair_minimum.patch applied
          (``signoff sim signoff/rinboostsram.toml model --corner sf_cold``, 2026-12-25 15:52 UTC)
RL        bench/replica_loop.sp on the schematic core with the drawn core's wiring as estimated
          loads, at tt, ff_hot and sf_cold, before the replica column was drawn
          (runs/r3_1_replica_loop/)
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
DR-4   read energy left out the sequencer          energy bench carries the synthesised sequencer   0.219 pJ in the bench against 0.224 pJ    CI, LE
                                                   on kit cells, extracted from their layouts;      from Liberty, within 30 %; read energy
                                                   make seq-liberty-energy compares it with a       missed (signoff/pending)
                                                   Liberty estimate (runs/dr4_liberty_estimate/)
DR-5   a read that never happened could pass       complement read order, a missing Q edge is an    caught                                    CI
                                                   error; fault tests/faults/dead_sae.patch must
                                                   fail function_tt
DR-6   two-rail power-up undefined                 VDD-gated defaults in rbs_pwr and rbs_boostdrv,  forward bias 0.01 V; errors 0; met at     CI, PF
                                                   a MOS capacitor from SWG to VDD2; powerup        ff_hot; at ss_cold, since the replica,
                                                   benches in both allowed orders                   15.5 and 20.9 uA into VDD, missed
                                                   (bench/powerup_*.sp), rows dr6_* at ss_cold and  (pending)
                                                   ff_hot; forbidden order: make powerup-forbidden
DR-7   power-down not ordered against an access    rbs_pwr takes PD in CLK's low phase once         C1 in power-down met; sweep: 60 runs, 0   CI, PR
                                                   precharge is on; row dr7_c1_in_power_down;       failed, highest C1 4 mV; PD rising
                                                   make pd-rise-sweep, ten phases of a read and of  0.5 ns before CLK drops the access with
                                                   a write at ss_cold, sf_cold and ff_hot           RDY high
                                                   (runs/dr7_pd_phase_sweep/)
DR-8   no isolation between VDDP and always-on     isolation gates; rows                            met                                       CI
                                                   dr8_always_on_inputs_at_rail and
                                                   dr8_rdy_held_low (RDY against a 1 uA
                                                   pull-up through power-down)
DR-9   wake-up met 30 ns at one phase only         one-flop synchroniser on CLK falling; wakeup     wakeup met; sweep: 30 runs, 0 failed,     CI, PF2
                                                   bench with PD at the worst phase; the Icarus     longest wake-up 24.9 ns at ss_cold
                                                   benches release reset on and 1 ps beside both
                                                   CLK edges (rows seq_bench, seq_reset); make
                                                   pd-fall-sweep, ten phases at ss_cold, sf_cold
                                                   and ff_hot
                                                   (runs/dr9_wake_phase_sweep/)
DR-10  leakage measured before settling            leakage from the power-down equilibrium; rows    met                                       CI
                                                   dr10_leakage_settled, dr10_vddp_at_wake,
                                                   dr10_vddp_charge_share and the switch current
DR-11  clock-to-output typed, untied to the flow   rtl/rbs_seq_delays.spice read by the view and    flow rows met; PRE to DR 3.75 ns against  CI
                                                   the SDC; ACT no longer leaves the sequencer;     the view's 4.3 ns
                                                   the flow times PRE as a clock through the
                                                   data latches' enable
=====  ==========================================  ===============================================  ========================================  ====

2. Cases of the second review
-----------------------------

The second review worked these cases through the plan.

=====  ==========================================  ===============================================  ========================================  ====
#      case                                        test or run                                      result                                    run
=====  ==========================================  ===============================================  ========================================  ====
C-1    PD just after CLK rising cancels an access  the request latch sets only in CLK's low phase   fixed: every access launched completes    PR
                                                   with precharge on; make pd-rise-sweep
C-2    no address settles before the word line     request latches shut at CLK rising and the       met at every corner                       CI
                                                   launch gates need CLK high; row
                                                   r23_request_still_under_word_line with the
                                                   pins at their hold bound
C-3    word-line pull-ups fed VDDP backwards       last WLB stage on VDD, its input clamped by PDA  fixed                                     CI
C-4    no row fails on a small differential        row dr3_dv_at_sae and the sa_offset row; the     578 mV at least (ff_hot) without          CI
                                                   model bench (row model_agreement); under         mismatch; latch split 126 mV at least
                                                   mismatch, row mismatch_latch_split_min           under it; model within 11.24 %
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
R2-2   bitline swings fully                        word line shut from the SAE chain before SAE;    missed, 0.61 to 0.87 V (pending)          CI
                                                   row r22_read_bitline_swing (0.5 V)
R2-3   launch through the flow's clock tree; low   launch gates in rbs_timer; pins change at the    met                                       CI
       phase too short for PRE                     hold bound in the macro bench; row r23; flow
                                                   rows with PRE as a clock from CLK falling
R2-4   CS clamp fights its pull-up                 PDA cuts the CS pull-up; row                     met                                       CI
                                                   r2_4_trst_vdd_current (mean VDD current in
                                                   t_rst, 2 mA)
R2-5   CS idling high leaks through P3             P3 at L = 0.25; active-idle leakage printed by   measured                                  CI
                                                   the idle bench
R2-6   standby margin on one model set             make leakage-models: rbs_cell hold current at    1.02 nA (combined) against 5.37 nA (kit   LM
                                                   ff_hot on both model sets                        ngspice library)
=====  ==========================================  ===============================================  ========================================  ====

4. Review of Revision 3
-----------------------

The review of Revision 3 found these faults.

=====  ==========================================  ===============================================  ========================================  ====
#      finding                                     test or run                                      result                                    run
=====  ==========================================  ===============================================  ========================================  ====
R3-1   a replica at the far end puts the whole     replica column beside the decoder, its row a     far C1 open 0.22 to 0.70 ns; swing        RL, CI
       open path inside its loop                   decoder row's gate that leads the far word       0.61 to 0.87 V, so the swing row stays
                                                   line; WLEN in the row gate; RDC shuts the        missed (signoff/pending)
                                                   selected row gate directly; the macro bench's
                                                   first read of row 15 at every corner
R3-2   replica and load-set lines booked below     replica row, RBL precharge and the replica       replica row 0.17 pJ, RBL precharge        EB
       their floors                                column's CS as families of their own in the      0.07 pJ; the replica column's header
                                                   energy breakdown                                 stays in the core family (listed)
R3-3   Q latch energy is its keeper                minimum keeper cut while Q is driven; SAE in     16 amplifiers and Q latches 0.54 pJ       EB, CI
                                                   the Q latch's stacks; rows sa_offset_sigma,      (1.15 before); offset sigma 11.7 to
                                                   sa_sae_to_q (30 samples, ss_cold and             12.6 mV; SAE to Q at most 0.65 ns
                                                   sf_cold) and sa_energy_16                        (ss_cold)
R3-4   wire loads lengthen the close; PRE typed    rbs_wires in every whole-macro bench; the        0.57 to 1.34 ns; 0.5 and 1.4 ns in        CI
                                                   macro bench prints CLK falling to PRE rising;    rtl/rbs_seq_delays.spice, read by the
                                                   the SDC reads PRE's latency from the constants   SDC; DR-2 and flow rows met
R3-5   energy bench runs the synthesised           see signoff/pending (r3_5_routed_sequencer)      not built
       sequencer, not the routed block
=====  ==========================================  ===============================================  ========================================  ====

5. Review of Revision 4
-----------------------

The review of Revision 4 found these faults (R4-1 to R4-5, R4-7 to R4-11), and a fixed-seed
mismatch run of the read path found R4-6.

=====  ==========================================  ===============================================  ========================================  ====
#      finding                                     test or run                                      result                                    run
=====  ==========================================  ===============================================  ========================================  ====
R4-1   minimum CLK low phase left out the trip     see signoff/pending (r4_1_clock_low_phase)       not built
       latch and precharge
R4-2   2.0 ns request setup against a 2.5 ns       see signoff/pending (r4_2_request_setup)         not built
       request path
R4-3   power-up miss put down to a clock tree the  power-up benches' error rows; the recorded       errors met; VDD-current rows missed       CI
       bench lacks                                 rerun that runs the cause down: see              (pending); rerun not built
                                                   signoff/pending (r4_3_powerup_rerun)
R4-4   periphery leaves drawn alone check no seam  see signoff/pending (r4_4_drawn_periphery)       not built
R4-5   CI runs past its 30-minute aim              scripts/bench_times.py prints each bench's wall  missed: about 90 min, 321.5 run-minutes   CI
                                                   time in the CI log                               (pending r4_5_ci_time)
R4-6   SAE fired as the bitlines split; the        SAE after the replica row shuts; rows            met, latch split 126 mV or more           CI
       latch got a tenth of the split              mismatch_read_errors, mismatch_latch_split_min
R4-7   RDC and SAE get round a qualified trip      SAE = actx·trip·rwd with no rdt term; row        one SAE a read; qualifier not built       CI
                                                   mismatch_read_sae_pulses; the qualifier on RDC
                                                   and rdt: see signoff/pending
                                                   (r4_7_qualified_trip)
R4-8   a qualifier on the replica C1 cannot be     see signoff/pending (r4_8_c1_qualifier)          not built
       built
R4-9   a later trip at every corner charges tt     see signoff/pending (r4_9_open_edge)             not built
R4-10  the ss_cold access margin is spent twice    row access_time (5.0 ns); the ledger and         access 4.47 ns at ss_cold, met; ledger    CI
                                                   precharge from the replica column's CSUP: see    not built
                                                   signoff/pending (r4_10_access_ledger)
R4-11  the mismatch deck cannot tell a small       bench/mismatch_read.sp: split per column signed  built; planted sign swap and recorded     CI
       split from a wrong one                      by the stored bit, rows 0 and 15 holding a word  30-sample run not built (pending
                                                   and its inverse, Q compared, SAE pulses          r4_11_sign_swap_fault, r3_mismatch_read)
                                                   counted, rbs_pwr in the deck;
                                                   tests/test_mismatch_read_post.py
=====  ==========================================  ===============================================  ========================================  ====

6. Planted faults
-----------------

Each planted fault is a patch in tests/faults/ that ``signoff run`` applies to a copy of the
project; the row named must then fail.

=================================  ==============================================  ==========================  ===============================================  ====
patch                              slip                                            row that must fail          result                                           run
=================================  ==============================================  ==========================  ===============================================  ====
dead_sae.patch                     SAE driver's pull-up source on VSS (rbs_timer)  function_tt                 caught                                           CI
core_bitlines_swapped.patch        bitline contacts paired with the wrong tracks   LVS of signoff/core.toml    caught                                           CI
data_latch_ignores_pre.patch       write data latches open without PRE             seq_bench                   caught (12303 failures in the Icarus bench)      CI
sa_pair_minimum.patch              sense amplifier's NMOS pair at 0.42/0.15        sa_offset_sigma             caught; on the amplifier before Revision 3 the   CI, MF
                                                                                                               model's offset sigma at sf_cold rose from 11.6
                                                                                                               to 90.5 mV and its log10 bit-error probability
                                                                                                               from -81.8 to -2.2
=================================  ==============================================  ==========================  ===============================================  ====

