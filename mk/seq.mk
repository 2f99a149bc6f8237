# Sequencer

SEQ_BUILD      := build/seq
SEQ_CELL_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBERTY    := $(SEQ_CELL_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELL_MODELS := $(SEQ_CELL_DIR)/verilog/primitives.v $(SEQ_CELL_DIR)/verilog/sky130_fd_sc_hd.v

.PHONY: seq seq_sim seq_gate_sim

seq: $(SEQ_BUILD)/seq.vvp $(SEQ_BUILD)/seq_synth.v $(SEQ_BUILD)/seq.cdl

SEQ_MODEL_FILES := $(SEQ_BUILD)/ideal_params.txt $(SEQ_BUILD)/equations.txt
SEQ_MODEL_ARGS  := +params=$(SEQ_BUILD)/ideal_params.txt +table=$(SEQ_BUILD)/equations.txt

# Run the bench on the RTL, around the model with the ideal equations
seq_sim: $(SEQ_BUILD)/seq_tb.vvp $(SEQ_MODEL_FILES)
	vvp -n $< $(SEQ_MODEL_ARGS)

$(SEQ_BUILD)/seq_tb.vvp: rtl/seq.sv model/fbank_model.sv tb/seq_tb.sv
	@mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -Wall -o $@ rtl/seq.sv model/fbank_model.sv tb/seq_tb.sv

# Write the ideal parameters and the equations' samples from zammux
$(SEQ_BUILD)/ideal_params.txt: zammux/model.py zammux/biquad.py
	@mkdir -p $(SEQ_BUILD)
	python3 -m zammux.model ideal $@

$(SEQ_BUILD)/equations.txt: zammux/model.py zammux/biquad.py
	@mkdir -p $(SEQ_BUILD)
	python3 -m zammux.model table $@

# Run the bench on the synthesised netlist
# The kit's cell models take 1 ns per cell here, so outputs may settle 5 ns after an edge.
seq_gate_sim: $(SEQ_BUILD)/seq_gate_tb.vvp $(SEQ_MODEL_FILES)
	vvp -n $< $(SEQ_MODEL_ARGS)

$(SEQ_BUILD)/seq_gate_tb.vvp: $(SEQ_BUILD)/seq_synth.v model/fbank_model.sv tb/seq_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -Pseq_tb.SETTLE=5 -o $@ \
		$(SEQ_CELL_MODELS) $(SEQ_BUILD)/seq_synth.v model/fbank_model.sv tb/seq_tb.sv

# Build the d_cosim model
$(SEQ_BUILD)/seq.vvp: rtl/seq_cosim.sv rtl/seq.sv
	@mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -Wall -o $@ rtl/seq_cosim.sv rtl/seq.sv

# Synthesise to sky130_fd_sc_hd
$(SEQ_BUILD)/seq_synth.v: rtl/seq.sv synth/seq.tcl
	@mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp SEQ_LIBERTY=$(SEQ_LIBERTY) yosys -q -l $(SEQ_BUILD)/seq_synth.log -c synth/seq.tcl
	@grep -E 'cells$$|Chip area' $(SEQ_BUILD)/seq_stat.txt

# Place and route with the stock OpenROAD flow, and write the routed block as kit cells
# spice/seq_gates.spice connects to the netlist's ports by position, so their order is checked.
SEQ_CDL_PORTS := bias_en clk cmfb_a cmfb_b pd ph1[0] ph1[1] ph1[2] ph1[3] ph2[0] ph2[1] ph2[2] ph2[3] \
	ready rst sel[0] sel[1] sel[2] sel[3] slot[0] slot[1] valid VSS VDD

$(SEQ_BUILD)/seq.cdl: rtl/seq.sv $(wildcard flow/*) zammux/flow_report.py
	flow/seq_flow.sh $(SEQ_BUILD)/flow
	@ports="$$(awk '$$1 == ".SUBCKT" && $$2 == "seq" { found = 1; $$1 = $$2 = ""; print; next } \
		found && /^\+/ { sub(/^\+/, ""); print; next } { found = 0 }' $(SEQ_BUILD)/flow/seq.cdl | xargs)"; \
	[ "$$ports" = "$(SEQ_CDL_PORTS)" ] || { echo "$@: the ports of seq are '$$ports'"; exit 1; }
	cp $(SEQ_BUILD)/flow/seq.cdl $@
