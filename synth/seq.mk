SEQ_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: seq
seq: build/seq/tabis_seq.spice

build/seq/tabis_seq.json: rtl/tabis_seq.sv synth/seq.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) SEQ_OUT=$(@D) yosys -q -l $(@D)/yosys.log -c synth/seq.tcl

build/seq/tabis_seq.spice: build/seq/tabis_seq.json synth/json2spice.py
	$(PYTHON) synth/json2spice.py $< $(SEQ_KIT) $@

# RTL view for the long whole-circuit benches
seq: build/seq/tabis_seq.vvp

build/seq/tabis_seq.vvp: benches/tabis_seq_cosim.sv rtl/tabis_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^
