# ==============================================================================================
# rbs_seq.sdc  sequencer constraints
# ==============================================================================================
current_design rbs_seq

create_clock -name clk -period 10.0 [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# --- pins ---------------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# Request pins change at the hold bound after the rising edge that takes them and settle at
# most 2.2 ns after it
set request [get_ports {CE WE A[*] D[*] BM[*]}]
set_input_delay -max 2.2 -clock clk $request
set_input_delay -min 0.5 -clock clk $request


# RSTB is released through the synchroniser; the latches hold their cleared value until RDY
set_false_path -from [get_ports RSTB]

# RD and WR must settle 0.1 ns before the next rising edge: the launch gates see CLK through
# their own inverter, about as slow as the NOR that RD and WR pass first. DR
# and BMR may come up to 1.0 ns after it: the masked column selects fall once CSEN rises, and
# the write drivers wait for WDEN, both inside t_bw.
set_output_delay -max 0.1 -clock clk [get_ports {AR[*] RD WR RDY}]
set_output_delay -max -1.0 -clock clk [get_ports {DR[*] BMR[*]}]
set_output_delay -min 0.0 -clock clk [all_outputs]

# --- output delay bounds of the simulation view -------------------------------------------------
set f [open $::env(RBS_SEQ_DELAYS)]
while {[gets $f line] >= 0} {
  if {[regexp -nocase {^\s*\.param\s+seq_(max|min)_(\w+)\s*=\s*(\S+)} $line -> kind out value]} {
    set bound($kind,[string toupper $out]) [expr {$value * 1e9}]
  } elseif {[regexp -nocase {^\s*\.param\s+pre_latency_(early|late)\s*=\s*(\S+)} $line -> kind value]} {
    set pre($kind) [expr {$value * 1e9}]
  }
}
close $f

# PRE, the access closed, rises after CLK falling, at the latency that the macro bench measures
# at ss_cold (late) and ff_hot (early). It opens the D and BM latches through their enable, a
# clock pin, so it is a clock here: its rise, late by that latency, launches DR and BMR through
# the latches to the output check at the next CLK rising edge. CLK rising shuts the latches
# before PRE falls, so the fall is put at that edge with no delay.
foreach kind {early late} {
  if {![info exists pre($kind)]} {
    error "rbs_seq.sdc: no pre_latency_$kind in $::env(RBS_SEQ_DELAYS)"
  }
}
create_clock -name pre -period 10.0 -waveform {5.0 10.0} [get_ports PRE]
set_clock_latency -source -rise -early $pre(early) [get_clocks pre]
set_clock_latency -source -rise -late $pre(late) [get_clocks pre]
set_clock_latency -source -fall 0.0 [get_clocks pre]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [get_ports PRE]

foreach {out ports} {AR {AR[*]} DR {DR[*]} BMR {BMR[*]} RD RD WR WR RDY RDY} {
  foreach kind {max min} {
    if {![info exists bound($kind,$out)]} {
      error "rbs_seq.sdc: no seq_${kind}_[string tolower $out] in $::env(RBS_SEQ_DELAYS)"
    }
  }
  set_max_delay $bound(max,$out) -from [all_inputs] -to [get_ports $ports]
  set_min_delay $bound(min,$out) -from [all_inputs] -to [get_ports $ports]
}
