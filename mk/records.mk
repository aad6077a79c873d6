# Records outside sign-off: runs too long for CI, kept in doc/records.md and doc/inversion_level.md

RECORDS := build/records
RECORD_JOBS ?= 4
CROSSINGS := ff_1v08_85c,ss_1v32_m40c,ss_1v08_85c,ss_1v32_85c,ss_1v08_m40c_bcs,ff_1v32_85c_wcs,sf_1v2_27c,fs_1v2_27c,ff_1v32_m40c
CROSSING_BENCHES := tune startup top sleep buffer_loop

.PHONY: records step-study crossings inversion
records: step-study crossings inversion

step-study:
	mkdir -p $(RECORDS)
	signoff sim records/records.toml step --corner tt -j 1 --out $(RECORDS)/step | tee $(RECORDS)/step.log
	grep '^run step' $(RECORDS)/step/spec/step/tt/run.log

# Without mismatch, since each bench runs once at each crossing
crossings: build
	mkdir -p $(RECORDS)
	signoff sim records/records.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(RECORD_JOBS) \
		--out $(RECORDS)/crossings | tee $(RECORDS)/crossings.log
	python3 tools/record_table.py $(RECORDS)/crossings.log f_min_ghz f_max_ghz step_max_pct range_min_pct \
		v_stress_max_v vpp_diff_mv trip_late trip_early t_ready_ns errors i_ua pm_deg failure

inversion:
	python3 tools/inversion.py --jobs $(RECORD_JOBS) | tee build/inversion.md
