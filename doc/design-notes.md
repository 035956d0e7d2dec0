# rinboostsram design notes

Each entry is a design failure met while building the macro, with its cause and fix. Figures
are from ngspice on the kit's combined models. Entries under "Revision 3" come from
`signoff sim` runs of the block benches bench/boost_driver.sp, bench/delay_chain.sp,
bench/colpre.sp and bench/sa_energy.sp and of bench/sa_offset.sp (schematic blocks, drawn core
extracted, 30 samples where a range is given), and of bench/replica_loop.sp and the whole macro,
2026-12-25 and 26; the run folders were under build/ and are not kept. Entries under
"Revision 2" come from `signoff sim` runs of the whole macro (first on the schematic core, then
on the extracted core) and from the sequencer's flow, 2026-12-25; the run folders were under
build/ and are not kept, and the records under runs/ name them. Entries under "First cut" come
from the first cut's run R1 and its block benches. Entries under "Reads under mismatch" come
from `signoff sim` runs of bench/mismatch_read.sp (the read path with the extracted core, two
fixed-seed mismatch samples a corner) and of the whole macro, 2026-12-26 15:10 to 16:50 UTC,
and from the CI run of 6313f5b; the run folders were under /tmp and are not kept.

## 1. Reads under mismatch

- **The sense latch got a tenth of the split.** With every device under fixed-seed mismatch,
  reads of rows 0 and 15 returned one or two wrong words at tt, ss_cold, ff_hot and sf_cold. As
  SAE crossed 50 % the latch nodes held 0.4 mV (sf_cold) to 17 mV (fs_hot) of a bitline split of
  12 to 97 mV, against an offset sigma of 11.5 to 12.4 mV. Cause: SAE rose one gate after the
  replica's trip, while the far cells were still opening and the bitlines still splitting. The
  pass devices (0.42/0.15 PMOS, a time constant of 119 ps into SN at sf_cold) followed little of
  that last part, and SAE's own edge lifted both nodes. No row saw it: the macro bench runs
  without mismatch, the offset bench held its bitlines static, and the budget and the model set
  the offset against the bitline differential. Fix: SAE = actx·trip·rwd, with rwd RWLB delayed
  by two stages, so SAE waits until the replica row has shut and the latch nodes have followed
  their bitlines. The smallest latch split under mismatch is now 126 mV at sf_cold and 329 to
  410 mV at the other corners, every word reads right, and the read access at ss_cold rose from
  3.91 to 4.47 ns. The bitlines swing less (0.72 V against 0.89 V at tt), likely because the
  latch no longer regenerates while its pass devices still join it to the bitlines.
- **SAE straight from RWLB was not enough at sf_cold.** Without the two stages the weakest
  column's latch held about two thirds of its bitline split at sf_cold, 88 to 114 mV of 132 to
  169 mV over four samples, on the 90 mV line: SN was still about 60 mV behind BL as SAE began
  to rise, and SAE's edge turned the lower line's pass device off first.
- **Partial C1 at sf_cold.** The weakest column at sf_cold is now limited by its bitline split
  (126 mV), not by the latch. Some read cells' C1 peaks at 0.96 to 1.0 V against CS = 1.4 V:
  RWLB leads the selected word line by about 0.4 ns there, because the row gate's shared enable
  header and group device charge their nodes only after ENB falls while the replica row's stack
  is charged ahead, and at -40 C P3 takes about 0.4 ns to raise C1. Not changed here.
- **Operating point of the mismatch deck.** Started awake with the array's state set, the deck's
  operating point under mismatch took 13 to over 20 minutes at sf_cold, or ran out of time, in
  gmin stepping; started from power-down, up to 10 minutes. The deck now starts in power-down
  from a set state (uic) and wakes up before the first read: 2.3 minutes a run at sf_cold, with
  the same splits as the runs from an operating point to within 1.5 mV.

## 2. Revision 3

