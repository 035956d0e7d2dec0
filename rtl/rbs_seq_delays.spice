* ==============================================================================================
* rbs_seq_delays.spice  sequencer output delay bounds
* ==============================================================================================
* Seconds, in plain numbers: flow/rbs_seq.sdc reads them in Tcl. seq_max_* holds at the slow
* Liberty corner (ss_n40C_1v40, +5 % derate), seq_min_* at the fast one (ff_n40C_1v65, -5 %),
* each output into 5 fF; the view delays every output change by its seq_max_*.
* DR and BMR open on PRE through their gated enable and its clock tree. The flow times PRE as a
* clock; 4.3 ns holds its path to DR at the slow corner (3.75 ns in the routed netlist).
.param seq_max_ar    = 2.5e-9
.param seq_min_ar    = 0.2e-9
.param seq_max_dr    = 4.3e-9
.param seq_min_dr    = 0.2e-9
.param seq_max_bmr   = 4.3e-9
.param seq_min_bmr   = 0.2e-9
.param seq_max_rd    = 2.5e-9
.param seq_min_rd    = 0.2e-9
.param seq_max_wr    = 2.5e-9
.param seq_min_wr    = 0.2e-9
.param seq_max_rdy   = 2.5e-9
.param seq_min_rdy   = 0.2e-9

* PRE's rise after CLK falling, from the macro bench's pre_latency_max_ns at ss_cold (1.33 ns)
* and pre_latency_min_ns at ff_hot (0.56 ns) on the extracted core with the wire loads, rounded
* outwards; the SDC gives them to PRE as its source latency.
.param pre_latency_late  = 1.4e-9
.param pre_latency_early = 0.5e-9
