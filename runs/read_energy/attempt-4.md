# Read energy, attempt 4: the replica read loop, first integration

Runs: `signoff sim signoff/rinboostsram.toml energy --corner tt` on the extracted core,
2026-12-25 23:16 UTC, and `make energy-breakdown`, 2026-12-25 23:40 UTC
(runs/energy_breakdown/2026-12-25-2340.md, tree 2f7cfa6).

Changes: the read's word line timed by the replica column (k = 4, replica row of one NAND on
WLEN, SAE from the detector), WLEN moved into the row gate, the fifteen-stage read chain
removed, rbs_wires and the decoder's own wiring in every whole-macro bench. The sense amplifier,
boost driver, delay chain and precharge were at their Revision 2 sizes.

| family | pJ |
|---|---|
| sense amplifiers and Q latches | 1.153 |
| timer | 0.910 |
| precharge | 0.702 |
| boost driver | 0.622 |
| row decoder and word lines | 0.385 |
| sequencer | 0.300 |
| core | 0.189 |
| column-select drivers | 0.132 |
| replica row and RBL precharge | 0.107 |
| others | 0.042 |
| total | 4.542 |

Missed by 1.54 pJ, worse than Revision 2's 4.04 pJ. The far cell stayed open 0.69 ns at tt
(bench replica_loop), since the word line was shut through the detector, the trip latch, WLEN,
ENB, the row gate and the WLB driver, so the bitlines swung 1.27 to 1.5 V; the wire loads and
the heavier enable line added to the timer and the decoder.
