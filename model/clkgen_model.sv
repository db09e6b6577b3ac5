// Real-number model of clkgen

`timescale 1ns / 1ps

// Ring oscillator
// The first edge comes START_NS after the ring is released, then the clock toggles with the
// period and duty of the settled ring. A released ring that is stopped again returns to IDLE.
module ring_model #(
    parameter real PERIOD_NS = 100.0,
    parameter real DUTY = 0.5,
    parameter real START_NS = 5.0,
    parameter bit  IDLE = 1'b0
) (
    input  logic enable,
    output logic clk
);

    localparam real HIGH_NS = PERIOD_NS * DUTY;
    localparam real LOW_NS = PERIOD_NS - HIGH_NS;

    initial clk = IDLE;

    // Oscillate while enabled
    always @(posedge enable) begin : oscillate
        #(START_NS);
        while (enable) begin
            clk = !clk;
            #(clk ? HIGH_NS : LOW_NS);
        end
    end

    // Stop at once on disable
    always @(negedge enable) begin
        disable oscillate;
        clk = IDLE;
    end

endmodule

// Macro at its pins
module clkgen_model #(
    parameter real PERIOD_NS = 100.0,
    parameter real DUTY = 0.5,
    parameter real RING_START_NS = 5.0,
    parameter bit  CLK_IDLE = 1'b0,
    parameter real PHASE1_EDGE_NS = 1.0,
    parameter real PHASE2_EDGE_NS = 1.0,
    parameter real DEAD12_NS = 4.0,
    parameter real DEAD21_NS = 4.0,
    parameter real BIAS_NS = 300.0,
    parameter real SLEEP_NS = 1.0,
    parameter real CLEAR_NS = 1.0
) (
    input  logic en,
    output logic phi1,
    output logic phi2,
    output logic ready
);

    logic sleep = 1'b1;
    logic sleep_latch = 1'b1;
    logic bias_ok;
    logic clk;
    logic run;
    logic run_clamped;
    logic ready_logic;
    logic hold;
    logic set_sleep;
    logic phi1_gate;
    logic phi2_gate;
    logic phi1_tail = 1'b0;
    logic phi2_tail = 1'b0;

    initial begin
        phi1 = 1'b0;
        phi2 = 1'b0;
    end

    // Give the sequencer one reset edge at power-up
    // Icarus misses a reset input that is already low at time zero, where the kit flops reset on its level.
    initial #0.001 bias_ok = 1'b0;

    // Clamp run and ready low in sleep, where the sequencer has no supply
    assign run_clamped = run && !sleep;
    assign ready = ready_logic && !sleep;

    // Power down when en and run are both low
    // sleep stays latched until bias_ok has fallen, so every sleep ends in a full restart.
    assign set_sleep = !en && !run_clamped;

    always @(set_sleep, bias_ok)
        if (set_sleep)
            sleep_latch = 1'b1;
        else if (!bias_ok)
            sleep_latch = 1'b0;

    always @(sleep_latch) sleep <= #(SLEEP_NS) sleep_latch;

    // Start the bias after sleep falls
    always @(negedge sleep) begin : bias_start
        #(BIAS_NS) bias_ok = 1'b1;
    end

    // Clear bias_ok in sleep
    always @(posedge sleep) begin
        disable bias_start;
        #(CLEAR_NS) bias_ok = 1'b0;
    end

    // Run the ring once the bias is up
    ring_model #(
        .PERIOD_NS(PERIOD_NS),
        .DUTY(DUTY),
        .START_NS(RING_START_NS),
        .IDLE(CLK_IDLE)
    ) ring (
        .enable(!sleep && bias_ok),
        .clk(clk)
    );

    // Count and stop in the sequencer's own logic
    sequencer sequencer (
        .clk(clk),
        .en_rx(en),
        .bias_ok(bias_ok),
        .run(run),
        .ready(ready_logic)
    );

    assign hold = sleep || !ready;

    // Cross-coupled gates of the non-overlap generator
    // Each phase falls its edge delay after its clock edge, and the other phase rises its dead
    // time after that fall, so the delayed copy of a phase lags it by the dead time less the edge delay.
    assign phi1_gate = !clk && !hold && !phi2_tail;
    assign phi2_gate = clk && !hold && !phi1_tail;

    always @(phi1_gate) phi1 <= #(PHASE1_EDGE_NS) phi1_gate;
    always @(phi2_gate) phi2 <= #(PHASE2_EDGE_NS) phi2_gate;
    always @(phi1) phi1_tail <= #(DEAD12_NS - PHASE2_EDGE_NS) phi1;
    always @(phi2) phi2_tail <= #(DEAD21_NS - PHASE1_EDGE_NS) phi2;

endmodule