### 2.1 Boost driver, delay chain and precharge
- **Precharge released ahead of the boost.** The c4 tap is meant to release precharge once CSUP
  reaches 90 % of its boost. On the drawn core it never did: with Revision 2's boost driver and
  chain, PREB rises 0.27 ns (ss_cold), 0.34 ns (sf_cold), 0.41 ns (ff_hot), 0.42 ns (tt) and
  0.49 ns (fs_hot) before the slowest column's CSUP gets there (boost_driver bench, runs bd0).
  Cause: the CSUP edge is set by the VDD2 header and GHI, both on VDD2, while the chain runs on
  VDDP. From tt to ss_cold the chain's PREB slows by 1.8 times and CSUP by 1.35 times; from tt to
  fs_hot they change by 0.80 and 0.96 times. A chain that holds PREB behind CSUP at fs_hot and
  ff_hot would add about 1.1 ns to the access at ss_cold. Fix: t_bw (d2 at L = 0.8) now keeps
  PREB's lead no longer than in Revision 2 at every corner with the slower boost driver, and the
  split at the word line falls to 0.82 mV at ss_cold (macro bench, extracted core). Open: a
  release sensed from the replica column's CSUP would follow the boost itself.
- **First long-channel chain.** With t_bw in one PMOS at L = 1.35, c4 held PREB 0.05 ns behind
  CSUP at tt but 0.63 ns behind it at ss_cold, and let it go 0.12 ns and 0.15 ns ahead at ff_hot
  and fs_hot (runs bd1). A first try at L = 2 gave c4 2.2 ns after ACT at tt. Cause: as above, and
  a long channel slows more than the old short-channel chain from tt to ss_cold. Fix: L = 0.8,
  set at fs_hot, the corner where the chain runs fastest against CSUP.
- **Minimum precharge pull-ups too slow at sf_cold.** With 0.42 µm pull-ups a bitline written to
  0 V reached 95 % of VDDP 1.92 ns after PREB fell at sf_cold, 0.46 ns before the next CLK rise,
  and BL and BLB still differed by 7.5 mV at that edge (colpre bench, run cp1). sf_cold, not
  ss_cold (1.71 ns), is the slowest restore. Fix: 0.55 µm pull-ups, 1.43 ns and 0.94 ns of margin
  at sf_cold (run cp2).

### 2.2 Sense amplifier and Q latch

- **Q pull-up too weak at the cold corners.** With the keeper cut while a driver conducts and
  the set path still a NOR with SAEB into a NAND, a 1.26 µm pull-up took 0.81 ns from SAE to Q
  at ss_cold from a 120 mV split (0.33 ns of it after SETB), against about 0.5 ns. The keeper was
  not the cause: the same run without it was 1 ps faster. pfet_01v8 at L = 0.2 carries 28 µA/µm
  at ss_cold and 24 µA/µm at sf_cold (44 and 40 at L = 0.15), and Q carries about 17 fF with the
  kit gate and its wire. Fix: XQP at 2.52 µm and a NAND stack of 1.26 µm; L stays at 0.2 for
  standby leakage.
- **SAEB gating cost more than the latch.** The NOR gating put the SAEB inverter and the NOR
  pull-ups at about 18 of the 21.5 fJ that VDDP gave a read (tt). Fix: OUTT and OUTF are plain
  inverters, and SAE enters the set and reset stacks of the Q latch beside PDAB, which also cuts
  them in power-down. VDDP fell to 12.0 fJ a read, and SAE's load rose from 3.9 to 5.8 fF an
  amplifier. SAE is now an always-on input, so the leakage bench records it with OUTT and OUTF.
- **Tail charge moved onto the bitlines.** Without the tail pull-up on SAE, TAIL floats up to one
  threshold below the latch nodes between reads, through the pass devices: the charge that the
  amplifier takes from the bitlines rose from 5.8 to 16.4 fJ a read (tt), booked to the
  precharge. The pull-up itself cost 12 fJ from VDDP, so the change still saves about 4 fJ a
  read.
- **A shorter pair at the same area.** 2.5/0.18 and 3.0/0.15 NMOS pairs were no faster than
  1.8/0.25 and raised the offset sigma at tt from 12.4 to 13.8 and 14.4 mV; 1.5/0.25 gave 14.2 mV.
  The pair stays at 1.8/0.25.
- **SAE's edge sets part of the access.** With 50 fF standing for the other fifteen amplifiers
  the bench read SAE to Q in 0.54 ns at ss_cold; the heavier SAE load makes that 90 fF, and the
  figure 0.61 ns. Over 30 samples SAE to Q is 0.57 to 0.65 ns at ss_cold and 0.51 to 0.58 ns at
  sf_cold, against 0.94 to 1.05 and 0.93 to 1.09 ns with the Revision 2 amplifier on the same
  bench. The rest of the 0.5 ns goal needs a faster SAE edge from the timer or a wider Q
  pull-up, at about 1 fJ a read for each 10 ps.

