# rinboostsram datasheet

## 1. Design

rinboostsram is a 16-word × 16-bit single-port synchronous SRAM macro for SKY130, built on
sky130_fd_pr nfet_01v8 and pfet_01v8. It serves as a scratchpad beside a duty-cycled core, which
needs fast reads at low VDD and low leakage between bursts.

The bit cell is the dynamic column-supply 8T cell of "Cell stability analysis of conventional 6T
dynamic 8T SRAM cell in 45nm technology" (sections 4.1 and 4.2). The latch N1, N2, P1, P2 runs
from the column's cell supply CSUP. The access devices N3 and N4 are gated by C1, which the
inverter P3 and N5 drives from the active-low word line WLB and the column select CS. A read
raises CSUP from VDD to VDD2 through the column's PMOS header pair, which widens the cell's read
margin. One word fills a row, so every read boosts all sixteen columns, and the column selects
serve as the bit-write mask. Cell and header n-wells are tied to VDD2.

The macro contains the blocks below. Each is a hand-written SPICE subcircuit in netlist/, except
rbs_core, which scripts/gen_core.py writes, and the sequencer's request latches, which are
SystemVerilog (rtl/rbs_seq.sv).

| block | function | supply |
|---|---|---|
| rbs_cell | 8T bit cell | CSUP, n-well VDD2 |
| rbs_rcell | replica cell, rbs_cell with a 0 held (DB on CSUP) | CSUP, n-well VDD2 |
| rbs_hdr | header pair of one column, VDD or VDD2 to CSUP | VDD, VDD2 |
| rbs_core | 16 × 16 rbs_cell, the replica column (16 rbs_rcell, 8 of them on RWLB) and 17 rbs_hdr, drawn | |
| rbs_rowdec | static 4:16 decoder with active-low word-line drivers, WLEN in the last gate | VDDP, drivers on VDD |
| rbs_rrow | replica row driver, reads only | VDDP, driver on VDD |
| rbs_colpre | bitline precharge and equaliser of one column | VDDP |
| rbs_csdrv | column-select driver, idles high, low for a masked column of a write | VDDP |
| rbs_wdrv | write driver of one column | VDDP |
| rbs_sa | latch sense amplifier with its Q latch | VDDP, Q latch on VDD |
| rbs_timer | launch gates, replica bitline detectors and edge order of one access | VDDP |
| rbs_boostdrv | level shifter and break-before-make drivers of the header gates | VDD2 |
| rbs_pwr | power-down control and the periphery switch VDD to VDDP | VDD, VDD2 |
| rbs_seq | request latches and reset synchroniser (SystemVerilog) | VDDP |
| rbs_wires | estimated wire capacitance of the undrawn periphery's global lines | |

The core is drawn with gdstk (layout/rbs_core.py) and extracted by Magic (capacitance only) into
every whole-macro bench. The other blocks are simulated as transistor schematics, with the wire
loads of rbs_wires on the lines between them and the decoder's own lines in rbs_rowdec (lengths
from the drawn core, per-µm figures from the kit's Magic extraction rules). The
whole-macro benches run the request latches as their Icarus model through d_cosim, except the
benches of a held state (standby and active idle), which run the latches' synthesised netlist on
kit cells. Section 11 lists the runs behind every figure.

## 2. Operating conditions

The macro is specified over the following range.

| parameter | min | typ | max |
|---|---|---|---|
| VDD (core and periphery) | 1.4 V | 1.5 V | 1.6 V |
| VDD2 (boost rail and n-wells) | 1.71 V | 1.8 V | 1.89 V |
| temperature | −40 °C | 27 °C | 85 °C |
| CLK period | 10 ns | | |

VDD2 must rise with or before VDD and never sit more than 0.3 V below it, with PD high, RST_N
low and CLK low until both rails are up. VDD ahead of VDD2 is forbidden, because it
forward-biases the p+ diffusions on VDD inside the VDD2 n-wells (section 4.5).

Every figure is simulated at the corners below. R and C name the kit's resistor and capacitor
corner.

| corner | process | VDD | VDD2 | temperature | R and C | used for |
|---|---|---|---|---|---|---|
| tt | tt | 1.5 V | 1.8 V | 27 °C | typical | typical figures, read energy |
| ss_cold | ss | 1.4 V | 1.71 V | −40 °C | high | access, write and wake-up headroom |
| ff_hot | ff | 1.6 V | 1.89 V | 85 °C | low | leakage |
| sf_cold | sf | 1.4 V | 1.71 V | −40 °C | typical | slow access NMOS against fast latch PMOS |
| fs_hot | fs | 1.6 V | 1.71 V | 85 °C | typical | least boost (VDD high, VDD2 low) |

## 3. Pins

The pins are listed below.

| pin | dir | function |
|---|---|---|
| VDD, VDD2, VSS | supply | core and periphery, boost rail and n-wells, ground |
| CLK | in | a rising edge with RDY and CE high launches an access, which stays open while CLK is high and is closed by the low phase |
| RST_N | in | asynchronous reset of the sequencer, active low |
| PD | in | power-down request, taken in a low phase of CLK once precharge is back on |
| CE | in | access enable |
| WE | in | 1 for a write, 0 for a read |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| BM[15:0] | in | bit-write mask, 1 writes the bit |
| Q[15:0] | out | read data, held from one read to the next and through power-down |
| RDY | out | 1 when an access at the next rising edge is taken, driven 0 in reset and power-down |

## 4. Operation

### 4.1 Read

