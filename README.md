# rinboostsram

rinboostsram is a 16-word × 16-bit synchronous SRAM macro on SKY130 (sky130_fd_pr nfet_01v8
and pfet_01v8). A read raises the cell supply of its columns from VDD (1.4 to 1.6 V) to VDD2
(1.71 to 1.89 V), after the dynamic column-supply 8T cell of "Cell stability analysis of
conventional 6T dynamic 8T SRAM cell in 45nm technology" (sections 4.1 and 4.2). The macro is a
scratchpad for a duty-cycled accelerator, with fast reads at low VDD and a power-down pin that
gates the periphery and keeps the data. Its main figure is the read access time from clock edge
to latched data at the worst corner after extraction, limited to 6 ns. A replica bitline beside
the row decoder times each read's word line, after Amrutur and Horowitz, "A replica technique
for wordline and sense control in low-power SRAMs" (IEEE JSSC, 1998), and the sense amplifiers
fire once the replica row has shut, so that each sense latch starts from its bitlines' whole
split.

The core (16 × 16 cells, the replica column and their 17 column headers) is drawn and extracted
into every whole-macro bench. The other blocks are transistor schematics with estimated wire
loads (netlist/rbs_wires.spice), and the sequencer's request latches run in every macro
transient through d_cosim. What is not met stands in [signoff/pending](signoff/pending).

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
           |             RBL detectors: TRIPB RDC  <---- RBL ---+  rbs_boostdrv (VDD2): GLO GHI
           |             SAE after RWLB is back high  <-- RWLB  |              |
           |          AR, WLEN, TRIPB, RDC    |                 |              |
           |             v                    v                 |              v
           |        rbs_rowdec --WLB[15:0]--> rbs_core: 16 x 16 rbs_cell, replica column
           |        rbs_rrow   --RWLB------>  (8 rbs_rcell on RWLB), 17 rbs_hdr
           |                                  (CSUP of each column: VDD, or VDD2 on reads)
           |                                   BL/BLB[15:0]        CS[15:0], RCS
           |                                     |                   ^
           |        per column: rbs_colpre, rbs_wdrv, rbs_sa ---> Q[15:0]   rbs_csdrv
   VDD2 ---+--------------------------------------------------------------- boost rail, n-wells
