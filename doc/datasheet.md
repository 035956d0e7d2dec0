# rinboostsram datasheet

## 1. Description

rinboostsram is a 16-word × 16-bit single-port synchronous SRAM macro on SKY130 (sky130_fd_pr
nfet_01v8 and pfet_01v8). Its bit cell is the dynamic column-supply 8T cell of "Cell stability
analysis of conventional 6T dynamic 8T SRAM cell in 45nm technology" (sections 4.1 and 4.2): a
read raises the cell supply (CSUP) of every column from VDD to VDD2, which widens the cell's read
margin. A power-down pin gates the periphery and keeps the data.

The core (16 × 16 cells and the 16 column header pairs) is drawn and extracted (C only) into
every whole-macro bench; the other blocks are transistor schematics, and the sequencer's request
latches run as SystemVerilog through d_cosim. Each figure below names the run that made it.

## 2. Operating range

The macro is specified over the following range.

| parameter | min | typ | max |
|---|---|---|---|
| VDD (core, periphery) | 1.4 V | 1.5 V | 1.6 V |
| VDD2 (boost rail, n-wells) | 1.71 V | 1.8 V | 1.89 V |
| temperature | −40 °C | 27 °C | 85 °C |
| CLK period | 10 ns | | |

VDD2 must rise with or before VDD and never sit more than 0.3 V below it, with PD high, RST_N
low and CLK low until both rails are up. The power-up rows are measured with 1 µs ramps; while
VDD is absent the periphery switch's gate (about 1.3 pF to VDD) follows VDD2, so a faster VDD2
ramp pushes proportionally more transient current into VDD. VDD ahead of VDD2 is forbidden: it
forward-biases the p+ diffusions on VDD in the VDD2 n-wells (recorded by `make
powerup-forbidden`, runs/dr6_forbidden_order/).

## 3. Pins

The pins are listed below.

| pin | dir | function |
|---|---|---|
| VDD, VDD2, VSS | supply | core and periphery; boost rail and n-wells; ground |
| CLK | in | a rising edge with RDY high and CE high launches an access in the high phase; the low phase closes it and restores |
| RST_N | in | asynchronous reset of the sequencer, active low |
| PD | in | power-down request; taken in a low phase of CLK once precharge is back on |
| CE, WE | in | access enable; 1 = write |
| A[3:0] | in | word address |
| D[15:0], BM[15:0] | in | write data; bit-write mask (1 = write this bit) |
| Q[15:0] | out | read data, held from one read to the next and through power-down |
| RDY | out | 1 when an access at the next rising edge is taken; driven 0 in reset and power-down |

## 4. Timing

A read or write is launched by CLK rising: ACT and BOOST are transistor gates on the CLK pin's
own buffer, enabled by RD and WR from the request latches, which shut while CLK is high. The
pins must therefore be steady around that edge, as the following table gives. The pin limits
come from the sequencer's flow (flow/run.sh: slow corner ss_n40C_1v40 and fast corner
ff_n40C_1v65, 5 % derate, setup slack 0.000 ns and hold slack 0.517 ns); the access times from
the macro bench on the extracted core (`signoff sim signoff/rinboostsram.toml macro`, runs of
2026-12-25 04:52 to 05:22 UTC).

| parameter | ss_cold | ff_hot | note |
|---|---|---|---|
| CE, WE, A, D, BM valid after CLK↑ (latest) | 2.2 ns | 2.2 ns | setup to the next CLK↑: 7.8 ns at a 10 ns period |
| CE, WE, A, D, BM hold after CLK↑ | 0.5 ns | 0.5 ns | the macro bench changes the pins there |
| CLK low, minimum | 5.0 ns | 5.0 ns | RD and WR reach the launch gates 0.1 ns before CLK↑ at the slow corner |
| CLK high, minimum | 5.0 ns | 5.0 ns | the benches' value; shorter is not characterised |
| CLK↑ to Q (read access) | 3.68 ns | 1.42 ns | 5.34 ns at sf_cold, the worst corner |

