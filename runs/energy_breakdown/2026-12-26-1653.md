# Read energy by block family, 2026-12-26 16:53 UTC

Tree: a2ced3b, with local changes in Makefile, bench/macro_post.py, bench/model_bench.py, bench/model_pass.sp, bench/replica_loop.sp, bench/sa_offset.sp, doc/datasheet.md, doc/design-notes.md, model/rbs_model.py, signoff/rinboostsram.toml, tests/cases/sa_offset_known.sp, tests/test_macro_post.py, tests/test_rbs_model.py, tests/test_sa_offset_post.py.

Command: `python3 scripts/energy_breakdown.py` running `signoff sim build/energy_breakdown/cfg.toml energy_breakdown --corner tt --out build/energy_breakdown/sim -j 1` (run folder build/energy_breakdown/sim). Corner tt (1.5 V, VDD2 1.8 V, 27 C), rbs_core as signoff/rinboostsram.toml gives it (extracted from its layout where it has one) and the other blocks as schematics, bench/energy.sp with a 0 V source on each family's rails in a copy of the top level, per read over the reads' whole clock cycles.

Energy in pJ per read. The VDDP column is counted at VDDP. The switch's row is what the periphery's current loses across the switch, drawn from VDD. A negative VDD share of the core is CSUP returning from VDD2 to VDD through the headers.

| family | VDDP | VDD | VDD2 | vseq | total |
|---|---:|---:|---:|---:|---:|
| sense amplifiers (VDDP) and Q latches (VDD) | 0.198 | 0.343 |  |  | 0.541 |
| column-select drivers, replica column's too | 0.156 |  |  |  | 0.156 |
| precharge | 0.620 |  |  |  | 0.620 |
| write drivers | 0.000 |  |  |  | 0.000 |
| timer | 0.951 |  |  |  | 0.951 |
| boost driver |  | 0.012 | 0.356 |  | 0.368 |
| row decoder and word-line drivers | 0.290 | 0.116 |  |  | 0.406 |
| replica row driver | 0.087 | 0.074 |  |  | 0.162 |
| replica bitline precharge | 0.068 |  |  |  | 0.068 |
| core (CSUP from VDD2, VDD through headers) |  | -0.873 | 1.050 |  | 0.177 |
| power switch (VDD to VDDP drop) |  | 0.008 |  |  | 0.008 |
| power control (rbs_pwr without the switch) |  | 0.027 | 0.000 |  | 0.027 |
| sequencer (gate netlist on vseq, view's kit buffers) | 0.080 |  |  | 0.220 | 0.300 |
| sum of families | | | | | 3.784 |
| bench total (VDD + VDD2 + vseq) | | | | | 3.784 |

The families sum to the bench's total within -0.000 %.
