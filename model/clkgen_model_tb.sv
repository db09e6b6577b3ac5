// Model testbench: settled figures and sleep and wake cycles

`timescale 1ns / 1ps

module clkgen_model_tb;

    parameter real PERIOD_NS = 100.0;
    parameter real DUTY = 0.5;
    parameter real RING_START_NS = 5.0;
    parameter bit  CLK_IDLE = 1'b0;
    parameter real PHASE1_EDGE_NS = 1.0;
    parameter real PHASE2_EDGE_NS = 1.0;
    parameter real DEAD12_NS = 4.0;
    parameter real DEAD21_NS = 4.0;
    parameter real BIAS_NS = 300.0;
    parameter real SLEEP_NS = 1.0;
    parameter real CLEAR_NS = 1.0;
    parameter int  CYCLES = 1000;

    localparam int  CYCLE_SEED = 7;
    localparam real SHORTEST_NS = 20.0;
    localparam real LONGEST_NS = 5000.0;
    localparam real WAKE_LIMIT_NS = 1500.0;
    localparam real DEAD_MIN_NS = 2.5;
    localparam real DEAD_MAX_NS = 6.0;
    localparam real RUNT_SHARE = 0.9;

    logic en = 1'b0;
    logic phi1;
    logic phi2;
    logic ready;

    clkgen_model #(
        .PERIOD_NS(PERIOD_NS),
        .DUTY(DUTY),
        .RING_START_NS(RING_START_NS),
        .CLK_IDLE(CLK_IDLE),
        .PHASE1_EDGE_NS(PHASE1_EDGE_NS),
        .PHASE2_EDGE_NS(PHASE2_EDGE_NS),
        .DEAD12_NS(DEAD12_NS),
        .DEAD21_NS(DEAD21_NS),
        .BIAS_NS(BIAS_NS),
        .SLEEP_NS(SLEEP_NS),
        .CLEAR_NS(CLEAR_NS)
    ) dut (
        .en(en),
        .phi1(phi1),
        .phi2(phi2),
        .ready(ready)
    );

    real wake_ns;
    real freq_mhz;
    real dead12_ns;
    real dead21_ns;
    real width1_ns = 0.0;
    real width2_ns = 0.0;
    bit  checking = 1'b0;
    int  cycle = 0;
    bit  failed [0:CYCLES];
    int  overlaps = 0;
    int  runts = 0;
    int  dead_faults = 0;
    int  slow_wakes = 0;
    int  wakes = 0;
    real wake_longest_ns = 0.0;
    real dead_least_ns = 1.0e9;
    real dead_most_ns = 0.0;

    // Mark a fault in the current cycle
    task automatic fault(input string what);
        if (checking) begin
            failed[cycle] = 1'b1;
            $display("model: cycle %0d at %0.1f ns: %s", cycle, $realtime, what);
        end
    endtask

    // Check for overlap
    always @(phi1, phi2)
        if (phi1 && phi2) begin
            overlaps++;
            fault("phi1 and phi2 overlap");
        end

    // Check phase widths and gaps
    real phi1_rise = 0.0;
    real phi1_fall = -1.0e9;
    real phi2_rise = 0.0;
    real phi2_fall = -1.0e9;

    task automatic check_gap(input real gap_ns, input string name);
        if (gap_ns < 2.0 * PERIOD_NS) begin
            if (gap_ns < dead_least_ns) dead_least_ns = gap_ns;
            if (gap_ns > dead_most_ns) dead_most_ns = gap_ns;
            if (gap_ns < DEAD_MIN_NS || gap_ns > DEAD_MAX_NS) begin
                dead_faults++;
                fault($sformatf("%s dead time %0.3f ns", name, gap_ns));
            end
        end
    endtask

    always @(posedge phi1) begin
        phi1_rise = $realtime;
        if (checking) check_gap(phi1_rise - phi2_fall, "phi2 to phi1");
    end

    always @(posedge phi2) begin
        phi2_rise = $realtime;
        if (checking) check_gap(phi2_rise - phi1_fall, "phi1 to phi2");
    end

    always @(negedge phi1) begin
        phi1_fall = $realtime;
        if (checking && phi1_fall - phi1_rise < RUNT_SHARE * width1_ns) begin
            runts++;
            fault($sformatf("phi1 pulse of %0.3f ns", phi1_fall - phi1_rise));
        end
    end

    always @(negedge phi2) begin
        phi2_fall = $realtime;
        if (checking && phi2_fall - phi2_rise < RUNT_SHARE * width2_ns) begin
            runts++;
            fault($sformatf("phi2 pulse of %0.3f ns", phi2_fall - phi2_rise));
        end
    end

    // Time each wake-up from en rising, or from ready falling with en high
    real en_rise = 0.0;
    bit  waking = 1'b0;

    always @(posedge en) begin
        en_rise = $realtime;
        waking = !ready;
    end

    always @(negedge ready)
        if (en) waking = 1'b1;

    always @(posedge ready)
        if (waking) begin
            waking = 1'b0;
            wakes++;
            if ($realtime - en_rise > wake_longest_ns) wake_longest_ns = $realtime - en_rise;
            if ($realtime - en_rise > WAKE_LIMIT_NS) begin
                slow_wakes++;
                fault($sformatf("wake-up of %0.1f ns", $realtime - en_rise));
            end
        end

    always @(negedge en)
        if (waking && $realtime - en_rise > WAKE_LIMIT_NS) begin
            slow_wakes++;
            fault($sformatf("no ready %0.1f ns after en", $realtime - en_rise));
        end

    // Draw a time between the shortest and the longest, evenly on a log scale
    int seed = CYCLE_SEED;

    function automatic real draw_ns();
        real share;
        share = ($random(seed) & 32'h7fffffff) / 2147483648.0;
        return SHORTEST_NS * ((LONGEST_NS / SHORTEST_NS) ** share);
    endfunction

    real t0;
    real t1;
    real high_ns;
    real low_ns;
    int  failures;

    initial begin
        // Wake from a settled sleep
        #400.0;
        en = 1'b1;
        fork
            begin
                wait (ready);
                wake_ns = $realtime - 400.0;
            end
            begin
                #(4.0 * WAKE_LIMIT_NS);
                $display("model: ready never rose");
                $fatal(1);
            end
        join_any
        disable fork;

        // Measure ten periods and both gaps after two settling periods
        repeat (3) @(posedge phi1);
        t0 = $realtime;
        repeat (10) @(posedge phi1);
        t1 = $realtime;
        freq_mhz = 1.0e4 / (t1 - t0);
        @(negedge phi1) t0 = $realtime;
        width1_ns = t0 - phi1_rise;
        @(posedge phi2) dead12_ns = $realtime - t0;
        @(negedge phi2) t0 = $realtime;
        width2_ns = t0 - phi2_rise;
        @(posedge phi1) dead21_ns = $realtime - t0;
        $display("model: settled phase widths %0.3f ns (phi1) and %0.3f ns (phi2)", width1_ns, width2_ns);

        // Run the sleep and wake cycles
        $display("model: %0d sleep and wake cycles, en high and low for %0.0f ns to %0.0f ns", CYCLES, SHORTEST_NS, LONGEST_NS);
        checking = 1'b1;
        for (cycle = 1; cycle <= CYCLES; cycle++) begin
            low_ns = draw_ns();
            high_ns = draw_ns();
            en = 1'b0;
            #(low_ns);
            en = 1'b1;
            #(high_ns);
        end
        cycle = CYCLES;
        #(2.0 * WAKE_LIMIT_NS);
        if (waking) begin
            slow_wakes++;
            fault("no ready after the last cycle");
        end
        checking = 1'b0;

        // Report
        failures = 0;
        foreach (failed[index]) failures += failed[index];
        $display("model: %0d wake-ups, the longest %0.1f ns", wakes, wake_longest_ns);
        $display("model: dead times from %0.3f ns to %0.3f ns", dead_least_ns, dead_most_ns);
        $display("model: %0d overlaps, %0d runt pulses, %0d dead times outside the limits, %0d slow wake-ups",
                 overlaps, runts, dead_faults, slow_wakes);
        $display("freq_mhz = %0.5f", freq_mhz);
        $display("dead12_ns = %0.4f", dead12_ns);
        $display("dead21_ns = %0.4f", dead21_ns);
        $display("wake_us = %0.5f", wake_ns / 1000.0);
        $display("cycles_failed = %0d", failures);
        $finish;
    end

endmodule
