`timescale 1ns / 1ps

// wake sequencer on VDDL, clocked by REF
//
// reset_b comes from wake_reset on VDD, asynchronous to REF: it clears every register at once and
// is released through a two-stage synchroniser, its first stage on REF's falling edge and its
// second on the rising edge, so the second never races the first's change and the first has half
// a period to settle. Counting REF rising edges from the release of reset_b, edge 1 being the
// first one after it, hold falls at edge HOLD_CYCLES and ready rises at edge READY_CYCLES (30 and
// 75 by default) when reset_b is released while REF is high; a release while REF is low, or within
// a flip-flop's window, moves both one edge later.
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
    // the synchroniser has taken a falling and a rising edge when the counter leaves reset
    localparam logic [WIDTH-1:0] START = WIDTH'(1);
    localparam logic [WIDTH-1:0] LAST = WIDTH'(READY_CYCLES);

    if (HOLD_CYCLES <= 2 || READY_CYCLES <= HOLD_CYCLES) begin : counts
        $error("sequencer needs 2 < HOLD_CYCLES < READY_CYCLES");
    end

    logic first;
    logic running;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    // a same-edge pair had a hold race at slow_cold in the gate-level wakeup run
    always_ff @(negedge clock or negedge reset_b) begin
        if (!reset_b) first <= 1'b0;
        else first <= 1'b1;
    end

    always_ff @(posedge clock or negedge reset_b) begin
        if (!reset_b) running <= 1'b0;
        else running <= first;
    end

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
