# Read energy by block family, 2026-12-25 02:59 UTC

Command: `python3 scripts/energy_breakdown.py` running `signoff sim build/energy_breakdown/cfg.toml energy_breakdown --corner tt --out build/energy_breakdown/sim -j 1` (run folder build/energy_breakdown/sim). Corner tt (1.5 V, VDD2 1.8 V, 27 C), schematic with estimated wire loads, bench/energy.sp with a 0 V source on each family's rails in a copy of the top level, per read over the reads' whole clock cycles.

Energy in pJ per read. A VDDP column is charged at VDDP. rbs_pwr's VDD column carries the whole periphery's current through the switch, and its VDDP column is that current delivered (negative).

| family | VDDP | VDD | VDD2 | vseq | total |
|---|---:|---:|---:|---:|---:|
| sense amplifiers (VDDP) and Q latches (VDD) | 0.974 | 0.444 |  |  | 1.418 |
| column-select drivers | 1.131 | 0.000 |  |  | 1.131 |
| precharge | 0.725 |  |  |  | 0.725 |
| write drivers | 0.000 |  |  |  | 0.000 |
| timer | 1.002 |  |  |  | 1.002 |
| boost driver |  | 0.015 | 0.785 |  | 0.801 |
| row decoder and word-line drivers | 0.161 | 0.075 |  |  | 0.236 |
| core (CSUP from VDD2, VDD through headers) |  | -0.501 | 0.649 |  | 0.148 |
| power switch (VDD to VDDP drop) |  |  |  |  | 0.044 |
| power control (rbs_pwr) without the switch drop | -4.166 | 4.237 | 0.012 |  | 0.039 |
| sequencer (gate netlist on vseq, view's kit buffers) | 0.173 |  |  | 0.331 | 0.504 |
| sum of families | | | | | 6.048 |
| bench total (VDD + VDD2 + vseq) | | | | | 6.048 |

The families sum to the bench's total within -0.000 %.

Tree: the first cut (cc5f51d) with only netlist/rbs_cell.spice changed (P3 at L = 0.25). This
record was written by an earlier form of the script, whose rbs_pwr row still held the periphery's
current passed through the switch; its total is the same. The run folder has since been reused.
