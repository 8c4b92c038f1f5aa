`timescale 1ns / 1ps

// wake sequencer on VDDL, clocked by REF
//
// reset_b comes from wake_reset on VDD, asynchronous to REF: it clears every register at once and
// is released through a two-stage synchroniser. Counting REF rising edges from the release of
// reset_b, edge 1 being the first one after it, hold falls at edge HOLD_CYCLES and ready rises at
// edge READY_CYCLES (30 and 75 by default). A release within a flip-flop's setup or hold window
// of an edge may count that edge or not, so either may come one edge late.
module sequencer #(
    parameter int HOLD_CYCLES = 30,
    parameter int READY_CYCLES = 75
) (
    input  logic clock,
    input  logic reset_b,
    output logic hold,
    output logic ready
);

    localparam int WIDTH = $clog2(READY_CYCLES + 1);
    // the synchroniser has taken two edges when the counter leaves reset
    localparam logic [WIDTH-1:0] START = WIDTH'(2);
    localparam logic [WIDTH-1:0] LAST = WIDTH'(READY_CYCLES);

    if (HOLD_CYCLES <= 2 || READY_CYCLES <= HOLD_CYCLES) begin : counts
        $error("sequencer needs 2 < HOLD_CYCLES < READY_CYCLES");
    end

    logic [1:0] synchronise;
    logic running;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    always_ff @(posedge clock or negedge reset_b) begin
        if (!reset_b) synchronise <= 2'b00;
        else synchronise <= {synchronise[0], 1'b1};
    end

    assign running = synchronise[1];

    // edges counted since the release, saturating at READY_CYCLES
    assign count_next = (count == LAST) ? count : count + 1'b1;

    always_ff @(posedge clock or negedge running) begin
        if (!running) begin
            count <= START;
            hold <= 1'b1;
            ready <= 1'b0;
        end else begin
            count <= count_next;
            hold <= count_next < WIDTH'(HOLD_CYCLES);
            ready <= count_next >= LAST;
        end
    end

endmodule
