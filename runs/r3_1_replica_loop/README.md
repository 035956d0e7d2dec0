# Replica read loop before the replica column was drawn

The replica loop was run on the schematic core before the replica column was drawn, at tt,
ff_hot and sf_cold, with `signoff sim signoff/rinboostsram.toml replica_loop --corner CORNER
--schematic` (2026-12-25, 22:55 to 23:05 UTC). The deck was bench/replica_loop.sp as committed
in f6319f4: a read of row 15 after writes of rows 0 and 15, with the drawn core's wiring added
as estimated loads (12 fF on each bitline and on RBL, 24 fF on each word line, 31 fF on each
CS, 6 fF on RWLB), since the schematic core carries none. Figures are from the schematic.

## 1. First loop (netlists of f283abf)

TRIP was two gates after the detector and SAE two inverters after TRIP; the replica row was a
copy of a decoder row behind ENB.

| corner | WLEN width (ns) | far C1 above 0.5 V (ns) | far differential at SAE (mV) | largest swing (V) |
|---|---|---|---|---|
| tt | 0.80 | 0.76 | 1318 | 1.51 |

The bitlines bottomed out before SAE. Each stage after the trip let the real bitline fall about
0.2 V (3.6 V/ns at tt).

## 2. SAE from the detector, replica row in one stage (netlists of f6319f4)

SAE was taken from the detector's output through one OAI gate, and RWLB from one NAND on WLEN,
RD and TRIPB. The detector PMOS was still 1.5 um, and WLEN's TRIPB pull-up and pull-down were at
1.26 and 1.5 um.

| corner | WLEN width (ns) | far C1 above 0.5 V (ns) | trip after WLEN (ns) | far differential at SAE (mV) | largest swing (V) |
|---|---|---|---|---|---|
| tt | 0.70 | 0.65 | 0.44 | 405 | 1.50 |
| ff_hot | 0.50 | 0.47 | 0.30 | 371 | 1.59 |
| sf_cold | 1.16 | 0.90 | 0.79 | 437 | 1.42 |

The differential at SAE tracks over the three corners (371 to 437 mV), which a fixed gate count
did not do (Revision 2: 227 to 916 mV). The word line stays open for the whole trip and close,
so the bitlines still swing fully. The same figures at every corner on the extracted core come
from the replica_loop bench in CI.
