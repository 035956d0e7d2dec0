# Read energy by block family, 2026-12-25 18:43 UTC

Tree: f225b50, with local changes in README.md, doc/datasheet.md, doc/design_review.rst, rtl.mk, runs/dr4_liberty_estimate/README.md, scripts/seq_liberty_energy.py, signoff/pending.

Command: `python3 scripts/energy_breakdown.py` running `signoff sim build/energy_breakdown/cfg.toml energy_breakdown --corner tt --out build/energy_breakdown/sim -j 1` (run folder build/energy_breakdown/sim). Corner tt (1.5 V, VDD2 1.8 V, 27 C), rbs_core as signoff/rinboostsram.toml gives it (extracted from its layout where it has one) and the other blocks as schematics, bench/energy.sp with a 0 V source on each family's rails in a copy of the top level, per read over the reads' whole clock cycles.

Energy in pJ per read. The VDDP column is counted at VDDP. The switch's row is what the periphery's current loses across the switch, drawn from VDD. A negative VDD share of the core is CSUP returning from VDD2 to VDD through the headers.

| family | VDDP | VDD | VDD2 | vseq | total |
|---|---:|---:|---:|---:|---:|
| sense amplifiers (VDDP) and Q latches (VDD) | 0.653 | 0.419 |  |  | 1.071 |
| column-select drivers | 0.104 |  |  |  | 0.104 |
| precharge | 0.643 |  |  |  | 0.643 |
| write drivers | 0.000 |  |  |  | 0.000 |
| timer | 0.849 |  |  |  | 0.849 |
| boost driver |  | 0.015 | 0.586 |  | 0.601 |
| row decoder and word-line drivers | 0.145 | 0.113 |  |  | 0.257 |
| core (CSUP from VDD2, VDD through headers) |  | -0.860 | 1.033 |  | 0.173 |
| power switch (VDD to VDDP drop) |  | 0.008 |  |  | 0.008 |
| power control (rbs_pwr without the switch) |  | 0.027 | 0.000 |  | 0.027 |
| sequencer (gate netlist on vseq, view's kit buffers) | 0.085 |  |  | 0.219 | 0.305 |
| sum of families | | | | | 4.040 |
| bench total (VDD + VDD2 + vseq) | | | | | 4.040 |

The families sum to the bench's total within +0.000 %.
