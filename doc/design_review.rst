Design review
=============

The plan was reviewed against the specification before design work started, and a second set of
cases was raised later by reading the plan again. The table keeps each finding with its failing case,
its severity, the fix and the test or run that covers it. Rows 1 to 9 are the first review and rows 10
to 13 the second. Rows 14 to 23 come from a review of the design as built, which read the
specification, the plan and the netlists, ran short benches at added corners, and covered the later
changes to the plan (VBIAS 1.0 V, the 1:16 tail, the buffer's preamplifier, the detector's arming latch,
preamplifier and replica tap, the gated CLKD, the tail filter and the varactor gate resistors). A run
that has not been made yet is marked as such.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Device stress. With 0.53 V a side on drains at VDD, the pair's drain reaches 1.85 V to bulk at
       1.32 V, over the model card's 1.6 V. The varactor oxide and the off bank switches see similar
       voltages.
     - high
     - Amplitude held near 0.25 V a side at fast. Tank of 2 x 1.0 nH. Varactor AC-coupled and biased
       from VBIAS, off bank nodes held at VBIAS. The tail was later cut to 1.6 mA (row 12).
     - Project rows stress_top (top.v_stress_max_v) and stress_tune (tune.v_stress_max_v), at most
       1.6 V at every corner
   * - 2
     - Wake count. EN 1 ns after a REFCLK edge at slow put READY at 249 ns, because the budget left
       out the register cycle and the sampling edge raced the comparator.
     - high
     - Comparator decides on the falling edge, READY on the fourth rising edge after the one that
       registered TRIP.
     - Row wake_time (top bench, EN 1 ns after an edge), the EN-phase records at slow (seven phases)
       and row logic_bench, whose testbench checks the count at 100 EN phases.
   * - 3
     - Tail settling. A registered SETTLE and a slow tail gate net let TRIP fire mid-ramp at fast, so
       the amplitude at READY fell below 90%.
     - high
     - SETTLE = EN AND NOT READY, combinational. 100 uA reference. The gate filter is 2 MOhm and 5 pF
       for phase noise (row 11), so the bypass carries the whole wake charging.
     - top.i_tail_30ns_ma printed; rows wake_time and wake_amplitude
   * - 4
     - Sleep with REFCLK running. Flops and an ungated comparator clocked at 40 MHz draw about 7 uA at
       fast, 85 C.
     - high
     - REFCLK gated by EN at the input, comparator clock gated by WAKE, comparator tail cut by WAKE.
     - Row sleep_current, REFCLK toggling through the sleep bench with the logic on transistors
   * - 5
     - Tuning range. bcs cap_cmim moves the bottom of a 2.28 to 2.62 GHz range above 2.400 GHz.
     - high
     - Typical range designed for about 2.24 to 2.64 GHz.
     - Rows band_low, band_high, band_no_gap, code_step and fine_tune at every corner (schematic)
   * - 6
     - Headroom at 1.08 V, -40 C with 0.53 V a side: pair and tail cascode cannot both stay saturated.
     - medium
     - Resolved by the amplitude of row 1. In the first simulation the tail still collapsed at slow,
       which row 11 fixes.
     - Rows function and startup_mismatch at slow
   * - 7
     - Start-up from round-off. Without a differential seed the oscillator starts from about 1e-16 V.
     - medium
     - Benches add kT/C-sized current kicks into one tank node. A single kick before the tail is up
       decays, so the benches use a train of kicks every 4 ns from 2 ns after wake.
     - Stated in benches/seed.spice, used by every oscillating bench
   * - 8
     - Supply and corner pairing of the varactor's C-V with its gate at VDD.
     - medium
     - The AC-coupled varactor biased from VBIAS removes the supply term.
     - Crossings run (slow and cold, fast and hot at low supply) not made yet
   * - 9
     - CPU time of the top bench with the sequencer on transistors and of one pnoise run per kick.
     - medium
     - Top bench runs the sequencer through d_cosim, pnoise applies a node's 16 kicks in one run, the
       sleep bench keeps the logic on transistors.
     - CI wall time in the README
   * - 10
     - Tuning and phase noise are judged on the schematic core. At slow, code 0 and tune 1.1 V the top
       of the band has about 36 fF a side of margin, which a layout can use up.
     - high
     - The core is drawn (layout/lirano_core.py) and signed off alone in its own configuration (DRC,
       LVS, extraction, and the core_oscillates row at tt, slow and fast). The macro's configuration
       gives lirano_core its layout, so the tune, pnoise and every other bench simulate the extracted
       core. The extraction moved the band down by about 2% at the bottom and 4% at the top, so the
       centring cap went from 2.38 to 2.10 pF (the note on the core as drawn).
     - Rows band_low, band_high, band_no_gap, code_step, fine_tune and phase_noise on the extracted
       core at every corner; core_oscillates in signoff/lirano_core.toml
   * - 11
     - Bias-resistor noise modulates the varactor and the pair's gate bias, which pure tank and tail
       kicks leave out.
     - medium
     - The pnoise bench measures the frequency sensitivity to the varactor and pair gate bias and adds
       the noise of the VBIAS source, the tune pin's source and the rppd network through it. With
       400 kOhm on the varactor gates the bias part was -110.5 dBc/Hz at typical, code 0; the varactor
       gate resistors are now 1.2 MOhm, and the bias part is -112.7, most of it the tune pin's 1 kOhm
       source (signoff sim pnoise at tt, 2026-12-24; the note on the phase-noise attempts).
     - pnoise bench (bias part in pnoise.json), row phase_noise at every corner
   * - 12
     - Device stress at code 0. With a fixed inductor series resistance the tank resistance rises with
       frequency squared, so at fast, code 0 and tune 1.1 V (2.8 GHz) the drain passes 1.6 V to bulk
       although code 4 is safe. No bench looked there.
     - high
     - The tune bench prints the largest terminal voltage over all codes and tunes. With a 1.8 mA tail
       the tune deck at fast, code 0 gave 1.598 V, too close to the limit, so the tail mirror was set
       to 1:16 (1.6 mA), which gave 1.563 V (Design failures and their fixes, "Drain stress at fast, code 0").
     - Project row stress_tune at every corner
   * - 13
     - The detector's trip level was never run with mismatch or at the weakest code. At slow, code 7
       and tune 0.1 V the settled amplitude is smallest, and a few offsets together could stop TRIP
       for good.
     - high
     - The startup bench runs code 7 and tune 0.1 V with the detector, replica and comparator as
       loads, and reads TRIP as well as the swing. The replica gates are coupled to both tank sides,
       so they follow the tank's common mode at wake. The comparator clock starts only once the
       sequencer's reset has released, so no decision is made on unsettled detector nodes, and the
       bench clocks it at that earliest phase. The first mismatch run showed the case: the
       comparator's offset (5 mV sigma) exceeded the margin, so a preamplifier now sits ahead of the
       StrongARM and the trip level moved to 64% of the smallest settled swing.
     - Project rows trip_weakest (TRIP held 140 to 150 ns after wake) and trip_not_early (no TRIP
       before the swing first reaches 40% of its settled peak), 30 fixed-seed mismatch samples at slow
   * - 14
     - Wake at the weakest code. At slow, code 7, VTUNE 0.1 V, READY came 224.4 ns after EN, about
       227 ns at the slowest EN phase, because only the reference current charged the 5 pF tail filter
       and the mirror gate during SETTLE (tail at 23% of its current 30 ns after EN).
     - medium
     - The tail splits SETTLE into a boost phase, in which five times the reference current charges the
       mirror gate into a diode five times the reference device (same current density), and a bypass
       phase that trims the gate to the reference. At slow, code 7, READY now comes 176.4 ns after
       EN at its slowest phase (signoff sim top_weak at slow, 2026-12-25).
     - Project rows wake_time_weakest and wake_amplitude_weakest (bench top_weak: code 7, VTUNE 0.1 V,
       EN 24 ns after a REFCLK edge) at every corner
   * - 15
     - Tail per bank code. At fast, code 0, VTUNE 1.1 V the drain is 1.534 V above bulk (1.543 V at ff,
       1.32 V, -40 C) against 1.6 V, a 3.6% margin, where the tank's resistance is highest.
     - medium
     - Not built. With the extracted core the margin first fell to 0.5% (1.591 V), which row 25 traced to
       a leak into the tail filter; with that mended the figure is 1.551 V at fast, a 3.1% margin
       (signoff run signoff/lirano.toml on commit 4a4125a). A tail whose mirror units follow the bank
       code would lower the current at code 0 and could give amplitude and phase noise back at code 7.
     - Open item; stress_tune at every corner and in the crossings run
   * - 16
     - Current after EN falls. At ff, 1.32 V, 85 C with wcs passives the top bench counted 12.8 uA 60 to
       80 ns after EN fell, above its own 10 uA check. The detector's followers keep conducting into their
       grounded sources until their gates have discharged through the 115 kOhm bias divider.
     - medium
     - An NMOS clamps the detector's divider to VSS in sleep, so the follower gates lose their bias
       through their 50 kOhm resistors within a few ns. The top bench prints t_sleep_ns, the time after
       EN falls until the supply current stays below 2 uA, in windows of one REFCLK period (45 ns at tt
       and slow and 175 ns at fast in the clean-clone CI run on commit ba91782). The crossing itself has
       not been rerun with the clamp.
     - The top bench's check c_idd_post at the crossings run; top.t_sleep_ns printed at every corner
   * - 17
     - Frequency drift after READY. At tt the varactor gates relaxed through 1.2 MOhm after READY (the
       frequency fell 3.5 MHz with 7.9 us), the tail dipped 12.7 uA when SETTLE fell and took about 10 us
       to recover, and VBIAS and the pair gates were 3.3 mV low at READY. The first varactor gate bypass
       (2u/0.13u) also loaded the tank, so the swing during SETTLE was 12% low and READY came at 86 to
       89% of the final amplitude.
     - medium
     - Varactor gate bypass switches 1u/1u (0.9% of the swing). Tail filter resistor in four pieces whose
       joints are tied to the gate during SETTLE, equal bypass switches with half-size dummies: in a
       tail-only deck the tail moves by 0.16 to 0.57% in the 3 us after SETTLE falls. The figures assume
       VBIAS from 1.0 V through 10 kOhm (the note on wake, settle and sleep entry). The drift itself is
       not removed: a PMOS switch conducts more while the varactor gate swings above VBIAS than below,
       so it rectifies the swing and holds the gate's mean 7.6 mV below VBIAS during SETTLE, with 2u/0.13u
       as with 1u/1u. With READY at 142 ns the frequency still fell from 2385.60 to 2384.50 MHz between
       160 and 1150 ns (dev deck of core, tail, inductor, buffers and detector at tt, 5 ps step). A switch
       that conducts evenly both ways (an NMOS beside each PMOS) changes the core's topology and is not
       made. The bench that prints the drift is not built yet: 2.2 us at tt with a 25 ps step took over
       20 CPU minutes.
     - Open item: printed drift of the frequency from READY to a few microseconds after it
   * - 18
     - Trip level when hot. At slow, 1.08 V, 85 C, code 7 and VTUNE 0.1 V, the startup testbench with
       30 fixed-seed samples missed trip_weakest in 8 samples, and at ff, 1.32 V, 85 C with wcs passives
       TRIP never rose, so READY never rose. The followers ran in moderate inversion, so their
       rectification at the settled swing fell to about the 18.5 mV replica offset when hot.
     - high
     - Detector bleeds of 200 kOhm put the followers in weak inversion, where they rectify about a
       third more, and a 1.5 kOhm replica tap sets the offset to 14 mV at 1.08 V and 17 mV at 1.32 V,
       between the 40% bound (5 to 7 mV of rectification at every corner) and the smallest settled
       swing (about 24 mV, slow, 1.08 V, 85 C). Without mismatch TRIP holds with 7.1 mV to spare at ff,
       1.32 V, 85 C with wcs passives, where it had -5.1 mV before (the buffer and detector note).
     - Project rows trip_weakest and trip_not_early at slow (30 samples), and the same figures as
       trip_weakest_hot and trip_not_early_hot (slow, 85 C, 5 samples), trip_weakest_high_supply and
       trip_not_early_high_supply (slow, 1.32 V and 85 C, 5 samples), trip_weakest_fast
       and trip_not_early_fast (fast, 5 samples). The crossing with wcs passives stays in the crossings
       run.
   * - 19
     - Earliest comparator decision. When EN rises while REFCLK is high, the gated clock rises with EN
       and clocks the synchroniser, so the first falling CLKD edge can come 25 ns after EN (26.5 ns with
       EN 11 ns after a rising edge), while the sequencer note and the startup testbench assumed at
       least 37.5 ns.
     - medium
     - The logic is unchanged. The startup testbench clocks the comparator at the true earliest phase
       (CLKD rising 12.5 ns and falling 25 ns after WAKE), and the sequencer note gives the range of
       25 to 50 ns with its cases.
     - Rows trip_not_early, trip_not_early_hot, trip_not_early_high_supply and trip_not_early_fast, all
       with the comparator clocked at the earliest phase
   * - 20
     - Runt output pulses. READY is not synchronous with the tank and its edge takes up to 254 ps, so
       the first OUTN pulse at fast was 160.6 ps wide against 196.6 ps, and the last OUTP pulse at tt
       reached only 1.162 V. A divider can miscount a runt.
     - medium
     - Each buffer retimes READY to its own output: a flip-flop on a falling edge of the squared
       signal, a latch open while it is high and a latch open while it is low, whose output gates the
       output stage. The enable changes only early in a low phase, so pulses start and stop whole. When
       EN falls, the buffer runs on for about 5 ns through an RC-delayed stop, so the enable can leave
       on a falling edge before the headers are cut.
     - Top-bench figures out_pulse_min_pct and out_peak_min_v, with project rows out_pulse_min and
       out_peak_min_tt, out_peak_min_slow and out_peak_min_fast at every corner
   * - 21
     - EN phase at slow. The wake count depends on where EN falls in the REFCLK period, and only one
       phase was run per corner.
     - low
     - None needed if READY holds 250 ns at every phase. The sweep is a make target.
     - `make wake-phase` (EN at 0.2, 1, 6, 11, 16, 21 and 24 ns after an edge, codes 4 and 7, slow),
       recorded in the note on records
   * - 22
     - Time step. At tt the tank frequency read 2384.65 MHz at a 5 ps step, 2388.40 MHz at 2 ps and
       2388.94 MHz at 1 ps, so the tune bench read about 0.18% low, too much under a 0.5%
       model-agreement row.
     - medium
     - The tune bench ran at 2 ps, where halving the step moved the frequency by 0.023%, and reads
       24 periods from 9 ns, which agrees with the old 20 to 45 ns window within 0.003%. Every bench
       now integrates by the trapezoidal rule, which reads the same frequency at twice the step: the
       tune bench runs at 4 ps, where halving the step moves it by 0.022% (step study on commit 8956199).
     - `make step-study`, recorded in the note on records; tune bench at 4 ps
   * - 23
     - Crossings. The three sign-off corners do not reach fast and hot at low supply, slow and cold at
       high supply, passives against transistors, or the sf and fs corners.
     - medium
     - Each block's shortest bench runs once at nine crossings, and each miss is mended or listed.
     - `make crossings`, recorded in the note on records
   * - 24
     - Extracted pair simulated finger by finger. Magic writes one device a finger, and the kit's MOS
       parameters scale the outer fringe capacitance by the number of fingers, so each 10 um finger of
       the pair carried about 2 fF more on its drain and on its source than inside the ng=32 device the
       PCell draws: the band sat 3.3% low at code 4 and the core's swing at tt was 649 against 721 mV.
     - high
     - The sign-off simulates Magic's netlist with each device's fingers merged into the kit's
       multi-finger form (tools/merge_fingers.py, the cell key extracted), with every wiring capacitor
       kept; centring cap 2.35 pF. Runs are also about 1.7 times faster.
     - Every macro bench and core_oscillates on the merged netlist; LVS and the capacitance check of
       signoff on it
   * - 25
     - Leak into the tail filter when hot. At fast the boost source (XHMS and XHM in series, both off)
       leaked 10.7 nA into the 2 MOhm filter, which lifted the mirror gate 18.5 mV: 1.88 mA in the tail
       instead of 1.6 mA, and stress_tune at 1.591 V.
     - high
     - Two small NMOS hold the node between XHMS and XHM at VSS while awake and out of the boost. An
       operating point at fast then gave 0.34 mV between the gates and 1.627 mA.
     - stress_tune at fast (1.551 V, signoff run on commit 4a4125a); the crossings run
   * - 26
     - Tune bench on a fallback operating point. When gmin and source stepping fail, ngspice's
       transient fallback runs 10 us, one time constant of the tail filter; at slow, code 3 the tail
       stood at 7 uA and the tank never started, so the frequency read would have been the kick's ringing.
     - high
     - The fallback runs 200 us, and the bench prints the smallest swing of its runs.
     - Project row tune_running (at least 200 mV; 522.8 mV at slow in the run on commit 4a4125a)
   * - 27
     - ISF estimate's mean sensitivity from a one-sided 2 uA static step, within the 40 kHz that
       settling leaves between two runs; at fast it gave the tail cascode a part of -107 dBc/Hz.
     - medium
     - +-20 uA injections, the mean ISF from the difference of the two frequencies.
     - phase_noise at every corner with the new estimate
   * - 28
     - Boost switch overstressed in sleep when cold: 1.669 V across XHNE at ss, 1.32 V, -40 C (crossings
       run on commit 8956199), its source node left at -0.35 V when EN fell.
     - medium
     - An NMOS clamp holds that node at VSS in sleep.
     - stress_top at the sign-off corners; the crossings' top bench rerun on commit a0793e7 (note on
       records)
   * - 29
     - Output runt at one EN phase: the retiming flip-flop met READY's slow edge at slow, code 7, EN 21 ns
       after the edge, and the first OUTN pulse left 21.8% wide at 0.76 V (EN-phase sweep on 8956199);
       the first pulse was 44.7% at ss, 1.08 V, 85 C (crossings).
     - high
     - Open. A second flip-flop, a sharpened READY and faster clock inverters mended the case but failed
       two crossings, so they were not adopted (doc/design_failures.md).
     - signoff/pending output_retiming; out_pulse_min at the sign-off corners
   * - 30
     - Output duty 71.8% at ss, 1.08 V, -40 C with bcs passives (2.562 GHz at code 4, crossings run on
       8956199); the row out_pulse_min counts high pulses only.
     - medium
     - Open, not analysed yet.
     - signoff/pending output_duty_cold
   * - 31
     - Top bench's sleep-entry windows of 20 ns, shorter than a REFCLK period: at fast the current into
       VDD read 1.60 to 2.00 uA from window to window and t_sleep_ns 210 with sleep_reached 0 (clean-clone
       CI run on f572a76).
     - low
     - Windows of one REFCLK period: 175 ns at fast, 45 ns at tt and slow (clean-clone CI run on
       713dcdd).
     - top.t_sleep_ns and sleep_reached at every corner
   * - 32
     - The model bench's transistor decks reach their operating point at slow partly through ngspice's
       transient fallback; with the inductor entered 20% high the fallback failed and the bench gave no
       figure (signoff run --only faults on 25be956).
     - medium
     - Open. The planted inductor fault enters 10% low and is judged at fast, where the bench gave a
       figure (model bench on a patched copy of 5e5dad1).
     - signoff/pending model_bench_op; the fault tank_inductance_value in CI
   * - 33
     - First wake soon after a fast supply ramp. The varactor gates, lifted above VBIAS, are not back by
       READY, so the frequency is off.
     - medium
     - Hold EN low for several gate time constants (datasheet).
     - No testbench ramps the supply
   * - 34
     - EN high from power-up. No register is reset, so READY can rise before the tank starts.
     - high
     - EN must be low at least once after VDD is up (datasheet, sequencer note).
     - Not covered by a testbench
   * - 35
     - Supply noise. Above about 24 kHz the varactor gates follow VDD through their coupling caps, far
       beyond the DC pushing.
     - medium
     - VDD as quiet as VTUNE (datasheet). The estimate leaves supply noise out.
     - Not characterised
