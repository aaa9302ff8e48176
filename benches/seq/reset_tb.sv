// =====================================================================
// reset_tb.sv   Sequencer outputs known through and after reset
// =====================================================================
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD_NS   = 20.0;
    localparam int  EVENT_LIMIT = 600;
    localparam int  OUTPUT_BITS = 19;

    logic       clk     = 1'bx;
    logic       running = 1'b0;
    logic       rst_n   = 1'bx;
    logic       START   = 1'bx;
    logic [7:0] Q       = 'x;
    wire        EN, WLCLK, WE, SOUT, SOUT_VALID, DONE;
    wire  [4:0] A;
    wire  [7:0] D;

    scrampkey_seq dut (
        .clk(clk), .rst_n(rst_n), .START(START), .Q(Q),
        .EN(EN), .WLCLK(WLCLK), .A(A), .WE(WE), .D(D),
        .SOUT(SOUT), .SOUT_VALID(SOUT_VALID), .DONE(DONE)
    );

    always begin
        wait (running);
        clk = 1'b0;
        while (running) begin
            #(PERIOD_NS / 2) clk = !clk;
        end
    end

    wire [OUTPUT_BITS-1:0] outputs = {EN, WLCLK, A, WE, D, SOUT, SOUT_VALID, DONE};

    // ---------------------------------------------------------------
    // Samples
    // ---------------------------------------------------------------

    int                     samples = 0;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    bit                     done    = 1'b0;

    task automatic sample(input string when);
        logic [OUTPUT_BITS-1:0] now;
        samples++;
        for (int index = 0; index < OUTPUT_BITS; index++)
            now[index] = (outputs[index] !== 1'b0 && outputs[index] !== 1'b1);
        if (now != '0)
            $display("reset_tb: outputs %b unknown %s at %0.1f ns", outputs, when, $realtime);
        unknown |= now;
    endtask

    // Both clock phases, 1 ns after each edge
    task automatic sample_clocks(input int count, input string when);
        for (int cycle = 0; cycle < count; cycle++) begin
            @(posedge clk) #1 sample(when);
            @(negedge clk) #1 sample(when);
        end
    endtask

    // ---------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------

    initial begin
        // reset with the clock and every input unknown
        #2 rst_n = 1'b0;
        #1 sample("in reset, clock and inputs unknown");
        #10 sample("in reset, clock and inputs unknown");

        // clock running, inputs still unknown
        running = 1'b1;
        sample_clocks(3, "in reset, inputs unknown");

        // inputs driven, reset released
        START = 1'b0;
        Q     = 8'hA5;
        sample_clocks(2, "in reset, inputs driven");
        rst_n = 1'b1;
        sample_clocks(20, "in the off-time wait");

        // a readout, reset while WLCLK is high
        START = 1'b1;
        for (int cycle = 0; cycle < EVENT_LIMIT && EN !== 1'b1; cycle++) @(negedge clk);
        START = 1'b0;
        sample_clocks(40, "in the ready wait");
        for (int cycle = 0; cycle < EVENT_LIMIT && WLCLK !== 1'b1; cycle++) @(posedge clk);
        #2 sample("with WLCLK high");
        rst_n = 1'b0;
        #1 sample("1 ns into a reset with WLCLK high");

        // START and Q unknown during that reset
        START = 1'bx;
        Q     = 'x;
        sample_clocks(3, "during the mid-readout reset");
        START = 1'b1;
        Q     = 8'h3C;
        rst_n = 1'b1;
        sample_clocks(30, "after the mid-readout reset");

        // a whole readout with START held high
        for (int cycle = 0; cycle < EVENT_LIMIT && DONE !== 1'b1; cycle++) begin
            @(negedge clk) #1 sample("in a whole readout");
        end
        done = (DONE === 1'b1);
        START = 1'b0;
        sample_clocks(5, "after DONE");

        $display("reset_tb summary: done = %0d samples = %0d unknown_outputs = %0d",
                 done, samples, $countones(unknown));
        $finish;
    end

endmodule