### 2.3 Replica read loop

Figures in this section are from bench/replica_loop.sp (a read of row 15; "far" is column 15),
first on the schematic core with the drawn core's wiring as estimated loads
(runs/r3_1_replica_loop/), then on the extracted core.

- **SAE two latch stages behind the trip.** TRIP was set two gates after the detector and SAE
  followed it through two more inverters; the real bitline fell about 0.2 V a stage (3.6 V/ns at
  tt), so the far differential at SAE was 1.32 V and the bitlines bottomed out (schematic, tt).
  Fix: SAE from the detector's own output through one OAI gate, with the latch only holding it.
- **Replica row too fast, then too slow.** A replica row of one NAND on WLEN opened the replica
  0.35 ns ahead of the far word line at tt, and the trip fell before the far cell opened at
  ff_hot: 32 mV at SAE there against 196 mV at sf_cold (extracted core). A copy of a decoder
  row, stack and sizes, opened with the far word line, and the far differential at SAE was 760
  to 1430 mV, since every gate from the trip to SAE lets the bitline go on falling. Cause: the
  detector and SAE take 0.11 to 0.19 ns after the trip, and only a replica that leads by about
  that much, in gate delays that scale as they do, puts SAE near the sense amplifier's need.
  Fix: the replica row keeps a row's structure with its enable device next to its output (the
  stack above it charged before ENB falls) and wider devices, so RWLB leads by one gate or so:
  201 to 291 mV at ff_hot, tt and sf_cold.
- **Replica cells sharing one CS.** With eight replica cells raising C1 from one RCS line, RCS
  drooped and the replica cells opened later than a real cell, which alone raises its C1 from
  its CS. Fix: four column-select drivers on RCS.
- **The close path inside the pulse.** With the word line shut through TRIPB, WLEN, ENB, the row
  gate and the WLB driver, the far C1 stayed above 0.5 V for 0.69 ns at tt and every read swung
  its bitlines 1.4 to 1.5 V (4.54 pJ a read, runs/read_energy/attempt-4.md). Fix: ENB takes
  TRIPB, a second detector (RDC) pulls the selected row gate down directly, and the WLB driver's
  pull-up went from 3.5 to 6.0 um; the far C1 is open 0.24 to 0.57 ns and the swing is 0.75 to
  0.83 V.

- **A lighter mismatch bench that did not track.** A deck with one schematic column and a
  schematic replica column, the other columns as lumped loads, read the far column at sf_cold
  with 16 mV at SAE without mismatch, against 230 mV in the macro bench on the extracted core:
  its replica tripped 0.75 ns after WLEN against 1.23 ns. Its replica column lacks the drawn
  one's parasitics (the drawn replica column's cell supply alone carries 43.5 fF of wiring
  against a real column's 31 fF); which of them accounts for the gap was not run down. Fix: the
  replica's timing is taken only from runs on the extracted core, and the deck was not kept.

### 2.4 Open findings

- **Power-up at ss_cold.** With the replica read, the power-up benches missed at ss_cold (CI run
  of 439ec73): after the rails came up together, the read of row 15 at 1080 ns returned 5555,
  the data of the write before the one to row 15 (16 bits), while both word lines pulsed
  normally. Since SAE waits for the replica row that read is right (CI run of 6313f5b); why it
  failed was not run down. In both rail orders the current into VDD alternates in sign from one
  1 ns step to the next at VDD = 1.26 V (+21 and +15 uA at its peaks against 10, the same in
  both CI runs). Both benches met their rows before Revision 3. A run of the same circuits with
  Revision 2's boost driver gave the same currents, so the boost driver is not the cause. Not
  run down.
- **The model at tt.** With SAE at the replica's trip the model read 2 to 19 mV low against the
  extracted column, and with 93 to 142 mV at SAE in its column deck that was 15.74 % at tt, over
  the 15 % row. With SAE after the replica row has shut it reads 18 to 45 mV high on 402 to
  639 mV, 2.97 to 11.24 % (CI run of 6313f5b), and the row is met.

## 3. Revision 2

### 3.1 Launch and request

