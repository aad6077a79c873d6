# Sequencer views: the Icarus image for d_cosim and the standard-cell netlist on transistors

SEQ_BUILD := build/seq
SEQ_RTL := rtl/lirano_seq.sv
SEQ_STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQ_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: seq
seq: $(SEQ_BUILD)/lirano_seq.vvp $(SEQ_BUILD)/lirano_seq_cells.spice

$(SEQ_BUILD)/lirano_seq.vvp: $(SEQ_RTL) benches/seq_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s lirano_seq_cosim -o $@ $^

# yosys-abc writes its scratch files under TMPDIR
$(SEQ_BUILD)/lirano_seq.json: $(SEQ_RTL) flow/synth_seq.tcl $(SEQ_LIBERTY)
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/yosys.log -c flow/synth_seq.tcl

$(SEQ_BUILD)/lirano_seq_cells.spice: $(SEQ_BUILD)/lirano_seq.json tools/seq_spice.py $(SEQ_STDCELL_SPICE)
	python3 tools/seq_spice.py $< $(SEQ_STDCELL_SPICE) $@
