# Read bitline swing, attempt 2: faster close tap, estimated wire loads

Runs: `signoff sim build/me/rbs.toml macro` (the configuration with the core's estimated wire
loads) at tt, ss_cold and ff_hot, 2026-12-25 03:45 to 04:05 UTC (build/me/tt5, ss3, ff3).

wlcb = NOT x1 with x1 and wlcb widened, SAE from x7.

| corner | bl_swing_max_v | dv_sae_min_mv |
|---|---|---|
| tt | 0.613 | 222 |
| ss_cold | 0.456 | 142 |
| ff_hot | 0.619 | 270 |

A wider tap stage (x1 2.5 um, wlcb 3 um, xn 2.5 um) shortened the pulse so far that no word
line opened at ss_cold, ff_hot or sf_cold (build/me/m4_*). Missed at tt and ff_hot.