D and BM reach the write drivers through latches that wait for PRE (the last access closed), up
to 1 ns after CLK↑, inside t_bw. PD must be high at least 1 ns before the CLK↑ that ends the low
phase in which power-down is to be taken (rbs_pwr, from the first cut's runs).

## 5. Power-down

PD is the low-leakage state between bursts. PD rising is taken in a low phase of CLK once
precharge is back on: PDA clamps every word line high and every column select low, forces the
headers to no-boost, isolates Q and RDY, and then opens the periphery switch. PD falling closes
the switch; after t_rst (VDDP and bitlines settled) RDY rises on a CLK falling edge, and the next
rising edge takes an access. With PD low and the clock stopped the macro leaks about ten times
more, because every column select idles high and P3 of every cell holds VDD across it.

## 6. Characteristics

The figures of every row of the specification at each corner are printed by `signoff run`
(spec/table.md of that run); README.md names the run of the last landing. The macro bench's
figures on the extracted core are these (`.ci/run` on commit 2285875, 2026-12-25 from 12:40 UTC).

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | limit |
|---|---|---|---|---|---|---|
| read access, CLK↑ to the last Q edge (ns) | 2.03 | 3.59 | 1.41 | 3.20 | 1.76 | ≤ 6 |
| errors, checkerboard and inverse, rows 0 and 15 | 0 | 0 | 0 | 0 | 0 | 0 |
| smallest bitline differential at SAE (mV) | 863 | 829 | 869 | 227 | 849 | ≥ 120 (own row) |
| largest read bitline swing (V) | 1.20 | 1.19 | 1.23 | 0.56 | 1.02 | ≤ 0.5 (own row, missed) |
| BL − BLB as WLB crosses 50 % (mV) | 2.2 | 1.4 | 2.4 | 1.8 | 1.2 | ≤ 5 (own row) |

Read energy at tt is 3.92 pJ per word against the 3 pJ limit (same run); it is open. The energy
by block family of the last recorded breakdown, on an earlier timing with a shorter word-line
pulse, is in runs/energy_breakdown/2026-12-25-0451.md (`make energy-breakdown`).

Power-up (1 µs ramps, same run) forward-biases no p+ diffusion in a VDD2 n-well by more than
0.012 V. The largest current pushed into VDD before the clock starts is 7.7 µA (VDD2 first,
ss_cold) against the 10 µA row, and every word reads back after power-up in both allowed orders.
Standby leakage at ff_hot is 1.06 nA a bit and active-idle leakage 9.4 nA a bit.

## 7. Layout

![rbs_core layout](rbs_core_layout.png)

The core measures 5134 µm² (column pitch 4.72 µm, row pitch 3.69 µm, header row 4.6 µm). Rows
mirror in y and columns repeat unmirrored. Each column carries the met2 tracks BL, CSUP, CS,
CSUP and BLB, with the CSUP tracks over the storage nodes and a VSS shield track between BLB and
the next column's BL, so that BL and BLB face the same aggressors. The header row sits at the top
with GLO and GHI. The drawn core is
clean in Magic and KLayout DRC and matches in netgen (`signoff run signoff/core.toml`). Picture
made by `make core-png` (layout/plot_core.py) from the built GDS.

## 8. Curves

![N-curves of rbs_cell](ncurve.png)

Boosted and unboosted read N-curves of the bit cell at tt, schematic (bench/ncurve.sp), made by
`scripts/plots.py` from the first cut's run R1; the cell's latch is unchanged since.

![gm/ID of the kit devices](gmid.png)

gm/ID of nfet_01v8 and pfet_01v8 at tt (single devices in ngspice), the sizing tables' source:
`make tables` (scripts/sweep_devices.py), run 2026-12-25 00:22 UTC, which also wrote
doc/device_tables.csv and doc/fo4_delays.csv.
