# Read energy by block family, 2026-12-25 23:40 UTC

Tree: 2f7cfa6.

Command: `python3 scripts/energy_breakdown.py` running `signoff sim build/energy_breakdown/cfg.toml energy_breakdown --corner tt --out build/energy_breakdown/sim -j 1` (run folder build/energy_breakdown/sim). Corner tt (1.5 V, VDD2 1.8 V, 27 C), rbs_core as signoff/rinboostsram.toml gives it (extracted from its layout where it has one) and the other blocks as schematics, bench/energy.sp with a 0 V source on each family's rails in a copy of the top level, per read over the reads' whole clock cycles.

Energy in pJ per read. The VDDP column is counted at VDDP. The switch's row is what the periphery's current loses across the switch, drawn from VDD. A negative VDD share of the core is CSUP returning from VDD2 to VDD through the headers.

| family | VDDP | VDD | VDD2 | vseq | total |
|---|---:|---:|---:|---:|---:|
| sense amplifiers (VDDP) and Q latches (VDD) | 0.690 | 0.463 |  |  | 1.153 |
| column-select drivers, replica column's too | 0.132 |  |  |  | 0.132 |
| precharge | 0.702 |  |  |  | 0.702 |
| write drivers | 0.000 |  |  |  | 0.000 |
| timer | 0.910 |  |  |  | 0.910 |
| boost driver |  | 0.015 | 0.607 |  | 0.622 |
| row decoder and word-line drivers | 0.267 | 0.118 |  |  | 0.385 |
| replica row driver |  | 0.051 |  |  | 0.051 |
| replica bitline precharge | 0.056 |  |  |  | 0.056 |
| core (CSUP from VDD2, VDD through headers) |  | -0.936 | 1.125 |  | 0.189 |
| power switch (VDD to VDDP drop) |  | 0.015 |  |  | 0.015 |
| power control (rbs_pwr without the switch) |  | 0.027 | 0.000 |  | 0.027 |
| sequencer (gate netlist on vseq, view's kit buffers) | 0.080 |  |  | 0.219 | 0.300 |
| sum of families | | | | | 4.542 |
| bench total (VDD + VDD2 + vseq) | | | | | 4.542 |

The families sum to the bench's total within -0.000 %.