- **Request latches opened late by PRE.** With every request latch gated by PRE (the access
  closed), the path PRE → enable gate → the flow's clock tree → latch → RD took about 4.2 ns at
  the slow Liberty corner, so a request reached the launch gates after the next CLK rising edge
  when PRE came 1.6 ns after CLK falling. The flow did not show it: PRE enters the latches'
  enable, a clock pin, so no path is timed from it (a run with PRE declared as a clock showed
  BMR 0.98 ns late). Fix: AR, RD and WR latch while CLK is low, which cannot open a word line
  (the launch gates need CLK high and WLEN is low); only D and BM wait for PRE, and they may
  settle up to 1 ns after CLK rising, inside t_bw. The timer holds CSEN once set until the close
  and gates the SAE chain with ACT, so a request that moves during the close acts on nothing.
- **Pin hold of 2.1 ns.** The latches close 2.6 ns after CLK rising at the slow corner (clock
  tree and enable gate), and the port buffers were off, so the flow's hold repair could not add
  delay. Fix: input ports buffered; pins settle 2.2 ns after CLK rising at the latest, which
  leaves setup slack for the hold repair. Pin hold is 0.5 ns.
- **RDY through the request latch.** RD = RDY · CE · NOT WE passed a gate after the latch and
  missed the 0.1 ns before CLK rising by 0.07 ns at the slow corner. Fix: RD and WR are latched
  whole.

### 3.2 Read timing on the drawn core

- **Interim runs without wire loads.** Once gen_core.py stopped writing the estimated wiring
  (for LVS), the schematic core carried no wire load until the drawn core went in; runs in that
  window read low energy and high bitline slopes. The estimated core was then kept in a private
  configuration for comparison until the extracted core replaced it.
- **No read on the drawn core.** A word-line pulse of three gate delays, right for the schematic,
  left C1 of the far row at 0.7 V on the extracted core, where the word line carries 22 fF and C1
  rises ~0.2 ns (tt) to 0.4 ns (ss_cold) after WLB: 64 errors at tt. Fix: the close tap moved
  along the SAE chain, and SAE moved one close delay behind it.
- **sf_cold.** With the close tap at x3, every read at sf_cold failed (2.7 mV at SAE): slow NMOS
  slow the word line's fall and the cell current while the tap chain stays fast. A tap at x5 still
  left 32 errors there. Fix: tap at x7, the only one that reads every bit at sf_cold
  (runs/bitline_swing/attempt-3.md).
- **Bitline swing over 0.5 V.** The pulse is a count of gate delays while the bitline slope
  follows the cell current; a pulse short enough for ff_hot is too short for the slow corners.
  Open: runs/bitline_swing/.
- **Split at the word line on the drawn core.** 6.7 mV of BL − BLB as WLB crosses 50 % at tt
  (7.2 at ff_hot) against the 5 mV row. It was not the word line: WLB coupled 0.096 fF a row to
  BL against 0.092 to BLB. The split built up before WLB moved and followed the stored data
  (+6.6 mV where D is high, −3.1 mV where DB is), because precharge lets the bitlines float while
  CSUP is still rising and the high storage node rides up with it, and each bitline track lay
  over its own storage node (0.060 fF a cell to it against 0.006 fF to the other). A mirrored
  neighbour's BL beside BL added 1.8 mV more. Fix: tracks BL, CSUP, CS, CSUP, BLB with CSUP over
  the storage nodes, a VSS shield between BLB and the next column's BL, columns unmirrored, the
  CS jumper under both bitlines. The split is 1.2 to 2.4 mV at the five corners and dv at SAE
  rose (733 to 863 mV at tt) in the CI run of 2285875 (extracted core). A first try that crossed each bitline over the far storage node
  met the split (0.7 mV) but loaded the bitline with 22.7 fF of coupling instead of 14.2 and left
  dv at SAE at 115.5 mV at sf_cold, under its 120 mV row. The bitline swing rose with the lighter
  bitlines (0.56 V at sf_cold). The figures before the fix and of the first try come from signoff sim runs on the extracted
  core in a separate clone, not kept.
- **Precharge released during the CSUP edge.** Precharge was to absorb the CSUP edge before it
  released. On the drawn core PREB rises 0.71 ns after CLK at tt, while CSUP reaches 90 % of its
  boost only at 1.18 ns (macro bench, CI run of 2285875, extracted core). The track order keeps
  the resulting split within its row. Open.

### 3.3 Energy