```

The netlists are in `netlist/` (one block a file, with `rbs_macro.spice` as the top level,
instances only), the sequencer in `rtl/rbs_seq.sv` and the benches in `bench/`. The datasheet
(doc/datasheet.md) gives the pins and the order of an access, and doc/design_review.rst lists
each review finding with the test that covers it.

## Results

Every row of the specification is run by `signoff run signoff/rinboostsram.toml` on the macro
with its extracted core (the drawn rbs_core, C only) and the other blocks as schematic
transistors. The sequencer runs in d_cosim, with its synthesised kit-cell netlist beside it in the
energy bench; the leakage, idle and power-up benches run the kit-cell netlist alone. `signoff
run signoff/core.toml` holds the drawn core clean in DRC (Magic and KLayout) and matched in LVS (netgen).

The figures below come from `.ci/run` on a clean clone of commit 6313f5b (2026-12-26, 16:59 to
18:28 UTC), read from its run folders, the same run as the datasheet's. That run ended in SIGNOFF
FAIL on two pending rows under which nothing failed any more and on the dead-SAE fault, whose
macro post stopped on the read without SAE; both were mended after it. "Worst" is over every
corner and mismatch sample of the row.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| read access time | at most 6 ns | 4.47 ns | ss_cold | extracted core | met |
| read access time, stretch | at most 4 ns | 4.47 ns | ss_cold | extracted core | missed |
| boosted-read SVNM, 30 samples | at least 180 mV | 512 mV | sf_cold, sample 23 | bit-cell schematic | met |
| boosted over unboosted SVNM, 30 samples, stretch | at least 1.5 | 0.82 | sf_cold, sample 9 | bit-cell schematic | missed |
| write time, 20 samples | at most 2 ns | 0.95 ns | sf_cold, sample 8 | column schematic | met |
| wake-up to first correct read, PD falling 2.1 ns after CLK rises | at most 30 ns | 22.2 ns | ss_cold | extracted core | met at that phase |
| standby leakage per bit | at most 4 nA | 1.14 nA | ff_hot | extracted core | met |
| read energy per word | at most 3 pJ | 3.78 pJ | tt | extracted core | missed, pending |
| model's bitline differential against the extracted core | at most 15 % | 11.24 % | sf_cold | model against extracted core | met |
| checkerboard errors, without mismatch | 0 | 0 | every corner | extracted core | met |
| words read wrong under mismatch, two samples a corner (project row) | 0 | 0 | every corner | extracted core | met |
| smallest split on the sense latch's nodes at SAE under mismatch (project row) | at least 90 mV | 126 mV | sf_cold, sample 1 | extracted core | met |
| read bitline swing (project row) | at most 0.5 V | 0.87 V | ss_cold | extracted core | missed, pending |
| smallest differential at SAE, without mismatch (project row) | at least 120 mV | 578 mV | ff_hot | extracted core | met |
| access time budget for energy (project row) | at most 5.0 ns | 4.47 ns | ss_cold | extracted core | met |
| power-up, rails together, errors (project row) | 0 | 0 | ss_cold and ff_hot | extracted core | met |
| power-up, current into VDD (project rows) | at most 10 µA | 20.9 µA | ss_cold, rails together | extracted core | missed, pending |
| active-idle leakage per bit, measured only | | 13.4 nA | ff_hot | extracted core | |
| core area, reported | | 5437 µm² | | drawn layout | |

The sense amplifiers fire once the replica row has shut, so the access misses the 4 ns stretch
at ss_cold and stays inside the project's 5.0 ns row. The reads under mismatch run on the read
path with the power switch, rows 0 and 15, and every device under the kit's mismatch (bench
mismatch_read). At sf_cold a slow cell whose C1 rises only to 1.0 V sets the smallest split, on
the bitlines as on the latch.

The wake-up figure is one phase's, PD falling 2.1 ns after a rising edge of CLK. PD falling at
the rising edge itself takes longer at ss_cold. The bound is the PD fall sweep, 24.9 ns over ten
phases. That sweep and the PD rise sweep (make pd-fall-sweep, make pd-rise-sweep;
runs/dr9_wake_phase_sweep/ and runs/dr7_pd_phase_sweep/) were run on the circuits before the
replica (90 runs, no failure) and not again since.

doc/datasheet.md gives every row with its typical figure, the project's own rows and the run
behind each figure.

## Use

The commands below run on a fresh machine (Debian with the tools listed after them).

    make sim     # the macro's main bench: the whole macro at typical, through signoff
    make test    # everything CI runs: builds the Icarus model, the Yosys netlist and the
                 # core's GDS, checks generated files, runs the unit tests, `signoff run` on
                 # both configurations with each bench run's wall time, prints signoff/pending
    make plots   # datasheet plots from the run folders that make test leaves in build/

`.ci/run` installs what is missing and calls `make test`, which took about 90 minutes on an
8-core machine in the CI run of 6313f5b.

`make sim` takes about 13 minutes. It prints the macro bench's figures at tt (errors, access
time, the differential at SAE, the bitline swing and the rest) and one line for each row of that
bench. `signoff sim` exits non-zero when any row misses at tt, and the project's bitline-swing
row (at most 0.5 V) misses there at about 0.7 V, so `make sim` then prints the keys of
signoff/pending and ends in make's error. A missed row whose key is not in that list is a real
failure.

The project needs **`signoff`**, its sign-off command (`signoff help`), with ngspice 45
(d_cosim), Icarus Verilog, Yosys, OpenROAD-flow-scripts and the SKY130 kit under `$PDK_ROOT`.
Each `signoff run` ends with a verdict, and **only a last line of SIGNOFF PASS is signed off**.
SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## Repository

- `netlist/` blocks (hand-written SPICE, the reason for each size beside the device), with
  `rbs_core.spice` generated by `scripts/gen_core.py`, and the periphery's estimated wire loads
  (`rbs_wires.spice`)
- `layout/` the core's gdstk script (`make core-gds`), its picture script, the core's read bench
- `rtl/` the request latches, and the output delay bounds and PRE's latency
  (`rbs_seq_delays.spice`, read by the cosim view and by the flow's SDC), built by `rtl.mk` into
  the Icarus model and the gate netlist
- `bench/` ngspice decks and the scripts that read their waveforms, with the model's command
  bench (`model_bench.py`)
- `model/` the bitline and bit-error model (`rbs_model.py`)
- `flow/` the sequencer through the stock OpenROAD flow (sky130hd)
- `scripts/` generators (core, stimulus, gate netlist, the array decks of the model and
  mismatch benches), the energy breakdown, the leakage model comparison, the sequencer's Liberty
  energy estimate, the gm/ID and delay sweep (`make tables`), the datasheet plots (`make plots`)
  and the bench wall times that `make test` prints
- `tests/` unit tests of the measurements (`tests/cases/` inputs written here, `tests/faults/`
  planted bugs, `tests/seq/` the sequencer's Icarus benches)
- `doc/` datasheet, review table (`design_review.rst`), design notes, plots
- `runs/` recorded make targets and attempts
- `signoff/` configurations (the macro, the drawn core), the copy of the locked limits, the
  pending list
