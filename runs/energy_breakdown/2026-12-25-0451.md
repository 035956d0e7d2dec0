# Read energy by block family, 2026-12-25 04:51 UTC

Tree: cc5f51d, with local changes in .ci/run, .gitignore, Makefile, bench/energy.sp, bench/leakage.sp, bench/leakage_post.py, bench/macro.sp, bench/macro_post.py, bench/wakeup.sp, bench/wakeup_post.py, bench/write.sp, docs/datasheet.md -> doc/datasheet.md, docs/design-notes.md -> doc/design-notes.md, docs/device_tables.csv -> doc/device_tables.csv, docs/fo4_delays.csv -> doc/fo4_delays.csv, docs/gmid.png -> doc/gmid.png, docs/ncurve.png -> doc/ncurve.png, docs/read.png -> doc/read.png, docs/review.md -> doc/review.md, flow/config.mk, flow/rbs_seq.sdc, netlist/rbs_boostdrv.spice, netlist/rbs_cell.spice, netlist/rbs_colpre.spice, netlist/rbs_core.spice, netlist/rbs_csdrv.spice, netlist/rbs_hdr.spice, netlist/rbs_macro.spice, netlist/rbs_pwr.spice, netlist/rbs_sa.spice, netlist/rbs_seq.spice, netlist/rbs_timer.spice, requirements.txt, rtl/rbs_seq.sv, rtl/rbs_seq_delays.spice, scripts/gen_core.py, scripts/gen_stim.py, scripts/plots.py, scripts/sweep_devices.py, signoff/rinboostsram.toml, tests/cases/energy_stim.spice, tests/cases/macro_stim.spice, tests/cases/wakeup_stim.spice, tests/seq/rbs_seq_ref.sv, tests/seq/tb_rbs_seq.sv, tests/seq/tb_rbs_seq_reset.sv, tests/test_leakage_post.py, tests/test_macro_post.py, tests/test_wakeup_post.py.

Command: `python3 scripts/energy_breakdown.py` running `signoff sim build/energy_breakdown/cfg.toml energy_breakdown --corner tt --out build/energy_breakdown/sim -j 1` (run folder build/energy_breakdown/sim). Corner tt (1.5 V, VDD2 1.8 V, 27 C), rbs_core extracted from its layout (C only), the other blocks schematic, bench/energy.sp with a 0 V source on each family's rails in a copy of the top level, per read over the reads' whole clock cycles.

Energy in pJ per read. The VDDP column is counted at VDDP. The switch's row is what the periphery's current loses across the switch, drawn from VDD. A negative VDD share of the core is CSUP returning from VDD2 to VDD through the headers.

| family | VDDP | VDD | VDD2 | vseq | total |
|---|---:|---:|---:|---:|---:|
| sense amplifiers (VDDP) and Q latches (VDD) | 0.609 | 0.346 |  |  | 0.955 |
| column-select drivers | 0.088 |  |  |  | 0.088 |
| precharge | 0.325 |  |  |  | 0.325 |
| write drivers | 0.000 |  |  |  | 0.000 |
| timer | 0.836 |  |  |  | 0.836 |
| boost driver |  | 0.015 | 0.618 |  | 0.633 |
| row decoder and word-line drivers | 0.142 | 0.104 |  |  | 0.246 |
| core (CSUP from VDD2, VDD through headers) |  | -0.779 | 0.936 |  | 0.157 |
| power switch (VDD to VDDP drop) |  | 0.006 |  |  | 0.006 |
| power control (rbs_pwr without the switch) |  | 0.027 | 0.012 |  | 0.039 |
| sequencer (gate netlist on vseq, view's kit buffers) | 0.084 |  |  | 0.103 | 0.188 |
| sum of families | | | | | 3.473 |
| bench total (VDD + VDD2 + vseq) | | | | | 3.473 |

The families sum to the bench's total within -0.000 %.
