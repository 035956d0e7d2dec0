# Read energy, attempt 3: headers, launch gates and delay chains

Runs: `signoff sim` of the energy bench at tt, 2026-12-25 04:44 UTC (build/me/en7), and
`make energy-breakdown` on the extracted core, 2026-12-25 04:51 UTC
(runs/energy_breakdown/2026-12-25-0451.md).

Changes: VDD2 header 1.5 um and VDD header 0.6 um (redrawn; DRC and LVS clean), PREB, SAE and
WLEN drivers 5/2.5 and 3/1.5 um, CLK buffer and launch NORs smaller, delay-chain PMOS 0.64 um.
A smaller sense-amplifier output stage and tail was tried in the same step: Q then rose to only
0.63 V within 2.6 ns of SAE at ss_cold (bench sa_offset) and every read at ss_cold failed, so
it was put back.

| family | pJ |
|---|---|
| sense amplifiers and Q latches | 0.955 |
| timer | 0.836 |
| boost driver | 0.633 |
| precharge | 0.325 |
| row decoder and word lines | 0.246 |
| sequencer | 0.188 |
| core | 0.157 |
| others | 0.133 |
| total | 3.473 |

Missed by 0.47 pJ, and this timing failed at sf_cold (runs/bitline_swing/attempt-3.md): with
the word-line close tap moved from x3 to x7 so that every corner reads, the energy bench gives
3.88 pJ (build/me/en8, 2026-12-25 05:08 UTC), the figure that stands. What is left is spread over the sense amplifiers (the losing latch node is
recharged from VDDP on every read), the timer's two delay chains, the boost (the header gate
lines swing 1.8 V on every read) and the bitline swing, which the word-line pulse sets
(runs/bitline_swing/). No single lever closes it with this architecture; fewer, longer-channel
delay stages and a replica-bitline timer are the candidates.
