# Read energy, attempt 6: a lighter replica row

Runs: `make energy-breakdown` at tt, 2026-12-26 00:49 UTC (runs/energy_breakdown/2026-12-26-0049.md,
tree a4270c6 with the change below), and the macro bench at all five corners on the same tree
(build/mi, not kept).

Change: the replica row gate and its driver at half their widths (stack 4.0, 4.0 and 3.0 um,
driver 3.0/1.5 um), since RWLB carries about a third of a word line's load, and ENB's TRIPB
pull-up from 6.0 to 2.0 um.

| family | attempt 5 (pJ) | attempt 6 (pJ) |
|---|---|---|
| replica row driver | 0.167 | 0.127 |
| precharge | 0.699 | 0.835 |
| total | 3.919 | 3.997 |

The replica row's own energy fell by 0.04 pJ, but RWLB lost its lead on the far word line: the
differential at SAE rose to 333 to 521 mV over the five corners and the swing to 1.10 to 1.24 V,
and the precharge took 0.14 pJ more. The change was taken back. The replica's lead, not its
size, sets most of the read energy through the swing.
