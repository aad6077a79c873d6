# The Verilog-A model, compiled by OpenVAF, and its tuning curves at tt, slow and fast

MODEL_OSDI := build/model/lirano.osdi
CURVES := build/curves

.PHONY: model curves
model: $(MODEL_OSDI)

$(MODEL_OSDI): models/lirano.va
	mkdir -p $(@D)
	openvaf $< -o $@
