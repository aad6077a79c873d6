# The Verilog-A model, compiled by OpenVAF, and its tuning curves at tt, slow and fast

MODEL_OSDI := build/model/lirano.osdi
CURVES := build/curves

.PHONY: model curves
model: $(MODEL_OSDI)

$(MODEL_OSDI): models/lirano.va
	mkdir -p $(@D)
	openvaf $< -o $@

# The model bench at each corner gives the parameters, then the model alone sweeps the tune pin.
curves: build
	rm -rf $(CURVES)
	mkdir -p $(CURVES)
	set -o pipefail; for corner in tt slow fast; do \
		signoff sim signoff/lirano.toml model --corner $$corner -j 1 --out $(CURVES)/sim_$$corner \
			| tee -a $(CURVES)/signoff.log || exit 1; \
	done
	python3 tools/model_curves.py $(CURVES) $(CURVES)
	python3 tools/plot_curves.py $(CURVES) doc/img/tuning_curves.png \
		--title "Lirano model, tuning curves (make curves, commit $$(git rev-parse --short HEAD))"
