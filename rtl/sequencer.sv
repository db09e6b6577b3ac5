// Wake-up sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic en_rx,
    input  logic bias_ok,
    output logic run,
    output logic ready
);

    localparam logic [2:0] LAST_COUNT = 3'd7;

    logic       enable_meta;
    logic       enable_sync;
    logic [2:0] count;
    logic       counting;

    // Synchronise the enable
    always_ff @(posedge clk or negedge bias_ok) begin
        if (!bias_ok) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= en_rx;
            enable_sync <= enable_meta;
        end
    end

    // Count eight edges, then hold run until the enable falls
    assign counting = enable_sync && !run;

    always_ff @(posedge clk or negedge bias_ok) begin
        if (!bias_ok) begin
            count <= '0;
            run   <= 1'b0;
        end else begin
            count <= counting ? count + 3'd1 : '0;
            run   <= enable_sync && (run || count == LAST_COUNT);
        end
    end

    // Drive ready from the run flop
    assign ready = run;

endmodule
