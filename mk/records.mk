# Records outside sign-off: runs too long for CI, kept in doc/records.md and doc/inversion_level.md

RECORDS := build/records
RECORD_JOBS ?= 4
CROSSINGS := ff_1v08_85c,ss_1v32_m40c,ss_1v08_85c,ss_1v32_85c,ss_1v08_m40c_bcs,ff_1v32_85c_wcs,sf_1v2_27c,fs_1v2_27c,ff_1v32_m40c
CROSSING_BENCHES := tune startup top sleep buffer_loop

.PHONY: records step-study crossings wake-phase inversion
records: step-study crossings wake-phase inversion

step-study:
	mkdir -p $(RECORDS)
	signoff sim records/records.toml step --corner tt -j 1 --out $(RECORDS)/step | tee $(RECORDS)/step.log
	grep '^run step' $(RECORDS)/step/spec/step/tt/run.log

# Without mismatch, since each bench runs once at each crossing
crossings: build
	mkdir -p $(RECORDS)
	signoff sim records/records.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(RECORD_JOBS) \
		--out $(RECORDS)/crossings | tee $(RECORDS)/crossings.log
	python3 tools/record_table.py --runs $(RECORDS)/crossings f_min_ghz f_max_ghz step_max_pct range_min_pct \
		overlap_min_pct v_stress_max_v vpp_min_mv vpp_diff_mv trip_late trip_early t_ready_ns errors duty_pct \
		out_pulse_min_pct out_peak_min_v i_ua pm_deg failure

inversion:
	python3 tools/inversion.py --jobs $(RECORD_JOBS) | tee build/inversion.md

# EN at 0.2, 1, 6, 11, 16, 21 and 24 ns after the REFCLK edge at 50.5 ns, at code 4 (top) and code 7 (top_weak)
EN_TIMES := 50.7e-9,51.5e-9,56.5e-9,61.5e-9,66.5e-9,71.5e-9,74.5e-9

wake-phase: build
	mkdir -p $(RECORDS)
	signoff sim signoff/lirano.toml top top_weak --corner slow --at ten=$(EN_TIMES) -j $(RECORD_JOBS) \
		--out $(RECORDS)/wake_phase | tee $(RECORDS)/wake_phase.log
	python3 tools/record_table.py --runs $(RECORDS)/wake_phase t_ready_ns amp_ready_pct t_cross_ns t_trip_ns \
		errors out_pulse_min_pct out_peak_min_v failure
