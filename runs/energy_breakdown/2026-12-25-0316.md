# Read energy by block family, 2026-12-25 03:16 UTC

Tree: cc5f51d, with local changes in .gitignore, bench/energy.sp, bench/macro.sp, bench/macro_post.py, flow/rbs_seq.sdc, netlist/rbs_cell.spice, netlist/rbs_core.spice, netlist/rbs_csdrv.spice, netlist/rbs_macro.spice, netlist/rbs_pwr.spice, netlist/rbs_seq.spice, netlist/rbs_timer.spice, requirements.txt, rtl/rbs_seq.sv, rtl/rbs_seq_delays.spice, scripts/gen_core.py, scripts/gen_stim.py, signoff/rinboostsram.toml, tests/cases/energy_stim.spice, tests/cases/macro_stim.spice, tests/cases/wakeup_stim.spice, tests/seq/rbs_seq_ref.sv, tests/seq/tb_rbs_seq.sv, tests/seq/tb_rbs_seq_reset.sv, tests/test_macro_post.py.

Command: `python3 scripts/energy_breakdown.py` running `signoff sim build/energy_breakdown/cfg.toml energy_breakdown --corner tt --out build/energy_breakdown/sim -j 1` (run folder build/energy_breakdown/sim). Corner tt (1.5 V, VDD2 1.8 V, 27 C), schematic, rbs_core without its estimated wire loads (the interim netlist of that hour), bench/energy.sp with a 0 V source on each family's rails in a copy of the top level, per read over the reads' whole clock cycles.

Energy in pJ per read. The VDDP column is counted at VDDP. The switch's row is what the periphery's current loses across the switch, drawn from VDD. A negative VDD share of the core is CSUP returning from VDD2 to VDD through the headers.

| family | VDDP | VDD | VDD2 | vseq | total |
|---|---:|---:|---:|---:|---:|
| sense amplifiers (VDDP) and Q latches (VDD) | 1.001 | 0.457 |  |  | 1.458 |
| column-select drivers | 0.054 |  |  |  | 0.054 |
| precharge | 0.282 |  |  |  | 0.282 |
| write drivers | 0.000 |  |  |  | 0.000 |
| timer | 0.968 |  |  |  | 0.968 |
| boost driver |  | 0.015 | 0.732 |  | 0.747 |
| row decoder and word-line drivers | 0.137 | 0.052 |  |  | 0.189 |
| core (CSUP from VDD2, VDD through headers) |  | -0.486 | 0.583 |  | 0.097 |
| power switch (VDD to VDDP drop) |  | 0.014 |  |  | 0.014 |
| power control (rbs_pwr without the switch) |  | 0.027 | 0.012 |  | 0.039 |
| sequencer (gate netlist on vseq, view's kit buffers) | 0.084 |  |  | 0.129 | 0.213 |
| sum of families | | | | | 4.061 |
| bench total (VDD + VDD2 + vseq) | | | | | 4.061 |

The families sum to the bench's total within -0.000 %.
