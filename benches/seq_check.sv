`timescale 1ns / 1ps

// Self-checking testbench of lirano_seq around a behavioural model of the tank and detector.
// The bench keeps its own count of gated REFCLK edges in each wake and of the rising edges in a row
// that saw TRIP high, predicts READY and CLKD from them, and compares every output with that
// prediction whenever anything moves. It prints failures = N at the end.
module lirano_seq_check;

    localparam real period = 25.0;

    logic EN = 1'bx;
    logic REFCLK = 1'b0;
    logic clock_run = 1'b1;
    logic sag = 1'b0;
    logic TRIP, WAKE, SETTLE, READY, CLKD;

    lirano_seq sequencer (
        .EN     (EN),
        .REFCLK (REFCLK),
        .TRIP   (TRIP),
        .WAKE   (WAKE),
        .SETTLE (SETTLE),
        .READY  (READY),
        .CLKD   (CLKD)
    );

    lirano_macro_model macro (
        .WAKE (WAKE),
        .CLKD (CLKD),
        .sag  (sag),
        .TRIP (TRIP)
    );

    // Reference clock
    // Clearing clock_run freezes REFCLK at its present level, high or low.
    always begin
        #(period / 2);
        if (clock_run)
            REFCLK = ~REFCLK;
    end

    // Failure log
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // Prediction
    // The gated clock also rises with EN when REFCLK is already high, and that runt counts as edge 1.
    // Edges 1 and 2 fill the reset synchroniser, so TRIP is first registered on edge 3.
    int      edge_count = 0;
    int      trip_run = 0;
    logic    ready_expected = 1'b0;
    realtime en_rise_time = 0.0;
    realtime first_clkd_fall = 0.0;

    always @(posedge REFCLK or posedge EN)
        if (EN && REFCLK) begin
            edge_count++;
            if (edge_count >= 3) begin
                if (trip_run >= 4)
                    ready_expected = 1'b1;
                trip_run = TRIP ? trip_run + 1 : 0;
            end
        end

    always @(posedge EN) begin
        en_rise_time = $realtime;
        first_clkd_fall = 0.0;
    end

    always @(negedge EN) begin
        edge_count = 0;
        trip_run = 0;
        ready_expected = 1'b0;
    end

    // Output checks
    // Each check waits 1 ps, so that the sequencer and the prediction have both settled.
    task automatic check_outputs();
        if (WAKE !== EN)
            fail($sformatf("WAKE %b with EN %b", WAKE, EN));
        if (READY !== (EN && ready_expected))
            fail($sformatf("READY %b, expected %b (edge %0d, TRIP run %0d)", READY,
                           EN && ready_expected, edge_count, trip_run));
        if (SETTLE !== (EN && !READY))
            fail($sformatf("SETTLE %b with EN %b and READY %b", SETTLE, EN, READY));
        if (CLKD !== (EN && REFCLK && edge_count >= 2))
            fail($sformatf("CLKD %b with EN %b, REFCLK %b, edge %0d", CLKD, EN, REFCLK, edge_count));
    endtask

    always @(EN or REFCLK or TRIP or WAKE or SETTLE or READY or CLKD or edge_count or ready_expected) begin
        #0.001;
        if (EN !== 1'bx)
            check_outputs();
    end

    // First comparator decision
    // It must fall between 25 and 50 ns after EN, never earlier.
    always @(negedge CLKD)
        if (EN && first_clkd_fall == 0.0) begin
            first_clkd_fall = $realtime;
            if ($realtime - en_rise_time < 25.0 - 0.001 || $realtime - en_rise_time > 50.0 + 0.001)
                fail($sformatf("first CLKD fall %0.3f ns after EN", $realtime - en_rise_time));
        end

    // Sequence helpers
    // The comparator's 2.6 ns is TRIP's rise less the falling CLKD edge in the same records below
    // (2.5 to 2.8 ns at slow, with EN 6 and 1 ns after the edge).
    task automatic detector(input real cross_ns);
        macro.cross_ns = cross_ns;
        macro.decide_ns = 2.6;
    endtask

    task automatic wake_at_phase(input real phase);
        @(posedge REFCLK);
        #(phase);
        EN = 1'b1;
    endtask

    task automatic sleep_for(input real time_ns);
        EN = 1'b0;
        #(time_ns);
    endtask

    // Waits for READY and returns its delay from EN, or -1 after the timeout
    task automatic wait_ready(input real timeout_ns, output real delay_ns);
        delay_ns = -1.0;
        fork : watch
            begin
                wait (READY === 1'b1);
                delay_ns = $realtime - en_rise_time;
                disable watch;
            end
            begin
                #(timeout_ns);
                disable watch;
            end
        join
    endtask

    // Waits for the gated edge that registers TRIP
    task automatic wait_registered();
        wait (trip_run == 1);
    endtask

    // Records of the top benches at slow
    // EN phase after a REFCLK rising edge and READY after EN, from the EN-phase sweep of the top
    // bench (code 4, detector crossing at 32.6 ns) and of top_weak (code 7, crossing at 41.0 ns),
    // `make wake-phase` on commit 8956199. The model must land within 1 ns of them, since the cosim
    // view there adds about 0.3 ns of input buffers and output inverters.
    real record_phase[7] = '{0.2, 1.0, 6.0, 11.0, 16.0, 21.0, 24.0};
    real record_code4[7] = '{150.141, 149.34, 169.34, 164.34, 159.341, 154.342, 151.341};
    real record_code7[7] = '{175.139, 174.341, 169.342, 164.341, 159.339, 154.34, 176.34};

    real delay;
    real phase;
    real worst;

    initial begin
        detector(32.6);

        // Reset, then sleep with REFCLK running
        #1;
        EN = 1'b0;
        #200;

        // Recorded EN phases
        for (int i = 0; i < 7; i++) begin
            detector(32.6);
            wake_at_phase(record_phase[i]);
            wait_ready(300.0, delay);
            if (delay < 0.0 || delay > record_code4[i] + 1.0 || delay < record_code4[i] - 1.0)
                fail($sformatf("code 4, EN %0.1f ns after REFCLK: READY at %0.3f ns, recorded %0.3f",
                               record_phase[i], delay, record_code4[i]));
            #50;
            sleep_for(60.0);

            detector(41.0);
            wake_at_phase(record_phase[i]);
            wait_ready(300.0, delay);
            if (delay < 0.0 || delay > record_code7[i] + 1.0 || delay < record_code7[i] - 1.0)
                fail($sformatf("code 7, EN %0.1f ns after REFCLK: READY at %0.3f ns, recorded %0.3f",
                               record_phase[i], delay, record_code7[i]));
            #50;
            sleep_for(60.0);
        end

        // EN at every phase of REFCLK
        for (int code = 0; code < 2; code++) begin
            detector(code == 0 ? 32.6 : 41.0);
            worst = 0.0;
            for (int step = 0; step < 100; step++) begin
                phase = 0.05 + 0.25 * step;
                wake_at_phase(phase);
                wait_ready(300.0, delay);
                if (delay < 0.0)
                    fail($sformatf("no READY with EN %0.2f ns after REFCLK", phase));
                else if (delay > worst)
                    worst = delay;
                #30;
                sleep_for(40.0 + 3.0 * (step % 7));
            end
            $display("phase sweep, crossing %0.1f ns: latest READY %0.3f ns after EN",
                     macro.cross_ns, worst);
            if (worst > 250.0)
                fail($sformatf("READY %0.3f ns after EN, over 250 ns", worst));
        end

        // EN falling during SETTLE
        detector(32.6);
        for (int drop = 3; drop < 180; drop += 11) begin
            wake_at_phase(4.0);
            #(drop);
            sleep_for(35.0);
            wake_at_phase(9.0);
            wait_ready(300.0, delay);
            if (delay < 0.0)
                fail($sformatf("no READY after EN fell %0d ns into SETTLE", drop));
            #20;
            sleep_for(50.0);
        end

        // EN pulses shorter than a REFCLK period
        foreach (record_phase[i]) begin
            for (int width = 0; width < 8; width++) begin
                wake_at_phase(record_phase[i]);
                #(0.5 + 3.2 * width);
                sleep_for(30.0);
            end
        end
        wake_at_phase(2.0);
        wait_ready(300.0, delay);
        if (delay < 0.0)
            fail("no READY after the short EN pulses");
        sleep_for(50.0);

        // TRIP dropping before READY
        // The envelope sags after 0 to 4 registered edges, so the count restarts from each value.
        for (int registered = 0; registered <= 4; registered++) begin
            wake_at_phase(1.0);
            wait_registered();
            repeat (registered) @(posedge REFCLK);
            #1;
            sag = 1'b1;
            #30;
            sag = 1'b0;
            wait_ready(400.0, delay);
            if (delay < 0.0)
                fail($sformatf("no READY after TRIP dropped at count %0d", registered));
            #20;
            sleep_for(50.0);
        end

        // REFCLK stopping
        // Once stopped low and once high, mid-count, then again after READY, then under a falling EN.
        for (int level = 0; level < 2; level++) begin
            wake_at_phase(1.0);
            wait_registered();
            @(posedge REFCLK);
            if (level == 0)
                @(negedge REFCLK);
            #2;
            clock_run = 1'b0;
            #300;
            if (READY !== 1'b0)
                fail("READY rose while REFCLK was stopped");
            clock_run = 1'b1;
            wait_ready(300.0, delay);
            if (delay < 0.0)
                fail("no READY after REFCLK restarted");
            #3;
            clock_run = 1'b0;
            #200;
            if (READY !== 1'b1)
                fail("READY fell while REFCLK was stopped");
            EN = 1'b0;
            #1;
            if ({WAKE, SETTLE, READY, CLKD} !== 4'b0000)
                fail("outputs not cleared by EN with REFCLK stopped");
            #100;
            clock_run = 1'b1;
            #40;
        end

        // Second wake after a short sleep
        foreach (record_phase[i]) begin
            wake_at_phase(1.0);
            wait_ready(300.0, delay);
            #10;
            sleep_for(2.0 + 4.0 * i);
            EN = 1'b1;
            #1;
            if (READY !== 1'b0)
                fail("READY high straight after a short sleep");
            wait_ready(300.0, delay);
            if (delay < 100.0)
                fail($sformatf("second wake READY %0.3f ns after EN", delay));
            #10;
            sleep_for(50.0);
        end

        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #400000;
        $display("watchdog: the sequence did not finish");
        $fatal(1);
    end

endmodule
