# Read energy, attempt 1: Revision 2 launch and idle-high column selects

Run: `signoff sim` of the energy bench at tt, 2026-12-25 03:19 and 03:35 UTC (build/me/en1, en3), and
`make energy-breakdown`, 2026-12-25 03:16 UTC (runs/energy_breakdown/2026-12-25-0316.md).
Schematic: the core without wire loads (en1, breakdown) and with the estimated wire loads (en3).

Changes against the first cut (6.02 pJ): ACT and BOOST from transistor gates on CLK, request in
latches, CSEN on writes only so that the column selects idle high, the word line shut from the
SAE chain before SAE.

| run | core | read_energy_pj |
|---|---|---|
| en1 | schematic, no wire loads | 4.06 |
| en3 | schematic, estimated wire loads | 3.75 |

Largest families (breakdown): sense amplifiers and Q latches 1.46, timer 0.97, boost driver
0.75 pJ. Missed (limit 3 pJ).