The request latches (rbs_seq) are transparent while CLK is low and close at its rising edge. The
launch gates ACT and BOOST sit on the CLK pin's own buffer in rbs_timer, so no flip-flop or
clock tree lies between the pin and the word line. A read raises BOOST with ACT. The boost driver
then lifts GLO to VDD2 and pulls GHI low, and every CSUP rises to VDD2, the replica column's
too. Precharge stays on through the start of the CSUP edge. The timer then releases precharge and
raises WLEN, which enters the last gate before each word-line driver: the selected WLB falls and
C1 rises in the addressed row.

The read's word line is timed by a replica bitline, after Amrutur and Horowitz, "A replica
technique for wordline and sense control in low-power SRAMs" (IEEE JSSC, 1998). The replica
column sits beside column 0, next to the decoder. Its replica row (rbs_rrow) drops RWLB on reads
only, a little ahead of the far word line, and eight replica cells, each holding a 0, discharge
RBL eight times faster than one cell discharges its bitline. RBL carries a bitline's cells, wire
and precharge. When RBL crosses a detector's threshold, a second detector (RDC) pulls the
selected row gate down at once, the replica row shuts RWLB, and a trip latch holds both shut
until precharge returns. SAE rises two stages after RWLB is back high. By then the word line is
shut, the bitlines have stopped, and each sense latch's nodes have followed their bitlines
through the pass devices, so the latch starts from nearly all of a small split (section 5.2).
The sense amplifiers
cut themselves from the bitlines as SAE rises and latch Q. SAE stays up until the close. The
falling edge of CLK closes the access. CSUP returns to VDD, and precharge comes back on, RBL's
with the bitlines.

The table gives the edges of one read, measured from the CLK pin's rise at 50 % on the macro
bench's first read of row 0 (extracted core, CI run of 6313f5b). Edges are at half of VDD
except CSUP, which is at 90 % of its swing to VDD2.

| edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| precharge released (PREB rises) | 0.96 ns | 1.75 ns | 0.64 ns |
| CSUP0 at 90 % of its boost | 1.31 ns | 1.85 ns | 1.04 ns |
| word line opens (WLB0 falls) | 1.59 ns | 2.75 ns | 1.14 ns |
| C1 of row 0 rises | 1.79 ns | 3.14 ns | 1.26 ns |
| word line shut (WLB0 rises) | 2.04 ns | 3.63 ns | 1.41 ns |
| C1 of row 0 falls | 2.10 ns | 3.75 ns | 1.45 ns |
| SAE rises | 2.29 ns | 4.05 ns | 1.61 ns |
| Q0 rises | 2.53 ns | 4.46 ns | 1.77 ns |
| lowest BLB0 of the read | 0.80 V | 0.55 V | 1.01 V |

