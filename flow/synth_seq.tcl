# Maps the sequencer RTL onto the kit's standard cells for its transistor-level view.
# Run from the project root as: yosys -c flow/synth_seq.tcl

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq

read_liberty -lib $liberty
read_slang rtl/lirano_seq.sv --top lirano_seq
hierarchy -check -top lirano_seq

# Generic synthesis
synth -top lirano_seq -flatten

# Cell mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Ties and port buffers
# WAKE is EN itself, and a SPICE subcircuit cannot short two ports, so every wire joined to a port
# gets a buffer. Constants get tie cells.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean

check -assert
tee -o $out/lirano_seq_stat.txt stat -liberty $liberty
write_json $out/lirano_seq.json
write_verilog -noattr $out/lirano_seq_cells.v
