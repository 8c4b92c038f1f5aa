`timescale 1ns / 1ps

module logic_reset;

    localparam time PERIOD = 10us;

    logic clock;
    logic reset_b;
    logic hold;
    logic ready;
    int unknown_outputs = 0;
    int samples = 0;

    sequencer dut (.clock(clock), .reset_b(reset_b), .hold(hold), .ready(ready));

    task automatic sample();
        samples++;
        unknown_outputs += $isunknown(hold) + $isunknown(ready);
    endtask

    task automatic edge_of_clock();
        #(PERIOD / 2) clock = 1'b1;
        #(PERIOD / 2) clock = 1'b0;
    endtask

    initial begin
        clock = 1'bx;
        reset_b = 1'bx;
        #(PERIOD);

        // a test that sees no unknown before any reset can't see one after it
        if (!$isunknown(hold) || !$isunknown(ready)) $fatal(1, "outputs known before any reset");

        // reset while the clock is unknown
        reset_b = 1'b0;
        #(PERIOD);
        sample();
        clock = 1'bz;
        #(PERIOD);
        sample();

        // reset with the clock running, then released and run past READY
        clock = 1'b0;
        repeat (4) begin
            edge_of_clock();
            sample();
        end
        #(PERIOD / 3) reset_b = 1'b1;
        repeat (dut.READY_CYCLES + 4) begin
            edge_of_clock();
            sample();
        end
        if (hold !== 1'b0 || ready !== 1'b1) $fatal(1, "sequence did not finish: hold %b ready %b", hold, ready);

        // reset again from the settled state with the clock unknown
        clock = 1'bx;
        reset_b = 1'b0;
        #(PERIOD);
        sample();

        $display("%0d samples of both outputs", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
