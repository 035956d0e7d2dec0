# Crossings, once outside CI

Runs of 2026-12-25 05:25 to 05:35 UTC on the tree of commit 5cfc240 (Revision 2, drawn core).

Commands:

    signoff sim signoff/rinboostsram.toml ncurve write sa_offset --corner ff_hot \
        --at vdd=1.4 --at vdd2=1.71 --samples 5 -j 2
    signoff sim CORE_CROSS core_read --corner ss_cold_lowc,ff_hot_highc,ff_hot_lowv -j 2

CORE_CROSS is signoff/core.toml with three more corners: ss_cold_lowc (ss, -40 C, 1.4 V, res
and cap low), ff_hot_highc (ff, 85 C, 1.6 V, res and cap high) and ff_hot_lowv (ff, 85 C,
1.4 V, VDD2 1.71 V, res and cap low). Slow and cold is the ss_cold corner of every CI run.

## Fast and hot at low supply (ff, 85 C, VDD 1.4 V, VDD2 1.71 V), 5 mismatch samples

| block | bench | figure | value | limit |
|---|---|---|---|---|
| rbs_cell | ncurve | boosted SVNM | 637.9 to 673.9 mV | at least 180 mV |
| rbs_cell | ncurve | boosted over unboosted SVNM | 1.21 to 1.25 | stretch 1.5 (missed, as at every corner) |
| write column | write | write time | 0.323 to 0.342 ns | at most 2 ns |
| write column | write | cells not holding the new value | 0 | 0 |
| rbs_sa | sa_offset | offset sigma | 11.0 mV (5 samples) | at most 15 mV |

## Transistor corners against the opposite parasitic corner (extracted core)

| corner | dv_far_mv | C1 delay (ps) | limit |
|---|---|---|---|
| ss_cold_lowc | 357.0 | 390 | at least 120 mV |
| ff_hot_highc | 1316.2 | 123 | at least 120 mV |
| ff_hot_lowv | 937.3 | 172 | at least 120 mV |

Nothing broke at the crossings; no case was added as a row. The whole macro was not run at the
crossings.