Note that the word line still stays open for the close after the trip (detector, row gate, WLB
driver, the word line's far end, C1), which lies inside the far cell's open time, so the
bitlines swing by 0.61 to 0.87 V, which misses the project's 0.5 V row (section 5.2).

![Read waveforms](read.png)

Read of row 0, column 0, at tt on the extracted core (macro bench, CI run of 6313f5b, run folder
spec/macro/tt), plotted by `make plots` (scripts/plots.py).

### 4.2 Write

A write raises ACT without BOOST, so CSUP stays at VDD. CSEN lowers CS of every masked column
(BM = 0), whose cells then keep C1 at 0 while the word line is open. WDEN rises once precharge is
off, and each unmasked column's write driver pulls BL (D = 0) or BLB (D = 1) to VSS. D and BM
reach the write drivers through latches that open once the previous access has closed, and may
settle up to 1 ns after CLK rises, inside the time between launch and precharge release. At the
close, CSEN, WDEN and SAE fall and masked column selects rise only after the word line is shut.

### 4.3 Pin timing

The pin timing at the slow and fast corners is given below. The request and clock limits come
from the sequencer's flow at its own Liberty corners (ss_n40C_1v40 and ff_n40C_1v65, 5 % derate),
which times the request latches from the pins (setup slack 0.000 ns, hold slack 0.526 ns). The
macro bench changes the request pins at their hold bound at every corner and counts no change
under an open word line. The other figures are from the CI run of 6313f5b.

| parameter | ss_cold | ff_hot | source |
|---|---|---|---|
| CLK period, minimum | 10 ns | 10 ns | the benches' value, shorter is not characterised |
| CLK high, minimum | 5.0 ns | 5.0 ns | the benches' value, shorter is not characterised |
| CLK low, minimum | 5.0 ns | 5.0 ns | flow at its slow corner, where RD and WR reach the launch gates 0.1 ns before CLK rises, and not characterised below 5 ns at ff_hot |
| CE, WE, A, D, BM setup to CLK rising | 7.8 ns | 7.8 ns | flow, which lets the pins settle up to 2.2 ns after the previous rising edge |
| CE, WE, A, D, BM hold after CLK rising | 0.5 ns | 0.5 ns | flow and macro bench |
| CLK rising to the last Q edge (read access) | 4.47 ns | 1.78 ns | macro bench, extracted core |
| write time, word line at 50 % to the flipped node at 90 % | 0.80 ns | 0.28 ns | write bench, schematic column, worst of 20 mismatch samples |
| PD steady before a CLK rise that carries an access | 1.5 ns | 1.5 ns | PD rise sweep on the circuits before the replica, not run again since: at 1.5 ns RDY is low at the edge as it should be; PD rising 0.5 ns before the edge drops the access while RDY is still high (runs/dr7_pd_phase_sweep/) |
| PD falling to the first correct read (wake-up), over ten phases of PD | 24.9 ns | 18.8 ns | PD fall sweep, extracted core, on the circuits before the replica and not run again since (runs/dr9_wake_phase_sweep/); between swept phases at most about 1 ns more |

### 4.4 Power-down and wake-up

Power-down is the low-leakage state between bursts. PD rising is taken in a low phase of CLK once
precharge is back on. PDA then clamps every word line shut and every column select low, forces
the headers to no-boost (CSUP at VDD), isolates Q and RDY, and only then opens the periphery
switch. PD falling closes the switch. After t_rst, which covers the recharge of VDDP and the
bitlines with precharge on, PDA falls and the reset is released through a synchroniser that
raises RDY on a falling CLK edge. The next rising edge takes an access. The wakeup bench lets PD
fall 2.1 ns after a rising edge, and a second bench lets it fall 0.5 ns after one, so that PDA
falls inside a high phase at ff_hot. Neither is the slowest phase. The wake-up time depends on
where PDA's fall lands against the falling edge that raises RDY, and PD falling at a rising edge
itself takes longer at ss_cold than the wakeup bench's phase. The PD fall sweep over ten phases
(section 4.3) bounds it.

With PD low and the clock stopped the macro leaks about twelve times more than in power-down
(section 7), because every column select idles high and P3 of every cell, the replica column's
included, then holds VDD across it.

### 4.5 Power-up

The power-up benches ramp the rails over 1 µs with PD high, RST_N low and CLK low, in both
allowed orders (VDD2 first, and both together), then write and read the checkerboard. While VDD
is absent the periphery switch's gate (about 1.3 pF to VDD) follows VDD2, so a faster VDD2 ramp
pushes proportionally more transient current into VDD. The forbidden order, with VDD ramped over
10 to 1010 ns and VDD2 only over 1050 to 2050 ns, was run once by `make powerup-forbidden` on the
circuits of commit 4967109 (runs/dr6_forbidden_order/). It forward-biased the p+ diffusions by
the whole of VDD and drove 11.1 mA (ss_cold) and 21.1 mA (ff_hot) from VDD into the VDD2 rail,
although every word read back correctly once both rails were up.

## 5. Characteristics

Every figure of this section comes from the CI run of 6313f5b (section 11), except section 8's,
whose bit cell has not changed since the CI run of f225b50. "Extracted core"
means the whole macro with the drawn core extracted (C only) and the other blocks as schematics.
"Typical" is the tt figure without mismatch, and "worst" is over every corner, and over every
mismatch sample where the row has them.

### 5.1 Rows of the specification

The rows of the specification (signoff/rinboostsram.limits.toml) are given below.

| row | limit | typical | worst | where | from | bench |
|---|---|---|---|---|---|---|
| read access time, CLK rising to latched data | ≤ 6 ns | 2.54 ns | 4.47 ns | ss_cold | extracted core | macro |
| read access time, stretch | ≤ 4 ns | 2.54 ns | 4.47 ns (missed) | ss_cold | extracted core | macro |
| boosted-read SVNM, minimum over 30 samples | ≥ 180 mV | 684 mV | 512 mV | sf_cold, sample 23 | bit-cell schematic | ncurve |
| boosted over unboosted SVNM, 30 samples, stretch | ≥ 1.5 | 1.21 | 0.82 (missed) | sf_cold, sample 9 | bit-cell schematic | ncurve |
| write time after word-line assertion, 20 samples | ≤ 2 ns | 0.37 ns | 0.95 ns | sf_cold, sample 8 | column schematic | write |
| standby leakage per bit, VDD and VDD2 | ≤ 4 nA | not run | 1.14 nA | ff_hot, the only corner | extracted core | leakage |
| wake-up to first correct read, PD falling 2.1 ns after CLK rises | ≤ 30 ns | 20.3 ns | 22.2 ns | ss_cold, that phase only | extracted core | wakeup |
| read energy per word, VDD and VDD2 | ≤ 3 pJ | 3.78 pJ (missed) | 3.78 pJ | tt, the only corner | extracted core | energy |
| model's bitline differential at SAE against the extracted core | ≤ 15 % | 5.45 % | 11.24 % | sf_cold | model against the extracted core | model |
| checkerboard errors, rows 0 and 15, at tt, without mismatch | 0 | 0 | 0 | tt | extracted core | macro |
| checkerboard errors, rows 0 and 15, every corner, without mismatch | 0 | 0 | 0 | every corner | extracted core | macro |
| sequencer bench failures against its reference | 0 | 0 | 0 | Icarus | logic | seqbench |
| sequencer outputs unknown after reset | 0 | 0 | 0 | Icarus | logic | seqbench |
| sequencer setup slack, 5 % derate | ≥ 0 ns | | 0.000 ns | slow and fast Liberty | routed netlist | flow |
| sequencer hold slack, 5 % derate | ≥ 0 ns | | 0.526 ns | slow and fast Liberty | routed netlist | flow |
| sequencer routing violations | 0 | | 0 | | routed netlist | flow |
| core area, reported | none | | 5437 µm² | bounding box | drawn layout | |

The wake-up figure is that of one phase of PD. The PD fall sweep (section 4.3) is its bound, 24.9
ns over ten phases at ss_cold, on the circuits before the replica. The checkerboard rows hold
without mismatch. Under mismatch the mismatch bench reads every word right at every corner
(section 5.2).

Read energy misses its limit. Six recorded attempts (runs/read_energy/) brought it from 6.02 pJ
to 3.91 pJ, SAE's wait for the replica row to 3.78 pJ, and signoff/pending holds it as open
with the breakdown of section 6. The access time misses the 4 ns stretch at ss_cold, since SAE
now waits for the replica row to shut, and stays inside the project's 5.0 ns row. The
boosted-over-unboosted stretch misses at nominal too, at every corner but sf_cold (section 8).

### 5.2 Rows of the project

The project's own rows (signoff/rinboostsram.toml) are given below. The rows of the N-curves are
in section 8 and those of leakage in section 7.

| row | limit | typical | worst | where | from | bench |
|---|---|---|---|---|---|---|
| accesses without exactly one word-line pulse | 0 | 0 | 0 | every corner | extracted core | macro |
| reads without exactly one SAE pulse, writes with any | 0 | 0 | 0 | every corner | extracted core | macro |
| precharge on while any recorded C1 > 0.3 V | 0 ns | 0 ns | 0 ns | every corner | extracted core | macro |
| WDEN high while precharge is on | 0 ns | 0 ns | 0 ns | every corner | extracted core | macro |
| \|BL − BLB\| as the selected WLB crosses 50 % | ≤ 5 mV | 2.89 mV | 3.93 mV | ff_hot | extracted core | macro |
| smallest \|BL − BLB\| at SAE over every bit read, without mismatch | ≥ 120 mV | 673 mV | 578 mV | ff_hot | extracted core | macro |
| read access time, budget for energy | ≤ 5.0 ns | 2.54 ns | 4.47 ns | ss_cold | extracted core | macro |
| largest bitline swing of a read | ≤ 0.5 V | 0.72 V (missed) | 0.87 V (missed) | ss_cold | extracted core | macro |
| request changes while a word line is open | 0 | 0 | 0 | every corner | extracted core | macro |
| sense-amplifier offset, sigma of 30 samples | ≤ 15 mV | 12.4 mV | 12.6 mV | fs_hot | schematic | sa_offset |
| words read wrong under mismatch, rows 0 and 15, two samples a corner | 0 | 0 | 0 | every corner | extracted core | mismatch_read |
| reads without exactly one SAE pulse under mismatch | 0 | 0 | 0 | every corner | extracted core | mismatch_read |
| smallest SN − SNB toward the stored bit as SAE crosses 50 %, under mismatch | ≥ 90 mV | 404 mV | 126 mV | sf_cold, sample 1 | extracted core | mismatch_read |
| written cells not holding the new value after the close | 0 | 0 | 0 | every corner | column schematic | write |
| every address written, five under masks, all read back, errors | 0 | 0 | 0 | tt only | extracted core | full |
| accesses that open a word line other than the addressed one | 0 | 0 | 0 | tt only | extracted core | full |
| highest C1 of rows 0 and 15 in power-down | ≤ 0.1 V | 0.0001 V | 0.0004 V | ss_cold | extracted core | wakeup |
| words wrong or missing around power-down and wake-up | 0 | 0 | 0 | every corner | extracted core | wakeup |
| VDDP as PD falls | ≤ 0.1 V | −0.003 V | −0.0002 V | ff_hot | extracted core | wakeup |
| mean VDD current from PD falling to PDA falling | ≤ 2000 µA | 897 µA | 1522 µA | ff_hot | extracted core | wakeup |
| highest RDY in power-down against a 1 µA pull-up | ≤ 0.1 V | 0.003 V | 0.006 V | fs_hot | extracted core | wakeup |
| words wrong or missing, PD falling while CLK is high | 0 | | 0 | ss_cold and ff_hot | extracted core | wakeup_early |
| sequencer's share of the read energy, measured only | none | 0.22 pJ | 0.22 pJ | tt only | kit cells, extracted from their layouts | energy |
| p+ to n-well forward bias, VDD2 first | ≤ 0.3 V | | 0.0103 V | ff_hot | extracted core | powerup_vdd2_first |
| peak current into VDD with PD high, VDD2 first | ≤ 10 µA | | 15.5 µA (missed) | ss_cold | extracted core | powerup_vdd2_first |
| checkerboard errors after power-up, VDD2 first | 0 | | 0 | ss_cold and ff_hot | extracted core | powerup_vdd2_first |
| p+ to n-well forward bias, rails together | ≤ 0.3 V | | 0.0103 V | ff_hot | extracted core | powerup_together |
| peak current into VDD with PD high, rails together | ≤ 10 µA | | 20.9 µA (missed) | ss_cold | extracted core | powerup_together |
| checkerboard errors after power-up, rails together | 0 | | 0 | ss_cold and ff_hot | extracted core | powerup_together |

The power-up rows and the wake-up row with PD falling in the high phase are run at ss_cold and
ff_hot only, so they have no typical figure, and the mismatch rows run two fixed-seed samples at
each corner, so their typical figure is tt's smaller sample. The bitline swing misses at every
corner and stands open in signoff/pending, as do the power-up rows of the current into VDD at
ss_cold, which were met before the replica: during the VDD ramp the current into VDD alternates
in sign from one 1 ns step to the next at VDD = 1.26 V, in both rail orders. It has not been run
down (doc/design-notes.md, section 2.4). The read of row 15 that returned the word before it
after the rails came up together reads right since SAE waits for the replica row; its cause was
not run down either.
The full-address bench (every address, tt only) read back every word with 0 errors and opened no
word line other than the addressed one.

The figures of the macro, wakeup, sa_offset and mismatch_read benches at each corner are these.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| read access time (ns) | 2.54 | 4.47 | 1.78 | 4.24 | 2.11 |
| smallest \|BL − BLB\| at SAE, without mismatch (mV) | 673 | 817 | 578 | 624 | 623 |
| largest \|BL − BLB\| at SAE, without mismatch (mV) | 725 | 877 | 616 | 752 | 656 |
| largest read bitline swing (V) | 0.72 | 0.87 | 0.61 | 0.75 | 0.67 |
| CLK falling to PRE rising (ns) | 0.80 | 1.34 | 0.57 | 1.23 | 0.71 |
| \|BL − BLB\| as WLB crosses 50 % (mV) | 2.89 | 2.28 | 3.93 | 2.57 | 2.57 |
| wake-up, PD falling 2.1 ns after CLK rises (ns) | 20.3 | 22.2 | 19.6 | 21.9 | 19.9 |
| sense-amplifier offset sigma on the bitlines (mV) | 12.4 | 11.9 | 12.5 | 11.7 | 12.6 |
| sense-amplifier offset sigma on the latch nodes (mV) | 12.3 | 12.0 | 12.4 | 11.9 | 12.4 |
| smallest SN − SNB at SAE under mismatch, samples 1 and 2 (mV) | 404, 409 | 329, 334 | 386, 389 | 126, 199 | 425, 410 |
| smallest BL − BLB at SAE under mismatch, samples 1 and 2 (mV) | 432, 453 | 380, 475 | 412, 421 | 126, 223 | 447, 437 |
| lowest C1 peak of a cell read under mismatch, samples 1 and 2 (V) | 1.48, 1.47 | 1.39, 1.36 | 1.51, 1.51 | 1.00, 0.96 | 1.64, 1.65 |

The mismatch bench (bench/mismatch_read.sp) reads row 0 (5555) and row 15 (aaaa) through the
macro's read path, the power switch included, with every device under the kit's mismatch, and
takes each column's SN − SNB toward the stored bit as SAE crosses 50 %. Where the bitline split
is smallest the latch holds nearly all of it (126 mV of 126 mV at sf_cold). A larger bitline
split reaches the latch only in part, 25 to 99 % of it over every bit read, which leaves every
latch split at 126 mV or more. The smallest split at sf_cold is column 12's in sample 1,
whose read cell's C1 peaks at 1.0 V against a CS of 1.4 V: at sf_cold the replica row leads the
selected word line by about 0.4 ns, so the word line shuts before a slow cell's C1 is fully up.
That cell sets both the bitline and the latch figure, so it is the read current, not the sense
amplifier, that limits the margin there.

The macro bench's first read of row 15 gives the replica loop's own figures at column 15, the
farthest from the replica.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| WLEN high (ns) | 0.82 | 1.48 | 0.58 | 1.46 | 0.68 |
| far C1 above 0.5 V (ns) | 0.36 | 0.70 | 0.22 | 0.55 | 0.35 |
| far \|BL − BLB\| at SAE (mV) | 673 | 823 | 579 | 624 | 623 |
| largest swing of columns 0 and 15 (V) | 0.68 | 0.84 | 0.58 | 0.65 | 0.64 |

## 6. Read energy

A read costs 3.78 pJ from VDD and VDD2 at tt against the 3 pJ limit (energy bench, extracted
core with the periphery's wire loads, CI run of 6313f5b). The bench writes two words of opposite
data and reads them alternately six times, so every read moves every Q, bitline pair and sense
amplifier, and the energy is taken over the reads' whole clock cycles. The sequencer's
synthesised netlist runs beside the d_cosim view on its own rail, because d_cosim draws no
current, with its kit cells simulated from their extracted layouts (runs/dr4_liberty_estimate/).
The flow's routed block, with its clock tree and port buffers, is not yet in the bench.

The energy by block family is given below (`make energy-breakdown` on tree a2ced3b, 2026-12-26
16:53 UTC, runs/energy_breakdown/2026-12-26-1653.md, extracted core). VDDP is the gated
periphery supply, counted at VDDP. A negative VDD share of the core is CSUP returning from VDD2
to VDD through the headers. The last column is the line of the energy budget that each family
would have to reach for 2.9 pJ.

| block family | VDDP (pJ) | VDD (pJ) | VDD2 (pJ) | sequencer rail (pJ) | total (pJ) | budget (pJ) |
|---|---:|---:|---:|---:|---:|---:|
| timer | 0.951 | | | | 0.951 | 0.45 |
| precharge | 0.620 | | | | 0.620 | 0.35 |
| sense amplifiers (VDDP) and Q latches (VDD) | 0.198 | 0.343 | | | 0.541 | 0.55 |
| row decoder and word-line drivers | 0.290 | 0.116 | | | 0.406 | 0.28 with the replica row |
| boost driver | | 0.012 | 0.356 | | 0.368 | 0.45 |
| sequencer (gate netlist, and the view's kit buffers on VDDP) | 0.080 | | | 0.220 | 0.300 | 0.35 |
| core (CSUP from VDD2, returned to VDD through the headers) | | −0.873 | 1.050 | | 0.177 | 0.20 with RBL |
| replica row driver | 0.087 | 0.074 | | | 0.162 | in the decoder's line |
| column-select drivers, the replica column's included | 0.156 | | | | 0.156 | 0.09 |
| replica bitline precharge | 0.068 | | | | 0.068 | in the core's line |
| power control (rbs_pwr without the switch) | | 0.027 | 0.000 | | 0.027 | 0.03 with the switch |
| power switch (VDD to VDDP drop) | | 0.008 | | | 0.008 | |
| write drivers | 0.000 | | | | 0.000 | |
| total | | | | | 3.784 | 2.90 |

The sense amplifiers, the boost driver, the core and the sequencer are at or under their lines.
The timer drives SAE, which carries about 100 fF (sixteen amplifiers whose Q latches take SAE,
and the wire), through a 13 µm pull-up, and adds the replica's detectors, its trip latch and
RDC's seventeen gates. The precharge restores a swing of 0.61 to 0.87 V, since the close after the
trip lies inside the far cell's open time. The decoder's drivers and enable line are sized for
that close, and the replica row for its lead. Since SAE waits for the replica row to shut, the
sense latches no longer regenerate while their pass devices join them to the bitlines, and the
precharge and the amplifiers together draw 0.12 pJ less than with SAE at the trip (3.91 pJ on
tree a4270c6, runs/energy_breakdown/2026-12-26-0058.md). Six recorded attempts
(runs/read_energy/) brought the figure from 6.02 pJ, and signoff/pending holds the row as open
with this breakdown.

## 7. Leakage

Leakage was run at ff_hot only, the corner of the standby row (CI run of 6313f5b, extracted
core). The standby figure is taken from the power-down equilibrium, with VDDP and the bitlines
discharged at the start, and the active-idle figure with PD low, the clock stopped after one
pulse, and every CS and WLB high.

| figure | per bit | macro | limit |
|---|---|---|---|
| standby leakage, power-down, VDD and VDD2 | 1.14 nA | 292 nA | ≤ 4 nA a bit |
| active-idle leakage, PD low, clock stopped | 13.36 nA | 3421 nA | measured only |
| periphery switch current into VDDP in power-down | | 0.44 nA | measured only |

The checks on the two figures are these.

| row | limit | value (ff_hot) |
|---|---|---|
| change of the standby current from a window to one 10 times later | ≤ 2 % | 0.044 % |
| share of the standby figure that VDDP's decay supplies (C dV/dt) | ≤ 1 % | 0.29 % |
| worst distance from a rail of an always-on input fed from VDDP (SAE included) | ≤ 50 mV | 0.39 mV |
| change of the active-idle current from a window to one 10 times later | ≤ 2 % | 1.20 % |

The figures depend on the model set (section 11). One rbs_cell holding a 1 at ff_hot draws
1.017 nA from its cell supply on the combined models that signoff loads and 5.365 nA on the
kit's ngspice library (`make leakage-models`, runs/leakage_models/2026-12-25.md, schematic cell).
If only the cells' share changed by that ratio, the standby figure would be about 5.4 nA a bit on
the ngspice library, over the limit. That is an estimate, not a run.

## 8. Bit-cell stability

![N-curves of rbs_cell](ncurve.png)

Boosted and unboosted read N-curves of rbs_cell at tt without mismatch (ncurve bench, bit-cell
schematic, CI run of 6313f5b, run folder spec/ncurve/tt), plotted by `make plots`. The word line
is on, both bitlines are held at VDD and the node holding 0 is swept from 0 V past the cell
supply.

The figures follow the N-curve definitions of "Read stability and write-ability analysis of
SRAM cells for nanometer technologies" (Grossar et al.). SVNM and SINM are the voltage and the
peak current between the first two zero crossings, WTV and WTI those between the last two. Each
figure is the weaker of the cell's two halves. The table gives them at each corner without
mismatch (bit-cell schematic, CI run of f225b50).

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| SVNM, boosted (mV) | 684 | 677 | 686 | 571 | 732 |
| SVNM, unboosted (mV) | 566 | 531 | 598 | 381 | 687 |
| SVNM, boosted over unboosted | 1.21 | 1.27 | 1.15 | 1.50 | 1.07 |
| SINM, boosted (µA) | 320 | 287 | 340 | 346 | 240 |
| SINM, unboosted (µA) | 204 | 162 | 229 | 191 | 203 |
| WTV, boosted (mV) | 1011 | 967 | 1059 | 1044 | 854 |
| WTV, unboosted (mV) | 806 | 781 | 832 | 148 | 779 |
| WTI, boosted (µA) | −40.0 | −25.9 | −56.6 | −20.3 | −39.8 |
| WTI, unboosted (µA) | −14.9 | −5.9 | −27.2 | −2.6 | −29.6 |

Over the 30 mismatch samples of each corner, the boosted SVNM and the ratio range as follows.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| boosted SVNM, lowest sample (mV) | 614 | 602 | 630 | 512 | 660 |
| boosted over unboosted SVNM, lowest sample | 1.12 | 1.12 | 1.10 | 0.82 | 1.06 |
| boosted over unboosted SVNM, highest sample | 1.31 | 1.38 | 1.25 | 1.74 | 1.08 |

At sf_cold the unboosted curve runs close to zero between about 0.5 V and 0.8 V and crosses it
up to five times (at 0.12, 0.50, 0.65, 0.81 and 1.40 V on the nominal curve). SVNM and WTV are taken from
the first crossings, so at sf_cold the unboosted figures (381 mV and 148 mV) measure that
stretch, and they jump where it stays clear of zero. In sample 9 it does, which gives an
unboosted SVNM of 742 mV and the lowest ratio, 0.82, against 1.41 to 1.74 for the other 29
samples of that corner. The ratio rows and SINM, WTV and WTI are measured only and gate
nothing.

## 9. Bit-error model

The model (model/rbs_model.py) predicts the bitline differential at SAE of a read, the split
that reaches the sense latch's nodes, and the bit-error probabilities that follow. The selected
cell discharges BL through its access device while C1 is high. The fifteen unselected cells of
the column hold the opposite data and leak against the differential. Neighbouring lines that
move during the read couple into BL and BLB through the extracted wire capacitance. The latch
nodes follow their bitlines through the pass devices, with the time constant of a pass device
into its node, until SAE cuts them off. The latch's offset, taken on its own nodes, is normal,
and a bit reads wrong when the offset exceeds the split on the latch nodes.

Its parameters come from block simulations that the model bench (bench/model_bench.py, row
model_agreement) runs at each corner:

| parameter | block simulation | deck |
|---|---|---|
| read current against V_BL and V_C1, and the BLB-side current | one rbs_cell (schematic), DC sweeps with C1 forced | bench/model_cell.sp |
| hold leakage of an unselected cell into BL and out of BLB | one rbs_cell (schematic) with its word line shut, opposite data | bench/model_cell.sp |
| bitline charge against voltage | column 0 of the extracted core with its precharge, write driver and sense amplifier, a 20 µA sink | bench/model_bitline.sp |
| C1 waveform, precharge release and SAE time | timer, decoder, boost driver and column periphery on the extracted core, every bitline held at VDD | bench/model_timing.sp |
| coupling capacitance of BL0 and BLB0 to every other net | the extracted core's netlist | |
| time constant of a pass device into its latch node | one rbs_sa, SAE low, BL stepped by 100 mV | bench/model_pass.sp |
| offset sigma on the latch nodes (SN − SNB as SAE crosses 50 %) | the sa_offset deck, 20 fixed seeds, over ±409.6 mV | bench/sa_offset.sp |

The model's differential is compared with a read of row 15 on the extracted core with the same
periphery and free bitlines (bench/model_column.sp), at column 0. A split of 7.03 σ of offset
on the latch nodes gives a bit-error probability of 1e-12.

The model's figures at each corner are given below (model bench, CI run of 6313f5b). The
differential is column 0's in a read of row 15, the model's from its block simulations and the
column's from the extracted core. Its timing (precharge release, C1 and SAE) comes from the read
path with the replica column free, so it follows the replica and SAE's wait for the replica row.

| corner | ΔV at SAE, model (mV) | ΔV at SAE, extracted core (mV) | error (%) | latch split, model (mV) | pass time constant (ps) | offset σ on the latch nodes (mV) | leakage term (µV) | coupling term (mV) | latch split for 1e-12 (mV) | log10 bit error | log10 word error | log10 macro error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 611.8 | 580.2 | 5.45 | 602.6 | 66.4 | 12.20 | 2.35 | −2.65 | 85.8 | −531.6 | −530.4 | −529.2 |
| ss_cold | 673.5 | 639.3 | 5.34 | 663.6 | 104.8 | 11.92 | 3.58 | −3.08 | 83.8 | −675.5 | −674.3 | −673.1 |
| ff_hot | 610.4 | 575.0 | 6.16 | 602.2 | 50.0 | 12.24 | 18.26 | −2.61 | 86.1 | −527.8 | −526.6 | −525.4 |
| sf_cold | 447.4 | 402.2 | 11.24 | 435.9 | 118.9 | 11.80 | 3.65 | −2.19 | 83.0 | −298.1 | −296.9 | −295.7 |
| fs_hot | 637.1 | 618.7 | 2.97 | 628.3 | 54.0 | 12.28 | 2.58 | −2.55 | 86.4 | −571.0 | −569.8 | −568.6 |

The model reads 18 to 45 mV high against the extracted column, 2.97 to 11.24 % (sf_cold), inside
the 15 % row at every corner. With SAE at the replica's trip it had read 2 to 19 mV low on a
differential of about 100 mV, 15.74 % at tt. The latch nodes, behind a pass-device time
constant of 50 to 119 ps, get all but 8 to 12 mV of the differential.

These error figures are for column 0 without mismatch, hundreds of millivolts above the 83 to
86 mV that 1e-12 needs. So far into the normal tail they say only that the offset alone cannot
flip such a read. The mismatch bench's smallest latch splits (section 5.2) give the figures that
bound the macro: 10.65 σ at sf_cold (126 mV against σ = 11.80 mV), a bit-error probability of
about 1e-26 for that bit, and 27.6 σ or more at the other corners. Two samples a corner bound the
spread of the cells only loosely. The weakest bit at sf_cold is limited by its own cell's read
current, not by the sense amplifier (section 5.2).

![bit-error probability against the latch split](bit_error.png)

Bit-error probability of one bit against the split on the sense latch's nodes as it starts to
regenerate, for the offset σ of each corner (model, CI run of 6313f5b, `make plots`). The dashed
line is 1e-12.

## 10. Layout

![rbs_core layout](rbs_core_layout.png)

![top-left corner of rbs_core](rbs_core_corner.png)

The drawn core and its top-left corner with the header row, made by `make core-png`
(layout/plot_core.py) from the GDS of layout/rbs_core.py.

The core measures 84.64 µm × 64.24 µm, 5437 µm² for 256 bits and the replica column
(core_area row, CI run of 6313f5b), with a column pitch of 4.72 µm, a row pitch of 3.69 µm and a header
row of 4.6 µm at the top with GLO and GHI. Rows mirror in y and columns repeat unmirrored. Each
column carries the met2 tracks BL, CSUP, CS, CSUP and BLB, with the CSUP tracks over the storage
nodes and a VSS shield between BLB and the next column's BL, so that BL and BLB face the same
aggressors. The word lines run horizontally on met1.

The replica column sits at the decoder's edge, left of column 0, with its own header. Its cells
are the bit cell with DB strapped to CSUP. The row word lines cross it uncontacted, and the
replica cells' C1 inverters take their gate from a met2 track in BLB's place, RWLB for rows 0 to
7 and VDD above. RBL runs on a bitline's track over the whole column height, so it carries a
bitline's wire (11.8 fF against 12.2 fF for BL0 in the extraction).

The core is clean in Magic and KLayout DRC and matches its netlist in netgen LVS (`signoff run
signoff/core.toml`, CI run of a59d719). The kit's KLayout deck as signoff runs it holds no rule
on the implants' enclosure of diffusion and tap (nsd.5a, psd.5a, 0.125 µm); the tap rails' nsdm
and psdm run 0.125 µm past the array's outer columns for them, and a KLayout run of those two
rules alone on the GDS of layout/rbs_core.py found none (2026-12-27, outside CI). That
configuration's own row (core_far_row_dv, bench layout/core_read.sp) reads row 15 through the extracted core and takes the smallest bitline
differential 0.4 ns after each column's C1 rises. It is 1101 mV at tt, 438 mV at ss_cold and 1458 mV at ff_hot in that run, against at least 120 mV.

## 11. Simulation set-up and runs

Every transistor figure uses the kit's combined device models (libs.tech/combined, the
continuous parameter files and the corner files of the process corner) that signoff loads, with
ngspice 45 and the KLU solver, not the ngspice library's .lib sections. The two model sets agree
at tt but not at fast and hot (section 7). The sizing tables (`make tables`) use the combined
models as well. Mismatch samples use a fixed seed. Junction areas and perimeters are given on
every device. Wire loads of the schematic blocks are estimates, and the core's are Magic's
extracted capacitances. Note that signoff's own result table (spec/table.md of a run) marks the
macro's rows "on the schematic" although those benches simulate the extracted core.

The figures come from the runs below.

| run | command | date (UTC) | record |
|---|---|---|---|
| CI run of 6313f5b | `.ci/run` on a clean clone of commit 6313f5b (unit tests, sequencer benches, flow, `signoff run` on signoff/rinboostsram.toml). It ended in SIGNOFF FAIL on two pending rows under which nothing failed any more and on the dead-SAE fault, whose macro post stopped on the read without SAE (both mended after it), so make did not reach signoff/core.toml; every bench ran | 2026-12-26 16:59 to 18:28 | its run folders (build/signoff/), not kept in the project |
| CI run of 439ec73 | `.ci/run` on a clean clone of commit 439ec73, before SAE waited for the replica row; source of section 10's signoff/core.toml figures (the core has not changed since) | 2026-12-26 02:03 to 02:59 | its run folders, not kept |
| CI run of f225b50 | the same on commit f225b50, before the replica; source of section 8's bit-cell figures | 2026-12-25 17:53 to 18:43 | its run folders, not kept |
| energy breakdown | `make energy-breakdown` on tree a2ced3b (its record lists the files changed beside it, none of them simulated by it) | 2026-12-26 16:53 | runs/energy_breakdown/2026-12-26-1653.md |
| energy breakdown before | the same on tree a4270c6 with documentation changes only, with SAE at the replica's trip | 2026-12-26 00:58 | runs/energy_breakdown/2026-12-26-0058.md |
| replica loop before drawing | `signoff sim signoff/rinboostsram.toml replica_loop --schematic` at tt, ff_hot and sf_cold | 2026-12-25 22:55 to 23:05 | runs/r3_1_replica_loop/README.md |
| read energy attempts 4 to 6 | the energy bench and `make energy-breakdown` on the trees each names | 2026-12-25 23:16 to 2026-12-26 00:58 | runs/read_energy/attempt-4.md to attempt-6.md |
| Liberty estimate | `make seq-liberty-energy` against the CI run of f225b50's seq_energy_pj (the sequencer has not changed since; 0.2195 pJ in the CI run of 6313f5b) | 2026-12-25 18:37 | runs/dr4_liberty_estimate/README.md |
| PD rise sweep | `make pd-rise-sweep` (runs.csv names each run's commit and command; the circuits are those of f225b50) | 2026-12-25 15:36 to 19:10 | runs/dr7_pd_phase_sweep/ |
| PD fall sweep | `make pd-fall-sweep` at ss_cold, sf_cold and ff_hot (runs.csv names each run's commit and command) | 2026-12-25 15:57 to 20:00 | runs/dr9_wake_phase_sweep/ |
| model under the SA fault | the model bench at sf_cold on a copy with tests/faults/sa_pair_minimum.patch, on the amplifier before Revision 3 | 2026-12-25 15:52 | doc/design_review.rst, section 5 |
| model sets | `make leakage-models` | 2026-12-25 03:37 | runs/leakage_models/2026-12-25.md |
| forbidden power-up | `make powerup-forbidden` on the circuits of commit 4967109 | 2026-12-25 11:40 | runs/dr6_forbidden_order/ |
| sizing tables | `make tables` | 2026-12-25 00:22 | doc/device_tables.csv, doc/fo4_delays.csv, doc/gmid.png |

The plots of sections 4.1, 8 and 9 are made by `make plots PLOT_RUN=<spec folder of a run>`
from the CI run of 6313f5b's folders, and the layout pictures by `make core-png`. The CI run's
whole result table is its spec/table.md, and README.md quotes the same run.
