# rinboostsram

rinboostsram is a 16-word × 16-bit synchronous SRAM macro on SKY130 (sky130_fd_pr nfet_01v8
and pfet_01v8) whose read raises the cell supply of its columns from VDD (1.4–1.6 V) to VDD2
(1.71–1.89 V): the dynamic column-supply 8T cell of K. Dhanumjaya et al., "Cell stability
analysis of conventional 6T dynamic 8T SRAM cell in 45nm technology" (sections 4.1 and 4.2:
construction and operation). It is a scratchpad for a duty-cycled accelerator: reads at low
VDD, a power-down pin that gates the periphery and keeps the data. Its main figure is read
access time, clock edge to latched data, at the worst corner after extraction (limit 6 ns).

Status: every block is a first-cut transistor schematic; the sequencer runs in every macro
transient through d_cosim. Nothing is drawn yet: every figure below is from the schematic
(estimated wire loads), none from an extracted layout. What is not met stands in
[signoff/pending](signoff/pending).

## Block diagram

```
              CLK RST_N PD            CE WE A[3:0] D[15:0] BM[15:0]
               |    |    |              |
   VDD ----+---+----+----+--------------|-------------------------------- always-on
           |  rbs_pwr (request latch,   |
           |  t_rst, switch VDD->VDDP)--+--> PDA (clamps, isolation, no-boost), RSTB, RDY
           |        | VDDP              v
           |        +----------> rbs_seq (request latches; d_cosim view) --> AR DR BMR
           |                          | RD WR    ^ PRE
           |                          v          |
           |    CLK ---> rbs_timer: ACT, BOOST = launch gates on CLK --> BOOST
           |             PREB WLEN CSEN WDEN SAE PRE                       v
           |                          |                    rbs_boostdrv (VDD2): GLO GHI
           |          AR, WLEN        |                                |
           |             v            v                                v
           |        rbs_rowdec --WLB[15:0]--> rbs_core: 16 x 16 rbs_cell + 16 rbs_hdr
           |                                  (CSUP of each column: VDD, or VDD2 on reads)
           |                                   BL/BLB[15:0]        CS[15:0]
           |                                     |                   ^
           |        per column: rbs_colpre, rbs_wdrv, rbs_sa ---> Q[15:0]   rbs_csdrv
   VDD2 ---+--------------------------------------------------------------- boost rail, n-wells
```

The netlists are in `netlist/` (one block a file; `rbs_macro.spice` is the top, instances only),
the sequencer in `rtl/rbs_seq.sv`, the benches in `bench/`. Pins, blocks and the ordered access
follow the architecture; doc/design_review.rst lists each review finding with its test.

## Results

Every row of the specification is run by `signoff run signoff/rinboostsram.toml` on the macro
with its **extracted core** (the drawn rbs_core, C only) and the other blocks as schematic
transistors, the sequencer in d_cosim (the leakage and idle benches, whose clock stands still,
and the power-up benches run its synthesised kit-cell netlist instead); `signoff run
signoff/core.toml` holds the drawn core DRC clean (Magic and KLayout) and LVS-matched (netgen).
The figures below come from `.ci/run` on a clean clone of commit 2285875 (2026-12-25, started
12:40 UTC), read from its run folders; "worst" names the corner. doc/datasheet.md has more, and
signoff/pending lists what is not met.

| row | limit | worst | status |
|---|---|---|---|
| Read access time, extracted array | at most 6 ns | 3.59 ns at ss_cold (3.20 at sf_cold, 1.41 at ff_hot) | met |
| Boosted-read SVNM, 30 samples | at least 180 mV | 512 mV (sf_cold, bit-cell schematic) | met |
| Boosted over unboosted SVNM, 30 samples (stretch) | at least 1.5 | 0.82 (sf_cold sample 9, bit-cell schematic) | missed (stretch; the N-curve's middle crossing is ill-conditioned there, doc/design-notes.md) |
| Write time, 20 samples | at most 2 ns | 0.96 ns (worst sample) | met |
| Wake-up to first correct read | at most 30 ns | 21.3 ns at ss_cold | met |
| Standby leakage per bit, ff_hot | at most 4 nA | 1.06 nA | met |
| Read energy per word, tt | at most 3 pJ | 3.92 pJ | missed (pending; three attempts in runs/read_energy/) |
| Model's bitline differential against the extracted transistors | at most 15 % | | not built (pending) |
| Active-idle leakage per bit, ff_hot (measured only) | | 9.42 nA | |

The other rows are in that run's spec/table.md; they are not copied here.

## Use

Two commands do all on a fresh machine (Debian with the tools below):

    make sim     # the macro's main bench: the whole macro at typical, through signoff
    make test    # everything CI runs: builds the Icarus model, the Yosys netlist and the
                 # core's GDS, checks generated files, runs the unit tests, `signoff run` on
                 # both configurations, prints signoff/pending

`.ci/run` installs what is missing and calls `make test`.

The project needs **`signoff`**, its sign-off command (`signoff help`), with ngspice 45
(d_cosim), Icarus Verilog, Yosys, OpenROAD-flow-scripts and the SKY130 kit under `$PDK_ROOT`.
Each `signoff run` ends with a verdict; **only a last line of SIGNOFF PASS
is signed off**. SIGNOFF OPEN means every failure stands in `signoff/pending`.

## Repository

- `netlist/` blocks (hand-written SPICE, the reason for each size beside the device);
  `rbs_core.spice` is generated by `scripts/gen_core.py`
- `layout/` the core's gdstk script (`make core-gds`), its picture script, the core's read bench
- `rtl/` the request latches and the output delay bounds (`rbs_seq_delays.spice`, read by the
  cosim view and by the flow's SDC); `rtl.mk` builds the Icarus model and the gate netlist
- `bench/` ngspice decks and the scripts that read their waveforms
- `flow/` the sequencer through the stock OpenROAD flow (sky130hd)
- `scripts/` generators (core, stimulus, gate netlist), the energy breakdown, the leakage model
  comparison and the gm/ID and delay sweep (`make tables`)
- `tests/` unit tests of the measurements (`tests/cases/` inputs written here, `tests/faults/`
  planted bugs, `tests/seq/` the sequencer's Icarus benches)
- `doc/` datasheet, review table (`design_review.rst`), design notes, plots
- `runs/` recorded make targets and attempts
- `signoff/` configurations (the macro, the drawn core), the copy of the locked limits, the
  pending list
