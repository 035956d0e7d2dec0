# Power-up in the forbidden order

`make powerup-forbidden` powers the whole macro up with VDD ramped over 10-1010 ns and VDD2
only over 1050-2050 ns (bench/powerup_forbidden.sp, extracted core, sequencer in d_cosim), at
ss_cold and ff_hot, then runs the checkerboard of the power-up benches. No row stands on it;
last_run.txt is the output of the run of 2026-12-25 11:40 UTC, on commit 4967109's circuits.

| corner | forward bias (V) | peak current into VDD2 (mA) | errors |
|---|---|---|---|
| ss_cold | 1.4 | 11.1 | 0 |
| ff_hot | 1.6 | 21.1 | 0 |

With VDD2 at 0 V the p+ diffusions on VDD and VDDP inside the VDD2 n-wells are forward-biased
by the whole of VDD, and 11 to 21 mA flows from VDD into the VDD2 rail. The macro still reads
correctly once both rails are up, but this is the latch-up trigger the power-up rule forbids:
VDD2 must rise with or before VDD (doc/datasheet.md, section 2).
