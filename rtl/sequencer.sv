// Wake-up sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic en_rx,
    input  logic bias_ok,
    output logic run,
    output logic ready
);

    // Wake-up count
    // The eight wake-up edges start at the first sample of en_rx high and include the two of the
    // synchroniser, so the edge that raises ready sees a count of 5.
    localparam logic [2:0] LAST_COUNT = 3'd5;

    logic       enable_meta;
    logic       enable_sync;
    logic       enable_last;
    logic       enable_held;
    logic [2:0] count;
    logic       counting;
    logic       ready_next;

    // Synchronise the enable and keep its previous sample
    always_ff @(posedge clk or negedge bias_ok) begin
        if (!bias_ok) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            enable_last <= 1'b0;
        end else begin
            enable_meta <= en_rx;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;
        end
    end

    // Stop only on two successive low samples
    // A glitch of en shorter than a period gives at most one low sample, so ready holds through it.
    assign enable_held = enable_sync || enable_last;

    // Finish the count, then hold ready until the enable stays low
    assign counting = enable_sync && !ready;
    assign ready_next = ready ? enable_held : enable_sync && count == LAST_COUNT;

    // Keep run high from the first high sample to the stop
    // The power-down block sleeps only while both en and run are low. Because run rises with the
    // first sample, a fall of en late in the count cannot race the edge that raises ready.
    always_ff @(posedge clk or negedge bias_ok) begin
        if (!bias_ok) begin
            count <= '0;
            ready <= 1'b0;
            run   <= 1'b0;
        end else begin
            count <= counting ? count + 3'd1 : '0;
            ready <= ready_next;
            run   <= ready_next || enable_sync;
        end
    end

endmodule
