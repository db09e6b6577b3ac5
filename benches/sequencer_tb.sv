// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    parameter real PERIOD_NS = 100.0;
    parameter bit  CLOCK_IDLE = 1'b1;

    localparam int unsigned STIMULUS_SEED = 32'd24681;

    // Sequencer rule
    // Edges are counted from the one that first samples the new level of en_rx.
    localparam int SYNC_EDGES = 2;
    localparam int WAKE_EDGES = 8;
    localparam int COUNT_EDGES = WAKE_EDGES - SYNC_EDGES;
    localparam int STOP_EDGES = 4;

    // Macro around the sequencer
    localparam real RECEIVER_NS = 0.3;
    localparam real SLEEP_NS = 1.0;
    localparam real CLEAR_NS = 1.0;
    localparam real RING_START_NS = 5.0;
    localparam real BIAS_MIN_NS = 200.0;
    localparam real BIAS_MAX_NS = 600.0;

    // Bench limits
    localparam real SIM_LIMIT_NS = 20.0e6;
    localparam int  RANDOM_STEPS = 400;
    localparam int  RACE_RANDOM_POINTS = 6;
    localparam int  PRINT_LIMIT = 40;

    logic en = 1'b1;
    logic en_rx;
    logic bias_ok;
    logic brownout = 1'b0;
    logic sleep_set;
    logic sleep_set_late = 1'b0;
    logic sleep = 1'b0;
    logic clk;
    logic run;
    logic ready;

    int unsigned random_state;
    int failures = 0;
    string case_name = "tied high";
    int case_first_failure = 0;

    int rising_edges = 0;
    int bias_falls = 0;
    int run_falls = 0;
    int ready_rises = 0;
    int ready_stops = 0;
    int run_rise_edge = -1;
    int run_fall_edge = -1;
    int ready_rise_edge = -1;
    int ready_stop_edge = -1;
    int edge_mark = 0;
    realtime last_rise_ns = -1.0;
    realtime bias_rose_ns = -1.0;

    // Delay en through the receiver
    assign #(RECEIVER_NS) en_rx = en;

    // Model the power-down block
    // Sleep is set while en_rx and run are both low and is held until bias_ok has fallen. The set
    // path is a transport delay, so a set pulse of any width latches sleep, which is the pessimistic
    // reading of the latch and lets a fall of en race the clk edge that follows it.
    assign sleep_set = en_rx === 1'b0 && run === 1'b0;

    always @(sleep_set)
        sleep_set_late <= #(SLEEP_NS) sleep_set;

    always @(sleep_set_late, bias_ok) begin
        if (sleep_set_late === 1'b1)
            sleep = 1'b1;
        else if (bias_ok !== 1'b1)
            sleep = 1'b0;
    end

    // Release the ring with bias_ok
    ring_model #(
        .PERIOD_NS(PERIOD_NS),
        .START_NS(RING_START_NS),
        .IDLE(CLOCK_IDLE)
    ) ring (
        .enable(bias_ok),
        .clk(clk)
    );

    // Sequencer under test
    sequencer dut (
        .clk(clk),
        .en_rx(en_rx),
        .bias_ok(bias_ok),
        .run(run),
        .ready(ready)
    );

    // Draw a uniform time from the stimulus seed
    function automatic real random_ns(input real low, input real high);
        int unsigned draw;
        draw = $urandom(random_state);
        return low + (high - low) * (draw % 100001) / 100000.0;
    endfunction

    // Draw an integer from the stimulus seed
    function automatic int random_int(input int low, input int high);
        int unsigned draw;
        draw = $urandom(random_state);
        return low + int'(draw % (high - low + 1));
    endfunction

    // Count and print a failed check
    function automatic void fail(input string what);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL at %0.3f ns, case %s: %s", $realtime, case_name, what);
        if (failures == PRINT_LIMIT)
            $display("FAIL further failures are counted but not printed");
    endfunction

    // Drop the bias CLEAR_NS after sleep or at once in brown-out, raise it some hundreds of ns after release
    // The supply comes up at 1 ns, so the reset gets a falling edge to act on.
    initial begin : bias
        realtime delay_ns;

        bias_ok = 1'bx;
        #1.0 bias_ok = 1'b0;
        forever begin
            wait (sleep === 1'b0 && brownout === 1'b0);
            delay_ns = random_ns(BIAS_MIN_NS, BIAS_MAX_NS);
            fork
                #(delay_ns);
                wait (sleep !== 1'b0 || brownout !== 1'b0);
            join_any
            disable fork;
            if (sleep === 1'b0 && brownout === 1'b0) begin
                bias_ok = 1'b1;
                bias_rose_ns = $realtime;
                wait (sleep !== 1'b0 || brownout !== 1'b0);
                fork
                    #(CLEAR_NS);
                    wait (brownout !== 1'b0);
                join_any
                disable fork;
                bias_ok = 1'b0;
            end
        end
    end

    // Count clk edges, falls of bias_ok and moves of run and ready
    always @(posedge clk) begin
        rising_edges++;
        last_rise_ns = $realtime;
    end

    // Stop the bench if en_rx or bias_ok moves together with a rising edge, where the sample is a race
    realtime last_enable_ns = -1.0;
    realtime last_bias_fall_ns = -1.0;

    always @(en_rx) begin
        last_enable_ns = $realtime;
        if (bias_ok === 1'b1 && $realtime == last_rise_ns)
            $fatal(1, "bench error: en_rx changed at a rising edge of clk at %0.3f ns", $realtime);
    end

    always @(posedge clk) begin
        if (bias_ok === 1'b1 && $realtime == last_enable_ns)
            $fatal(1, "bench error: en_rx changed at a rising edge of clk at %0.3f ns", $realtime);
        if (bias_ok === 1'b1 && $realtime == last_bias_fall_ns)
            $fatal(1, "bench error: bias_ok fell at a rising edge of clk at %0.3f ns", $realtime);
    end

    always @(negedge bias_ok) begin
        bias_falls++;
        last_bias_fall_ns = $realtime;
        if ($realtime == last_rise_ns)
            $fatal(1, "bench error: bias_ok fell at a rising edge of clk at %0.3f ns", $realtime);
    end

    always @(posedge run)
        run_rise_edge = rising_edges;

    always @(negedge run)
        if (bias_ok === 1'b1) begin
            run_falls++;
            run_fall_edge = rising_edges;
        end

    always @(posedge ready) begin
        ready_rises++;
        ready_rise_edge = rising_edges;
    end

    always @(negedge ready)
        if (bias_ok === 1'b1) begin
            ready_stops++;
            ready_stop_edge = rising_edges;
        end

    // Predict run and ready at every rising edge of clk
    // The compare at each edge reads the outputs before the flops of that edge update.
    logic [2:0] model_samples;
    int         model_counted;
    logic       model_run;
    logic       model_ready;

    always @(posedge clk or negedge bias_ok) begin : scoreboard
        logic synced;
        logic previous;
        logic ready_next;

        if (bias_ok !== 1'b1) begin
            model_samples = '0;
            model_counted = 0;
            model_run = 1'b0;
            model_ready = 1'b0;
        end else begin
            if (run !== model_run || ready !== model_ready)
                fail($sformatf("run %b and ready %b before this clk edge, the model expects %b and %b",
                               run, ready, model_run, model_ready));
            synced = model_samples[1];
            previous = model_samples[2];

            // Hold ready until two low samples, or raise it on the sixth synchronised high sample in a row
            if (model_ready) begin
                ready_next = synced || previous;
            end else if (synced) begin
                model_counted++;
                ready_next = model_counted == COUNT_EDGES;
            end else begin
                model_counted = 0;
                ready_next = 1'b0;
            end
            if (ready_next)
                model_counted = 0;

            // Keep run high with every high sample and while ready holds
            model_run = ready_next || synced;
            model_ready = ready_next;
            model_samples = {model_samples[1:0], en_rx};
        end
    end

    // Compare again at the falling edge of clk
    always @(negedge clk)
        if (bias_ok === 1'b1 && (run !== model_run || ready !== model_ready))
            fail($sformatf("run %b and ready %b at the falling clk edge, the model expects %b and %b",
                           run, ready, model_run, model_ready));

    // Check that run and ready change only at a rising edge of clk, or fall in reset
    function automatic void check_move(input string name, input logic value);
        if (bias_ok === 1'b1 && $realtime != last_rise_ns)
            fail($sformatf("%s changed to %b away from a rising edge of clk", name, value));
        if (bias_ok === 1'b0 && value !== 1'b0)
            fail($sformatf("%s changed to %b while bias_ok is low", name, value));
    endfunction

    always @(run)
        check_move("run", run);

    always @(ready)
        check_move("ready", ready);

    // Check that run covers ready
    always @(negedge clk)
        if (bias_ok === 1'b1 && ready === 1'b1 && run !== 1'b1)
            fail($sformatf("ready is high while run is %b", run));

    // Reject runts of ready
    // A brown-out may cut ready at any time, so only a fall without one must come a period or more
    // after the rise. A rise after a stop needs the full count after the synchroniser, whose two
    // edges may fall in the stop.
    realtime ready_rose_ns = 0.0;
    realtime ready_fell_ns = 0.0;
    bit      ready_was_high = 1'b0;
    bit      restart_open = 1'b0;

    always @(ready) begin
        if (ready === 1'b1) begin
            if (bias_ok === 1'b1 && restart_open && $realtime - ready_fell_ns < COUNT_EDGES * PERIOD_NS - 0.01)
                fail($sformatf("runt: ready was low for only %0.1f ns before it rose again",
                               $realtime - ready_fell_ns));
            ready_rose_ns = $realtime;
            ready_was_high = 1'b1;
        end else if (ready === 1'b0) begin
            if (ready_was_high && brownout === 1'b0 && $realtime - ready_rose_ns < PERIOD_NS - 0.01)
                fail($sformatf("runt: ready was high for only %0.3f ns", $realtime - ready_rose_ns));
            ready_fell_ns = $realtime;
            ready_was_high = 1'b0;
            restart_open = bias_ok === 1'b1;
        end
    end

    always @(negedge bias_ok)
        restart_open = 1'b0;

    // Check that sleep never comes while ready is high
    always @(posedge sleep)
        if (ready === 1'b1)
            fail("sleep rose while ready is high, which cuts a phase");

    // Check the outputs just after bias_ok falls
    always @(negedge bias_ok) begin
        #0.001;
        if (run !== 1'b0 || ready !== 1'b0)
            fail($sformatf("run %b and ready %b 1 ps after bias_ok fell", run, ready));
    end

    // Stop the bench if it runs too long or the clock stalls while the bias is up
    initial begin
        #(SIM_LIMIT_NS);
        $fatal(1, "bench error: no end after %0.0f ns", SIM_LIMIT_NS);
    end

    always #(PERIOD_NS) begin
        if (bias_ok === 1'b1 && $realtime - bias_rose_ns > RING_START_NS + 3.0 * PERIOD_NS
                && $realtime - last_rise_ns > 3.0 * PERIOD_NS)
            $fatal(1, "bench error: no clk edge for three periods while bias_ok is high");
    end

    // Wait for bias_ok to reach a level, with a limit
    task automatic await_bias(input logic level, input real limit_ns, output bit seen);
        fork
            wait (bias_ok === level);
            #(limit_ns);
        join_any
        disable fork;
        seen = bias_ok === level;
    endtask

    // Wait for ready to reach a level, counting rising edges of clk from edge_mark
    task automatic await_ready(input logic level, input int edge_limit, output int edges);
        fork
            wait (ready === level);
            wait (rising_edges - edge_mark >= edge_limit);
            #(BIAS_MAX_NS + (edge_limit + 2) * PERIOD_NS);
        join_any
        disable fork;
        edges = rising_edges - edge_mark;
    endtask

    // Wait until edge_mark is some edges behind, or the clock has stopped
    task automatic await_edges(input int count);
        fork
            wait (rising_edges - edge_mark >= count);
            #(RING_START_NS + (count + 2) * PERIOD_NS);
        join_any
        disable fork;
    endtask

    // Wait for the next rising edge of clk and mark it
    task automatic next_edge();
        edge_mark = rising_edges;
        await_edges(1);
        edge_mark = rising_edges;
    endtask

    // Move off the rising edges of clk before a change of en
    task automatic clear_of_edges();
        if (bias_ok === 1'b1) begin
            next_edge();
            #(random_ns(1.0, PERIOD_NS - 2.0));
        end
    endtask

    // Raise en from sleep and mark the rise of bias_ok
    task automatic raise_en();
        bit seen;

        en = 1'b1;
        await_bias(1'b1, BIAS_MAX_NS + 50.0, seen);
        if (!seen)
            $fatal(1, "bench error: bias_ok did not rise with en high");
        edge_mark = rising_edges;
    endtask

    // Put the macro to sleep, or force it there with a brown-out
    task automatic sleep_macro();
        bit seen;

        if (en !== 1'b0) begin
            clear_of_edges();
            en = 1'b0;
        end
        await_bias(1'b0, RING_START_NS + (STOP_EDGES + 3) * PERIOD_NS, seen);
        if (!seen) begin
            fail("the macro did not power down with en low");
            brownout = 1'b1;
            #10.0 brownout = 1'b0;
        end
        #(random_ns(20.0, 200.0));
    endtask

    // Check the edges of run and ready in a count from the mark
    function automatic void check_count(input string label, input int edges, input int offset);
        if (ready !== 1'b1)
            fail($sformatf("%s: ready did not rise within %0d rising edges of clk", label, edges));
        else if (edges != offset + WAKE_EDGES)
            fail($sformatf("%s: ready rose at rising edge %0d of clk, expected %0d (%0d synchroniser edges among them)",
                           label, edges, offset + WAKE_EDGES, SYNC_EDGES));
        if (run_rise_edge - edge_mark != offset + SYNC_EDGES + 1)
            fail($sformatf("%s: run rose at rising edge %0d of clk, expected %0d",
                           label, run_rise_edge - edge_mark, offset + SYNC_EDGES + 1));
    endfunction

    // Release the sleep and check the full count
    task automatic wake_macro(input string label);
        int edges;

        raise_en();
        await_ready(1'b1, WAKE_EDGES + 4, edges);
        check_count(label, edges, 0);
    endtask

    // Bring the macro awake from any state
    task automatic wake_from_anywhere();
        if (ready !== 1'b1 || en !== 1'b1) begin
            sleep_macro();
            wake_macro("wake");
        end
    endtask

    // Print the failures of the case that ends
    task automatic close_case();
        $display("  %0d failures in case %s", failures - case_first_failure, case_name);
        case_first_failure = failures;
    endtask

    // Wake with en tied high at power-up
    task automatic tied_high_case();
        int edges;
        bit seen;

        case_name = "tied high";
        $display("Case tied high: en is high as the supply comes up");
        #2.0;
        edge_mark = rising_edges;
        await_bias(1'b1, BIAS_MAX_NS + 50.0, seen);
        if (!seen)
            $fatal(1, "bench error: bias_ok did not rise at power-up");
        await_ready(1'b1, WAKE_EDGES + 4, edges);
        check_count("power-up", edges, 0);
        $display("  run after %0d and ready after %0d rising edges of clk", run_rise_edge - edge_mark, edges);
    endtask

    // Wake from sleep
    task automatic wake_case();
        case_name = "wake";
        $display("Case wake: four wake-ups from sleep, each after a random bias delay");
        repeat (4) begin
            sleep_macro();
            wake_macro("wake");
            $display("  ready at %0.1f ns", $realtime);
        end
    endtask

    // Stop from en falling at places across the period
    task automatic stop_case();
        real fractions[5] = '{0.1, 0.35, 0.6, 0.85, 0.0};
        int edges;
        bit seen;

        case_name = "stop";
        $display("Case stop: en falls at five places in the period, run and ready must fall at the fourth edge");
        fractions[4] = random_ns(0.05, 0.9);
        foreach (fractions[index]) begin
            wake_from_anywhere();
            next_edge();
            await_edges(random_int(1, 5));
            next_edge();
            #(fractions[index] * PERIOD_NS);
            en = 1'b0;
            await_ready(1'b0, STOP_EDGES + 4, edges);
            if (ready !== 1'b0)
                fail("ready did not fall with en low");
            else if (edges != STOP_EDGES)
                fail($sformatf("ready fell at rising edge %0d of clk after en fell, expected %0d", edges, STOP_EDGES));
            else if ($realtime != last_rise_ns)
                fail("ready fell away from a rising edge of clk");

            // Let run settle, since it updates in the same time step as ready
            #0.001;
            if (run !== 1'b0 || run_fall_edge - edge_mark != edges)
                fail($sformatf("run fell at rising edge %0d of clk after en fell, ready at %0d",
                               run_fall_edge - edge_mark, edges));
            await_bias(1'b0, 10.0, seen);
            if (!seen)
                fail("the macro did not power down after ready fell");
            $display("  en fell %0.1f ns after an edge, run and ready fell %0d edges later", fractions[index] * PERIOD_NS, edges);
        end
    endtask

    // Predict the end of a dip of en_rx in the count, given the edge of its first low sample
    // and the number of low samples, from the rise of bias_ok
    task automatic predict_dip(input int first_low, input int lows, output bit sleeps, output int ready_edge);
        sleeps = 1'b0;
        ready_edge = WAKE_EDGES;

        // Break the count, and drop run two edges after the first low sample
        if (lows > 0 && first_low < WAKE_EDGES - 1) begin
            sleeps = lows > SYNC_EDGES;
            ready_edge = first_low + lows + WAKE_EDGES - 1;

        // Finish the count, then stop on two low samples
        end else if (lows > 1) begin
            sleeps = lows >= STOP_EDGES;
            ready_edge = first_low + lows + WAKE_EDGES - 1;
        end
    endtask

    // Dip en in the count
    // Before run rises at edge 3 a dip sleeps the macro at once. Later, a dip that an edge samples
    // restarts the count, and sleeps the macro only if en is still low when run falls.
    task automatic dip_case();
        int dip_edges[6] = '{1, 2, WAKE_EDGES - 4, WAKE_EDGES - 3, WAKE_EDGES - 2, WAKE_EDGES - 1};
        real widths[4];
        real offset_ns;
        int falls;
        int rises;
        int stops;
        int lows;
        int ready_edge;
        bit sleeps;
        bit seen;

        case_name = "dip";
        $display("Case dip: en dips in the count, before and after run rises");
        foreach (dip_edges[index]) begin
            widths = '{10.0, 20.0, random_ns(2.0, 1.5 * PERIOD_NS), random_ns(3.0 * PERIOD_NS, 3.5 * PERIOD_NS)};
            foreach (widths[width_index]) begin
                sleep_macro();
                raise_en();
                await_edges(dip_edges[index]);

                // Place the first dip after the last edge but one across the edge that completes the count
                if (dip_edges[index] == WAKE_EDGES - 1 && width_index == 0)
                    offset_ns = PERIOD_NS - 3.0;
                else
                    offset_ns = random_ns(1.0, PERIOD_NS - 2.0);
                #(offset_ns);
                falls = bias_falls;
                rises = ready_rises;
                stops = ready_stops;
                en = 1'b0;
                #(widths[width_index]);
                en = 1'b1;

                // Predict from the edges that see en_rx low
                lows = int'($floor((offset_ns + RECEIVER_NS + widths[width_index]) / PERIOD_NS));
                if (dip_edges[index] <= SYNC_EDGES) begin
                    sleeps = 1'b1;
                    ready_edge = WAKE_EDGES;
                end else begin
                    predict_dip(dip_edges[index] + 1, lows, sleeps, ready_edge);
                end

                // Check the power-down and the fresh count, or the count in place
                if (sleeps) begin
                    await_bias(1'b0, RING_START_NS + (STOP_EDGES + 3) * PERIOD_NS, seen);
                    if (!seen)
                        fail($sformatf("a %0.1f ns dip after edge %0d with %0d low samples did not power the macro down",
                                       widths[width_index], dip_edges[index], lows));
                    else
                        wake_macro("fresh count after the dip");
                    $display("  dip of %0.1f ns after edge %0d, low samples %0d, power-down and fresh count",
                             widths[width_index], dip_edges[index], lows);
                end else begin
                    await_edges(ready_edge + 2);
                    if (bias_falls != falls)
                        fail($sformatf("a %0.1f ns dip after edge %0d with %0d low samples powered the macro down",
                                       widths[width_index], dip_edges[index], lows));
                    else if (ready !== 1'b1 || ready_rise_edge - edge_mark != ready_edge)
                        fail($sformatf("ready %b rose at edge %0d after a %0.1f ns dip after edge %0d, expected %0d",
                                       ready, ready_rise_edge - edge_mark, widths[width_index],
                                       dip_edges[index], ready_edge));
                    if (ready_edge == WAKE_EDGES && (ready_rises != rises + 1 || ready_stops != stops))
                        fail($sformatf("ready rose %0d and stopped %0d times after a dip with %0d low samples",
                                       ready_rises - rises, ready_stops - stops, lows));
                    $display("  dip of %0.1f ns after edge %0d, low samples %0d, ready at edge %0d without a power-down",
                             widths[width_index], dip_edges[index], lows, ready_edge);
                end
            end
        end
    endtask

    // Drop en at an offset from the edge that completes the count
    task automatic race_point(input real offset_ns);
        int falls;
        int rises;
        int stops;
        int stop_edge;
        bit seen;

        sleep_macro();
        raise_en();
        falls = bias_falls;
        rises = ready_rises;
        stops = ready_stops;
        if (offset_ns < 0.0) begin
            await_edges(WAKE_EDGES - 1);
            #(PERIOD_NS + offset_ns);
        end else begin
            await_edges(WAKE_EDGES);
            #(offset_ns);
        end
        en = 1'b0;

        // Expect ready on the count, then a stop and a power-down with ready low
        stop_edge = offset_ns + RECEIVER_NS < 0.0 ? WAKE_EDGES : WAKE_EDGES + 1;
        stop_edge += STOP_EDGES - 1;
        await_bias(1'b0, RING_START_NS + (stop_edge + 3) * PERIOD_NS, seen);
        #0.001;
        if (!seen)
            fail($sformatf("en fell at %+0.2f ns from the last edge of the count, and the macro did not power down", offset_ns));
        if (ready_rises != rises + 1 || ready_rise_edge - edge_mark != WAKE_EDGES)
            fail($sformatf("en fell at %+0.2f ns from the last edge of the count, ready rose %0d times, last at edge %0d",
                           offset_ns, ready_rises - rises, ready_rise_edge - edge_mark));
        else if (ready_stops != stops + 1 || ready_stop_edge - edge_mark != stop_edge)
            fail($sformatf("en fell at %+0.2f ns from the last edge of the count, ready was cut after %0.3f ns, not stopped at edge %0d",
                           offset_ns, ready_fell_ns - ready_rose_ns, stop_edge));
        if (bias_falls != falls + 1)
            fail($sformatf("en fell at %+0.2f ns from the last edge of the count, bias_ok fell %0d times",
                           offset_ns, bias_falls - falls));
    endtask

    // Sweep the fall of en about the edge that completes the count
    // A fall just before the edge must not race it, so ready rises and stays high for the stop.
    task automatic race_case();
        real offset_ns;
        int points = 0;

        case_name = "race";
        $display("Case race: en falls within 2 ns of the edge that completes the count");

        // Sweep the last 2 ns before the edge in 0.1 ns steps
        for (int step = 0; step < 20; step++) begin
            race_point(-0.05 - 0.1 * step);
            points++;
        end
        $display("  %0d falls from 1.95 to 0.05 ns before the edge done", points);

        // Sweep just after the edge
        for (int step = 0; step < 7; step++) begin
            race_point(0.05 + 0.3 * step);
            points++;
        end
        $display("  %0d falls in all, the last ones from 0.05 to 1.85 ns after the edge", points);

        // Add random offsets clear of the receiver delay
        repeat (RACE_RANDOM_POINTS) begin
            offset_ns = random_ns(-2.0, 2.0);
            if (offset_ns + RECEIVER_NS > -0.01 && offset_ns + RECEIVER_NS < 0.01)
                offset_ns -= 0.02;
            if (offset_ns > -0.01 && offset_ns < 0.01)
                offset_ns = 0.02;
            race_point(offset_ns);
            $display("  fall at %0.3f ns from the edge done", offset_ns);
        end
    endtask

    // Raise en again in the gap after the rising edge of clk at gap_edges
    task automatic reenable_point(input int gap_edges);
        int edges;
        int falls;
        int stops;
        int ready_stops_before;
        int expect_rise;

        wake_from_anywhere();
        next_edge();
        await_edges(random_int(1, 4));
        next_edge();
        falls = bias_falls;
        stops = run_falls;
        ready_stops_before = ready_stops;
        if (gap_edges == 0) begin
            #(random_ns(1.0, 0.4 * PERIOD_NS));
            en = 1'b0;
            #(random_ns(2.0, 0.4 * PERIOD_NS));
            en = 1'b1;
        end else begin
            #(random_ns(1.0, PERIOD_NS - 2.0));
            en = 1'b0;
            await_edges(gap_edges);
            #(random_ns(1.0, PERIOD_NS - 2.0));
            en = 1'b1;
        end

        // Hold run and ready on one low sample at most
        if (gap_edges <= 1) begin
            await_edges(gap_edges + 6);
            if (run_falls != stops || ready_stops != ready_stops_before || run !== 1'b1 || ready !== 1'b1)
                fail($sformatf("run or ready fell after %0d low samples of en", gap_edges));
            $display("  %0d low samples of en in the stop window, run and ready held", gap_edges);

        // Restart without a power-down when en returns before ready falls
        end else if (gap_edges < STOP_EDGES) begin
            expect_rise = gap_edges + WAKE_EDGES;
            await_ready(1'b0, STOP_EDGES + 2, edges);
            if (edges != STOP_EDGES)
                fail($sformatf("ready fell at rising edge %0d of clk, expected %0d", edges, STOP_EDGES));
            #0.001;
            if (run_falls != stops + 1 || run_fall_edge - edge_mark != STOP_EDGES)
                fail($sformatf("run fell at rising edge %0d of clk, expected %0d", run_fall_edge - edge_mark, STOP_EDGES));
            await_ready(1'b1, expect_rise + 4, edges);
            if (ready !== 1'b1 || edges != expect_rise)
                fail($sformatf("ready rose again at rising edge %0d of clk, expected %0d", edges, expect_rise));
            if (run_rise_edge - edge_mark != gap_edges + SYNC_EDGES + 1)
                fail($sformatf("run rose again at rising edge %0d of clk, expected %0d",
                               run_rise_edge - edge_mark, gap_edges + SYNC_EDGES + 1));
            if (bias_falls != falls)
                fail("the macro powered down, though en was high when run fell");
            $display("  %0d low samples of en in the stop window, run back at edge %0d and ready at edge %0d",
                     gap_edges, run_rise_edge - edge_mark, edges);

        // Power down and count afresh when en returns after run fell
        end else begin
            if (bias_falls == falls)
                fail("the macro did not power down, though en was low when run fell");
            wake_macro("fresh count after the stop");
            $display("  %0d low samples of en, power-down and fresh count", gap_edges);
        end
    endtask

    // Sweep the return of en over the stop window
    task automatic reenable_case();
        case_name = "re-enable";
        $display("Case re-enable: en rises again within the stop window");
        for (int gap_edges = 0; gap_edges <= STOP_EDGES; gap_edges++)
            repeat (2)
                reenable_point(gap_edges);
    endtask

    // Pulse en low for less than a period while running
    task automatic glitch_case();
        real start_ns;
        real end_ns;
        int stops;
        int ready_stops_before;
        int falls;

        case_name = "glitch";
        $display("Case glitch: low pulses of en shorter than a period, ready must hold");
        for (int index = 0; index < 12; index++) begin
            wake_from_anywhere();
            next_edge();
            await_edges(random_int(1, 4));
            next_edge();
            stops = run_falls;
            ready_stops_before = ready_stops;
            falls = bias_falls;

            // Place a 5 ns pulse across an edge, then random pulses across and between edges
            if (index == 0) begin
                start_ns = PERIOD_NS - 2.5;
                end_ns = PERIOD_NS + 2.5;
            end else if (index % 2 == 1) begin
                start_ns = random_ns(3.0, PERIOD_NS - 2.0);
                end_ns = PERIOD_NS + random_ns(1.0, start_ns - 2.0);
            end else begin
                start_ns = random_ns(1.0, PERIOD_NS - 5.0);
                end_ns = random_ns(start_ns + 2.0, PERIOD_NS - 2.0);
            end
            #(start_ns - RECEIVER_NS);
            en = 1'b0;
            #(end_ns - start_ns);
            en = 1'b1;
            next_edge();
            await_edges(4);
            if (run_falls != stops || ready_stops != ready_stops_before || ready !== 1'b1 || run !== 1'b1)
                fail($sformatf("run or ready fell after a %0.1f ns low pulse of en", end_ns - start_ns));
            if (bias_falls != falls)
                fail($sformatf("the macro powered down after a %0.1f ns low pulse of en", end_ns - start_ns));
            if (end_ns > PERIOD_NS)
                $display("  %0.1f ns pulse across an edge, ready held", end_ns - start_ns);
            else
                $display("  %0.1f ns pulse between edges, ready held", end_ns - start_ns);
        end
    endtask

    // Drop bias_ok for a while, as a brown-out does
    task automatic brownout_pulse();
        brownout = 1'b1;
        #0.001;
        if (run !== 1'b0 || ready !== 1'b0)
            fail("run or ready still high in the brown-out");
        #(random_ns(20.0, 300.0));
        brownout = 1'b0;
    endtask

    // Sweep a brown-out over the count, the run and the stop
    task automatic brownout_case();
        real offset_ns;

        case_name = "brown-out";
        $display("Case brown-out: bias_ok falls within the count, within ready and within the stop");

        // Sweep the count
        for (int edges = 0; edges < WAKE_EDGES; edges++) begin
            sleep_macro();
            raise_en();
            if (edges == 0) begin
                #(random_ns(0.5, RING_START_NS - 0.5));
            end else begin
                await_edges(edges);
                #(random_ns(0.5, PERIOD_NS - 0.5));
            end
            brownout_pulse();
            wake_macro("fresh count after the brown-out");
        end
        $display("  count: after each of edges 0 to %0d, fresh count done", WAKE_EDGES - 1);

        // Sweep the time ready is high
        for (int edges = 0; edges < 4; edges++) begin
            wake_from_anywhere();
            next_edge();
            await_edges(edges);
            #(random_ns(0.5, PERIOD_NS - 0.5));
            brownout_pulse();
            wake_macro("fresh count after the brown-out");
        end
        $display("  ready: after each of edges 0 to 3 of ready, fresh count done");

        // Sweep the stop
        for (int edges = 0; edges < STOP_EDGES; edges++) begin
            wake_from_anywhere();
            next_edge();
            offset_ns = random_ns(1.0, 0.4 * PERIOD_NS);
            #(offset_ns);
            en = 1'b0;
            if (edges == 0) begin
                #(random_ns(0.5, PERIOD_NS - offset_ns - 0.5));
            end else begin
                await_edges(edges);
                #(random_ns(0.5, PERIOD_NS - 0.5));
            end
            brownout_pulse();
            #(BIAS_MAX_NS + 100.0);
            if (bias_ok !== 1'b0 || ready !== 1'b0)
                fail("the macro woke with en low after the brown-out");
            wake_macro("fresh count after the brown-out");
        end
        $display("  stop: after each of edges 0 to %0d of the stop, fresh count done", STOP_EDGES - 1);
    endtask

    // Move en at random
    task automatic random_case();
        case_name = "random";
        $display("Case random: %0d random moves of en, with a brown-out now and then", RANDOM_STEPS);
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            if (bias_ok === 1'b1) begin
                edge_mark = rising_edges;
                await_edges(random_int(0, 14));
            end else begin
                #(random_ns(10.0, 1500.0));
            end
            clear_of_edges();
            if (random_int(1, 25) == 1)
                brownout_pulse();
            else
                en = !en;
            if (step % 100 == 99)
                $display("  %0d moves done", step + 1);
        end
    endtask

    // Run the cases
    initial begin
        if (!$value$plusargs("seed=%d", random_state))
            random_state = STIMULUS_SEED;
        $display("Sequencer bench: clk period %0.1f ns, clk idle level %0d, seed %0d",
                 PERIOD_NS, CLOCK_IDLE, random_state);

        tied_high_case();
        close_case();
        wake_case();
        close_case();
        stop_case();
        close_case();
        dip_case();
        close_case();
        race_case();
        close_case();
        reenable_case();
        close_case();
        glitch_case();
        close_case();
        brownout_case();
        close_case();
        random_case();
        close_case();

        case_name = "end";
        wake_from_anywhere();
        close_case();
        $display("Bench done at %0.1f us", $realtime / 1000.0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
