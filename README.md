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

From the run R1 of `signoff run signoff/rinboostsram.toml` (2026-12-24 23:43 to 2026-12-25
00:10 UTC; its spec/table.md), which CI's runs on clean clones of commits 5218cfc and 36a885a
(`.ci/run`, 2026-12-25 00:21 and 00:46 UTC, 26 and 23 min, SIGNOFF OPEN) repeated figure for
figure: **every figure is from the schematic** (transistors with
estimated wire loads; no layout is extracted yet, although the access-time row is specified on
the extracted array). "where" is the corner (and mismatch sample) of the worst value; rows whose
value is the same at every corner name tt. Measured-only rows (unboosted SVNM, SINM, WTV, WTI,
the sequencer's energy) are in the datasheet.

| row | limit | worst | where | range over corners | status |
|---|---|---|---|---|---|
| Read access time, clock edge to latched data, extracted array | at most 6 ns | 6.2249 ns | ss_cold | 4.6614 to 6.2249 | missed on the schematic |
| Boosted-read SVNM, minimum over mismatch, bit cell schematic | at least 180 mV | 512.17 mV | sf_cold sample 23 | 512.17 to 748.77 | met on the schematic |
| Write completes after word-line assertion, under mismatch | at most 2 ns | 0.5926 ns | sf_cold sample 19 | 0.173 to 0.5926 | met on the schematic |
| Standby leakage per bit from VDD and VDD2 together, power-down | at most 4 nA | 1.057 nA | ff_hot |  | met on the schematic |
| Power-down release to first correct read, data retained | at most 30 ns | 23.867 ns | ss_cold | 12.414 to 23.867 | met on the schematic |
| Read energy per word from VDD and VDD2 | at most 3 pJ | 6.016 pJ | tt |  | missed on the schematic |
| Model's bitline differential at sense enable against the extracted transistors | at most 15 % |  |  |  | not measured |
| Checkerboard and inverse written and read on nearest and farthest rows, typical | at most 0 | 0 | tt |  | met on the schematic |
| Checkerboard and inverse written and read on nearest and farthest rows | at most 0 | 0 | tt |  | met on the schematic |
| Sequencer's self-checking bench against its reference model | at most 0 | 0 | tt |  | met |
| Sequencer outputs unknown after reset | at most 0 | 0 | tt |  | met |
| Sequencer setup slack, worst of slow and fast corners | at least 0 ns | 0 ns | tt |  | met |
| Sequencer hold slack, worst of slow and fast corners | at least 0 ns | 0.069 ns | tt |  | met |
| Sequencer routing violations | at most 0 | 0 | tt |  | met |
| Read access time, stretch | at most 4 ns | 6.2249 ns | ss_cold | 4.6614 to 6.2249 | missed on the schematic (stretch) |
| Boosted SVNM over unboosted SVNM, stretch | at least 1.5 | 0.8153 | sf_cold sample 9 | 0.8153 to 1.7442 | missed on the schematic (stretch) |
| Accesses without exactly one word-line pulse (DR-1) | at most 0 | 0 | tt |  | met on the schematic |
| Reads without exactly one SAE pulse, writes with any (DR-1) | at most 0 | 0 | tt |  | met on the schematic |
| Precharge on while any recorded C1 > 0.3 V (DR-2) | at most 0 ns | 0 ns | tt |  | met on the schematic |
| WDEN high while precharge is on (DR-2) | at most 0 ns | 0 ns | tt |  | met on the schematic |
| Largest \|BL-BLB\| as the selected WLB crosses 50 %, reads (DR-3) | at most 5 mV | 0.44 mV | fs_hot | 0.01 to 0.44 | met on the schematic |
| Smallest \|BL-BLB\| at SAE over every bit read (DR-3; review case: SA offset budget) | at least 120 mV | 441.89 mV | fs_hot | 441.89 to 562.42 | met on the schematic |
| Written cells that do not hold the new value after the word line closes | at most 0 | 0 | tt |  | met on the schematic |
| Highest recorded C1 (rows 0 and 15, every column) while PD is high (DR-7) | at most 0.1 V | 0.0002 V | tt | 0.0001 to 0.0002 | met on the schematic |
| Words read wrong, or missing, around a power-down and wake-up (DR-7, DR-9) | at most 0 | 0 | tt |  | met on the schematic |
| VDDP as PD falls: the wake-up starts from a discharged periphery (DR-10) | at most 0.1 V | -0.0025 V | ss_cold | -0.008 to -0.0025 | met on the schematic |
| Change of the standby current from a window to one 10x later (DR-10) | at most 2 % | 0 % | ff_hot |  | met on the schematic |
| Worst distance from a rail of an always-on input fed from VDDP, power-down (DR-8) | at most 50 mV | 0 mV | ff_hot |  | met on the schematic |

Three rows are missed and stand in signoff/pending: access time at ss_cold (6.22 ns), read
energy (6.02 pJ), and the model row (no model yet).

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