- **Read energy.** 6.02 pJ in the first cut, 3.92 pJ on the extracted core in the CI run of
  2285875 against 3 pJ (3.47 pJ with a shorter word-line pulse that failed at sf_cold): the
  column selects idle high, the word line shuts before SAE, and the output stage, precharge,
  drivers and headers shrank. The drawn core carries more capacitance than the estimate, which
  cost 0.57 pJ. Open: runs/read_energy/.
- **Smaller output stage too slow.** A 1.26 µm Q driver with a 0.84 µm SETB stack and no tail
  precharge let Q rise to only 0.63 V within 2.6 ns of SAE at ss_cold; reverted.
- **Sequencer energy half of Liberty's.** The energy bench drew 0.103 pJ a read in the
  sequencer's kit cells (CI run of 2285875) against a Liberty estimate of 0.224 pJ (make
  seq-liberty-energy). Cause: the kit's SPICE netlists carry no junction areas and no wiring.
  Fix: the six kit cells of the sequencer's gate netlist are listed with their extracted layouts,
  which gives 0.219 pJ and a read energy of 4.04 pJ at tt (signoff sim energy, 16:03 UTC).
- **Tap implants at the array's ends.** The tap rails stopped at the outer columns' edges with
  their nsdm and psdm, so no implant enclosed the rails' ends (nsd.5a, psd.5a: 18 of each), a
  rule the kit's KLayout deck as signoff runs it does not hold. Fix: the rails' implants run on
  0.125 µm past the array's edges.
- **Header change broke DRC.** With the VDD2 header at two 0.75 µm fingers its CSUP rows hold
  two contacts 0.34 µm apart, under Magic's mcon.2 spacing. Fix: one mcon where the row is too
  short for two.

### 3.4 Power-up and power-down

- **Power-up window end.** powerup_post.py takes CLK's dip to about -0.1 V from its driver as
  still low, so the rails-together figure at ss_cold (5.75 µA in the CI run of f225b50) is the
  sample at the first CLK edge, which is coupling. The largest current before that edge is
  2.2 µA. Open: the window must end before the edge's own dip.
- **Held-state sequencer view.** bench/seq_gates_view.spice, used by the leakage and idle
  benches, lacks the routed block's port cells and clock buffers that the power-up view
  (bench/seq_gates_ports_view.spice) has, so their leakage is left out of the standby and
  active-idle figures. Open.
- **Power-up window end.** powerup_post.py takes CLK's dip to about -0.1 V from its driver as
  still low, so the rails-together figure at ss_cold (5.75 µA in the CI run of f225b50) is the
  sample at the first CLK edge, which is coupling. The largest current before that edge is
  2.2 µA. Open: the window must end before the edge's own dip.
- **Held-state sequencer view.** bench/seq_gates_view.spice, used by the leakage and idle
  benches, lacks the routed block's port cells and clock buffers that the power-up view
  (bench/seq_gates_ports_view.spice) has, so their leakage is left out of the standby and
  active-idle figures. Open.
- **Access dropped with RDY high.** In the PD rise sweep (make pd-rise-sweep, extracted core)
  PD rising 0.5 ns before CLK's rising edge drops that access at every corner while RDY is still
  high at the edge: rbs_pwr takes PD in the low phase and closes the request latch, but RDY
  falls only after the edge. No data is lost and no word line opens. Open: the datasheet asks
  for PD to be steady from 1.5 ns before a rising edge that carries an access, the nearest phase
  swept at which RDY is already low.
- **Wake-up phase.** The wakeup bench's PD phase is not the slowest one: the PD fall sweep gives
  24.9 ns at ss_cold with PD falling 8.5 ns after CLK rises, against 21.3 ns in the bench
  (make pd-fall-sweep, extracted core). Both meet 30 ns.
- **Boost driver came up boosting.** With VDD absent, the level shifter's VDD2-side default (an
  L = 16 µm PMOS gated by VSS) lost to the shifter's cross-coupled PMOS on a 100 ns VDD2 ramp,
  so GHI stayed low, CSUP followed VDD2 and 1.7 mA flowed into the absent VDD at ff_hot (block
  bench of rbs_pwr, rbs_boostdrv and one header pair, schematic, not kept). Fix: the default PMOS of the boost driver
  and of rbs_pwr's shifter are gated by VDD itself, so they are fully on while VDD is absent and
  sit 0.1 to 0.5 V below their source once it is up (0.12 µA at ff_hot, against 0.9 µA for the
  old default).
