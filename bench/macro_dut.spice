* ==============================================================================================
* macro_dut.spice  macro under test, sequencer as cosim view
* ==============================================================================================
* The sequencer runs in d_cosim with the flow's slow-corner delays.
.include $ROOT/netlist/rbs_macro.spice
* not a listed cell, as it includes files beside it
.include $ROOT/netlist/rbs_seq.spice
.include $ROOT/bench/macro_pins.spice
