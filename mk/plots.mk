# Datasheet plots from a run's spec folder (RUN), and from another for the top bench (TOP_RUN)

PLOT_DIR := doc/img

.PHONY: plots
plots:
	@test -n "$(RUN)" || { echo "make plots RUN=<spec folder of a run> [TOP_RUN=...] [NOTE=...] [TOP_NOTE=...]"; exit 1; }
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check matplotlib
	MPLBACKEND=Agg python3 tools/plots.py $(RUN) --out $(PLOT_DIR) --note "$(NOTE)" \
		$(if $(TOP_RUN),--top-run $(TOP_RUN)) $(if $(TOP_NOTE),--top-note "$(TOP_NOTE)")