- **Switch gate's late catch-up.** Below about 0.9 V of VDD2 at ss_cold nothing in the switch
  gate driver conducts, so SWG stays near 0 V and then catches VDD2 up within tens of ns. The
  switch's ~1.3 pF of gate capacitance to VDD returns that charge into VDD: 230.5 µA at 1.26 V of
  VDD2 with the old default, 10.96 µA with the VDD-gated default (whole macro on the
  extracted core, VDD2 first, ss_cold, 1 µs ramps; signoff sim runs pu and pu2), against the
  row's 10 µA. A 200 µm² MOS capacitor from SWG to VDD2 keeps
  SWG nearer VDD2 before the driver wakes: 7.72 µA (signoff sim run pu4, extracted core; 7.72 µA
  again in the CI run of 2285875). Wake-up at ss_cold stays 21.3 ns.
- **Clock edges counted as back-flow.** The first CLK edge once VDD is up couples 40 µA into VDD
  through the input gates, and the current figure read it as VDD2 back-flow (43 µA at ff_hot, run pu2,
  extracted core).
  The figure's window now ends where the host starts the clock.
- **Transistor sequencer in the power-up bench.** With the sequencer's synthesised kit-cell
  netlist in place of the d_cosim view, both reads of row 0 after a VDD2-first power-up at
  ss_cold returned 0000 (row 15 read correctly, every word line fired once; signoff sim run pu,
  extracted core). The power-up was not the cause. Each write of row 0 is followed by a write
  of the inverse word, which the host sets 0.5 ns after CLK rises. In the synthesised netlist a
  single and4b_1 drives the enables of all 32 data latches, and at ss_cold they shut 0.61 ns
  after CLK crosses 50 % at the pins, as the next word does, so its falling bits passed into DR
  and row 0 was written 0000 twice. The routed block has what that netlist lacks: an input
  buffer on every pin, a hold-repair delay gate on each D and BM and two clock trees, and the
  flow meets its hold. Fix: the power-up benches run bench/seq_gates_ports_view.spice, the
  synthesised netlist behind the routed block's port cells. The enable then shuts 0.98 ns after
  CLK at ss_cold (0.45 ns at ff_hot), ahead of the delayed word, and both power-up benches read
  every word at both corners (signoff sim runs g2, p1, p3 and p4 in a separate clone, extracted
  core, not kept).

### 3.5 Bitline model

