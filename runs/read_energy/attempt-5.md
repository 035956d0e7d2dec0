# Read energy, attempt 5: every block family towards its floor

Runs: `make energy-breakdown` on the extracted core at tt, 2026-12-26 00:32 UTC
(runs/energy_breakdown/2026-12-26-0032.md, tree 9229bb4), and the macro bench at all five corners
on the same tree and on a4270c6.

Changes since attempt 4:
- replica column at k = 8 with four drivers on RCS, the replica row a decoder row's gate with its
  enable device next to its output, so that RWLB leads the far word line by about the detector's
  and SAE's delay
- a second detector (RDC) that pulls the selected row gate down directly, ENB with TRIPB, WLB
  drivers' pull-up at 6.0 um: the far cell is open 0.24 to 0.57 ns and the bitlines swing 0.80
  to 0.99 V (1.27 to 1.5 V before)
- sense amplifier and Q latch: minimum keeper cut while Q is driven, SAE in the Q latch's
  stacks, no SAEB gating and no tail pull-up
- boost driver: plain VDD2 inverter as level shifter, no pull-ups fighting in the drivers
- delay chain: eight minimum-width stages with one long-channel device a tap
- precharge pull-ups 0.55 um, equaliser 0.42 um

| family | attempt 4 (pJ) | attempt 5 (pJ) | budget (pJ) |
|---|---|---|---|
| sense amplifiers and Q latches | 1.153 | 0.587 | 0.55 |
| timer | 0.910 | 0.944 | 0.45 |
| precharge | 0.702 | 0.699 | 0.35 |
| boost driver | 0.622 | 0.368 | 0.45 |
| row decoder and word lines, replica row | 0.436 | 0.575 | 0.28 |
| sequencer | 0.300 | 0.300 | 0.35 |
| core | 0.189 | 0.181 | 0.20 |
| column-select drivers | 0.132 | 0.156 | 0.09 |
| replica bitline precharge | 0.056 | 0.068 | in the core's line |
| power switch and control | 0.042 | 0.039 | 0.03 |
| total | 4.542 | 3.919 | 2.90 |

With the SAE driver at 14 um the differential at SAE was 127 mV at ff_hot; the design keeps it
at 13 um (tree a4270c6: 133 to 284 mV over the five corners), whose breakdown is in the
closing record of the row (signoff/pending).

Missed by 0.92 pJ. Three lines are far above their floors:
- the timer (0.94 against 0.45): SAE now carries 16 amplifiers of 5.8 fF each and its wire
  (about 100 fF, 0.23 pJ), its driver is 13 um so that SAE rises within the bitline's split, and
  the replica loop adds the detectors, the trip latch and RDC's seventeen gates
- the precharge (0.70 against 0.35): a 0.85 V swing at tt on about 24 fF a line, and the sense
  amplifier's tail now draws its charge through the bitlines (about 0.17 pJ)
- the decoder and replica row (0.58 against 0.28): WLB drivers and the enable line sized for the
  close, the replica row sized to lead, and the addresses' predecode lines with their wire
