# ==============================================================================================
# rtl.mk  sequencer model, gate netlist and Liberty energy
# ==============================================================================================
# rbs_seq builds: the Icarus model behind the simulation view, the gate netlist on the kit's
# transistor cells for the energy bench (DR-4), and that netlist's read energy from Liberty.
# Run from the project root.
SEQ_OUT  := build/seq
SEQ_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: seq-vvp seq-netlist seq-liberty-energy

# netlist/rbs_seq.spice includes rbs_seq_cosim.spice: the d_cosim model, holding the .vvp's
# absolute path, as d_cosim opens it from the simulator's working folder
seq-vvp: $(SEQ_OUT)/rbs_seq.vvp $(SEQ_OUT)/rbs_seq_cosim.spice

$(SEQ_OUT)/rbs_seq.vvp: rtl/rbs_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s rbs_seq -o $@ $<

$(SEQ_OUT)/rbs_seq_cosim.spice: $(SEQ_OUT)/rbs_seq.vvp
	printf '%s\n' '* d_cosim model of rbs_seq (made by rtl.mk)' \
	  '.model rbs_seq_cosim d_cosim simulation="ivlng" delay=1e-12' \
	  '+ sim_args=["$(abspath $<)"]' > $@

seq-netlist: $(SEQ_OUT)/rbs_seq_gates.spice

$(SEQ_OUT)/rbs_seq_gates.json: rtl/rbs_seq.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(SEQ_OUT)/rbs_seq_gates.log -p "read_verilog -sv $<; \
	  synth -top rbs_seq -flatten; delete t:\$$scopeinfo; \
	  dfflibmap -liberty $(SEQ_LIB) -dont_use *lpflow*; \
	  abc -liberty $(SEQ_LIB) -dont_use *lpflow*; opt_clean; \
	  stat -liberty $(SEQ_LIB); write_json $@"

$(SEQ_OUT)/rbs_seq_gates.spice: $(SEQ_OUT)/rbs_seq_gates.json scripts/seq_gates_spice.py
	python3 scripts/seq_gates_spice.py $< $(SEQ_KIT) $@

# --- Liberty estimate of the sequencer's read energy (DR-4), recorded in runs/ -----------------
# Compared with the energy bench's seq_energy_pj of the CI run named below
SEQ_ENERGY_PJ  := 0.2194
SEQ_ENERGY_RUN := CI run of commit f225b50

seq-liberty-energy: $(SEQ_OUT)/rbs_seq_gates.json
	python3 scripts/seq_liberty_energy.py $< $(SEQ_LIB) tests/cases/energy_accesses.csv \
	  --work $(SEQ_OUT)/liberty_energy --out runs/dr4_liberty_estimate \
	  --reference-pj $(SEQ_ENERGY_PJ) --reference-run "$(SEQ_ENERGY_RUN)"