- **Model timing from a schematic row.** The first model took C1 from the timer and decoder
  driving a row of sixteen schematic cells with the extracted wire capacitance lumped. Its C1
  rose 35 to 40 ps early, and at sf_cold, where SAE samples on C1's ramp, the model read 20 %
  high (29 % with CS's wire added). Cause: the drawn cell's C1 node carries larger junctions
  than the schematic's and couples to its neighbours. Fix: the timing run drives the extracted
  core itself with every bitline held at VDD; the model is then within 7.7 % at every corner
  (model bench runs of 15:10 to 15:45 UTC, CI run of f225b50).

### 3.6 Model sets

- **Hold leakage on the two model sets** (`make leakage-models`, runs/leakage_models/): rbs_cell
  holding a 1 at ff_hot draws 1.017 nA from its cell supply on the combined models that signoff
  loads and 5.365 nA on the kit's ngspice library (ratio 5.3). The standby row is judged on the
  former; on the latter the macro would read about 5.5 nA a bit against the 4 nA limit.

### 3.7 Output latch and benches

- **Q keeper against its driver at sf_cold.** With the feedback inverter of the Q latch at
  L = 1 µm, its NMOS sank 43 µA against the 44 µA of the Q pull-up at sf_cold (slow PMOS, fast
  NMOS, −40 C, 1.4 V), so Q took 2.3 ns from SAE to half swing and 23 of 30 mismatch samples of
  the offset bench did not decide within 2.6 ns. Fix: keeper at L = 2 µm. Every sample decides at
  every corner (σ 11.6 to 12.1 mV), and the access at sf_cold fell from 5.32 to 3.20 ns on the
  extracted core (signoff sim runs m_sf_cold, sao_*).
- **Standby bench too slow on the drawn core.** The leakage bench ran past 100 min for 1.1 µs of
  power-down. The d_cosim view makes ngspice force its truncation tolerance to 1 and iterate its
  event-driven nodes at every time point: 32 Newton iterations a point and steps of ~50 ps in a
  circuit that does not move. Fix: the benches of a held state (leakage, idle) run the
  sequencer as its synthesised kit-cell netlist (bench/seq_gates_view.spice);
  the leakage bench now takes under 5 min at ff_hot, and the sequencer's leakage is that of the
  real gates on VDDP rather than a shadow copy beside a view whose outputs sat at VDD.

### 3.8 Power-down phases

- **Access dropped while RDY is high.** With PD rising 0.4 ns before CLK rising, power-down is
  taken in that low phase: PDA rises about 0.2 ns after the edge, RSTB clears the request
  latches before any word line opens, and RDY falls 0.8 to 0.9 ns after the edge (ss_cold and
  sf_cold). The access launched at that edge is dropped cleanly, with no word line moving and
  every word old, at ss_cold, sf_cold and ff_hot for a read and a write (`make pd-rise-sweep`,
  phase −0.5 ns, runs/dr7_pd_phase_sweep/, extracted core). RDY was still high at the edge, so
  a host that samples RDY there takes the access as done. The datasheet now asks PD to be
  steady from 1.5 ns before a CLK rising edge that carries an access, the nearest swept phase at
  which RDY is already low. Open: RDY itself does not yet announce the dropped access.
- **Wake-up bench not at the worst phase.** Wake-up shortens by 1 ns for each ns that PD falls
  later, and grows by one clock period where PDA's fall (t_rst after PD) misses the CLK falling
  edge that raises RDY. At ss_cold the step lies between PD 7.7 and 8.7 ns after CLK rising:
  15.86 ns before it, 24.86 ns after it, against 21.27 ns at the wakeup bench's 2.1 ns. At ff_hot
  the step lies between 1.6 and 2.6 ns (9.79 and 18.79 ns). Every run met 30 ns, and the worst
  over all phases is at most 1 ns above the swept one, about 25.9 ns at ss_cold (`make
  pd-fall-sweep`, runs/dr9_wake_phase_sweep/, extracted core; 21.27 ns from `signoff sim` of the
  wakeup bench at ss_cold on the same circuits). Open: the wakeup bench's PD fall moves to just
  after the ss_cold step, so that its row holds the worst phase.

## 4. First cut

- **Timer.** Minimum-inverter chains set SAE 1 ns late at ss_cold; NOR/NAND gating with a large
  final inverter and PMOS-limited stages fixed it. Precharge release and return came from one
  node; they now come from taps c4 and c14. SAE fired before the word line opened; D_sae now
  starts at the edge that raises WLEN_raw.
- **Column select.** With the driver's n-wells on VDD, its PMOS drew 9 to 20 nA a column in
  power-down at ff_hot; the wells are on VDDP.
- **Row decoder.** Word-line pull-ups gated by PDA would hold VDDP-supplied devices on backwards;
  the last WLB stage is on VDD with its input clamped by PDA.
- **Sense amplifier.** The output path through buffers after the latch was slow; a gated NAND
  drives the Q pull-up directly. The amplifier loads each bitline with 6.4 fF against 3 fF
  budgeted, kept for its offset (σ ≈ 11 mV with the 1.8 × 0.25 µm pair).
- **Boost driver.** The level shifter's default drew too much current; an L = 16 µm PMOS with a
  latching NMOS replaced it.
- **Power control.** The t_rst chain missed its window; an asymmetric chain with one weak device
  a stage gives 6.3 ns at ss_cold and 2.7 ns at ff_hot. Power-down could cancel the access just
  taken; the request latch sets only in CLK's low phase with the access closed.
- **Sequencer view.** Icarus clears a register with an asynchronous reset only on the reset's
  edge, and RSTB is low from the start, so registers stayed unknown; the view gives the model's
  RSTB one 0.1 ns pulse at the start.
- **Benches.** The first read found some Q bits already at their word from power-up and counted
  them as errors; the first read may now leave such a bit without an edge. The wake-up script
  matched clock edges by rounding and missed them; it takes the CLK crossing within 1 ns. The
  leakage bench started from a power-up ramp and had not settled; it starts at the power-down
  equilibrium. Whole-macro runs took 19 to 24 min with SPARSE; KLU takes about 6 min.
