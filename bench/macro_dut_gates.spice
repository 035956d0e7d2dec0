* ==============================================================================================
* macro_dut_gates.spice  macro under test, sequencer on kit cells
* ==============================================================================================
* Benches of a held state (power-down, stopped clock) use it. With no event-driven device
* ngspice keeps its default time-step control, and the sequencer leaks from VDDP as on silicon.
.include $ROOT/netlist/rbs_macro.spice
.include $ROOT/bench/seq_gates_view.spice
.include $ROOT/bench/macro_pins.spice
