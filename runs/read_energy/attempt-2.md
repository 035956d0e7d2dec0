# Read energy, attempt 2: smaller output stage, precharge, drivers and VDD2 header

Runs: `signoff sim` of the energy bench at tt, 2026-12-25 04:03 and 04:25 UTC (build/me/en5 on
the schematic with estimated wire loads, build/me/en6 on the extracted core), and
`make energy-breakdown` on the extracted core, 2026-12-25 04:32 UTC
(runs/energy_breakdown/2026-12-25-0432.md).

Changes: sense-amplifier output gating and Q driver smaller, precharge pull-ups 0.84 um and
equaliser 1.0 um, PREB and SAE drivers 6/3 um, VDD2 header 4 to 2.5 um, boost line drivers
smaller.

| run | core | read_energy_pj |
|---|---|---|
| en5 | schematic, estimated wire loads | 3.04 |
| en6 | extracted | 3.61 |

The drawn core carries more capacitance than the estimate (word line 22 fF, bitlines 15.7 fF,
CSUP and the header gate lines), which costs 0.57 pJ. Missed.
