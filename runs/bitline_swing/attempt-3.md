# Read bitline swing, attempt 3: the drawn core

Runs: `signoff sim signoff/rinboostsram.toml macro` on the extracted core, 2026-12-25 04:10 to
05:30 UTC (build/me/x_*, y_*, z_*, w_*, v_*).

On the drawn word line C1 of the far cells rises ~0.2 ns (tt) to 0.4 ns (ss_cold) after WLB, so
the three-stage pulse of attempt 2 did not open a cell (x_tt: 64 errors). The close tap moved to
x3 (five gate delays) and SAE to x13, one close delay later.

| tap, SAE | corner | bl_swing_max_v | dv_sae_min_mv |
|---|---|---|---|
| x7, x15 | tt / ss_cold / ff_hot | 0.982 / 1.034 / 1.043 | 649 / 631 / 714 |
| x3, x13 | tt / ss_cold / ff_hot | 0.505 / 0.359 / 0.614 | 395 / 245 / 498 |
| x3, x13 | sf_cold | 0.222 | 2.7 (64 errors) |
| x5, x15 | tt / ff_hot / sf_cold | 0.714 / 0.774 / 0.250 | 676 / 713 / 95 (32 errors) |
| x7, x15 | tt / fs_hot / sf_cold | 1.010 / 0.882 / 0.479 | 733 / 735 / 201 |

The pulse is a count of gate delays while the bitline slope follows the cell current, and the
two move apart between corners. At sf_cold (slow NMOS) the drawn word line falls slowly and C1
of the far row peaks at 0.8 V within a five-delay pulse, so only the seven-delay tap x7 reads
every bit there; that tap swings the bitline 1.0 V at tt. The design keeps x7. Missed; a timer
that tracks the bitline itself (a replica bitline) is the remedy.
