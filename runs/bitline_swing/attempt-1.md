# Read bitline swing, attempt 1: word line shut from the first stage of the SAE chain

Run: `signoff sim signoff/rinboostsram.toml macro --corner tt`, 2026-12-25 03:08 and 03:36 UTC
(build/me/tt1, tt3), schematic core without wire loads.

wlcb = NOT x1, so WLEN is a pulse of three gate delays from precharge release; SAE from x7.

| run | bl_swing_max_v | dv_sae_min_mv |
|---|---|---|
| tt1 | 0.974 | 559 |
| tt3 | 1.094 | 515 |

The boosted cell moves a bare bitline at about 6 mV/ps, so even a pulse of ~0.17 ns of C1
swings it by 1 V. Missed (limit 0.5 V).
