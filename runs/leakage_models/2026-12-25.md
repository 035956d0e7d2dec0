# rbs_cell hold leakage on two model sets, 2026-12-25 03:37 UTC

One rbs_cell (schematic, netlist/rbs_cell.spice) holding a 1, WLB, CS, both bitlines and the cell supply at VDD, n-well at VDD2; corner ff_hot (ff, 85 C, VDD 1.6 V, VDD2 1.89 V). Currents are averaged over 360-400 ns of a transient started from the set latch.

| model set | command | cell supply (nA) | n-well (nA) | CS (nA) | bitlines (nA) | change 40-80 to 360-400 ns (%) |
|---|---|---:|---:|---:|---:|---:|
| combined (signoff) | `signoff sim build/energy/leakage_models/cfg.toml leakage_models --corner ff_hot --out build/energy/leakage_models/signoff -j 1` | 1.017 | 0.008 | 0.005 | 0.013 | 0.000 |
| kit ngspice library, .lib ff | `ngspice -b run.sp (in build/energy/leakage_models/plain)` | 5.365 | 0.007 | 0.016 | 0.021 | 0.000 |

The kit's ngspice library gives 5.28 times the cell-supply current of the combined models that signoff loads.
