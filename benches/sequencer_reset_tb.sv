// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int LEVELS = 3;
    localparam int PERIOD_NS = 100;
    localparam int SIGNALS = 8;

    int unknown_outputs = 0;
    int points_done = 0;

    // Map a code to unknown, low or high
    function automatic logic level(input int code);
        return code == 0 ? 1'bx : code == 1 ? 1'b0 : 1'b1;
    endfunction

    // Place one sequencer for each start of clk, en_rx and bias_ok
    for (genvar clock_code = 0; clock_code < LEVELS; clock_code++) begin : clock_start
        for (genvar enable_code = 0; enable_code < LEVELS; enable_code++) begin : enable_start
            for (genvar bias_code = 0; bias_code < 2; bias_code++) begin : bias_start
                logic clk = level(clock_code);
                logic en_rx = level(enable_code);
                logic bias_ok = bias_code == 0 ? 1'bx : 1'b1;
                logic run;
                logic ready;

                sequencer dut (
                    .clk(clk),
                    .en_rx(en_rx),
                    .bias_ok(bias_ok),
                    .run(run),
                    .ready(ready)
                );

                // Count every output and flop that is still X or Z
                task automatic unknowns(output int found, output string names);
                    found = 0;
                    names = "";
                    if ($isunknown(run)) begin found++; names = {names, " run"}; end
                    if ($isunknown(ready)) begin found++; names = {names, " ready"}; end
                    if ($isunknown(dut.run)) begin found++; names = {names, " run flop"}; end
                    if ($isunknown(dut.ready)) begin found++; names = {names, " ready flop"}; end
                    if ($isunknown(dut.enable_meta)) begin found++; names = {names, " enable_meta"}; end
                    if ($isunknown(dut.enable_sync)) begin found++; names = {names, " enable_sync"}; end
                    if ($isunknown(dut.enable_last)) begin found++; names = {names, " enable_last"}; end
                    if ($isunknown(dut.count)) begin found++; names = {names, " count"}; end
                endtask

                // Add up and print the unknown signals
                task automatic check(input string when);
                    string names;
                    int found;

                    unknowns(found, names);
                    unknown_outputs += found;
                    if (found > 0)
                        $display("FAIL clk %b, en_rx %b, bias_ok from %s, %s: unknown%s",
                                 level(clock_code), level(enable_code), bias_code == 0 ? "x" : "1",
                                 when, names);
                endtask

                initial begin
                    string names;
                    int found;

                    // Start from unknown flops
                    #(PERIOD_NS);
                    unknowns(found, names);
                    if (found != SIGNALS)
                        $fatal(1, "bench error: known before the reset:%s", names);

                    // Pull the reset with clk and en_rx left as they are
                    bias_ok = 1'b0;
                    #1;
                    check("after bias_ok fell");

                    // Clock with en_rx unknown while the reset holds
                    en_rx = 1'bx;
                    repeat (3) begin
                        #(PERIOD_NS / 2) clk = 1'b1;
                        #(PERIOD_NS / 2) clk = 1'b0;
                    end
                    #1;
                    check("after three clk edges in reset");
                    points_done++;
                end
            end
        end
    end

    // Report the count once every point has run
    initial begin
        $display("Sequencer reset test: %0d starts of clk, en_rx and bias_ok", LEVELS * LEVELS * 2);
        #(10 * PERIOD_NS);
        if (points_done != LEVELS * LEVELS * 2)
            $fatal(1, "bench error: %0d of %0d reset points ran", points_done, LEVELS * LEVELS * 2);
        $display("Checked the outputs run and ready, and the run, ready, enable_meta, enable_sync, enable_last and count flops twice at each start");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
