// =====================================================================
// seq_tb.sv   Sequencer readouts around the real-number model
// =====================================================================
`timescale 1ns/1ps

module seq_tb;

    parameter int  SEED       = 1;
    parameter real T_OFF_NS   = 200.0;
    // DONE's ceiling at every corner at the 200 ns end of the ramp, so that
    // the model flags a first read before the slowest DONE
    parameter real T_DONE_NS  = 500.0;

    localparam real PERIOD_NS    = 20.0;
    localparam int  KEY_BITS     = 256;
    localparam int  WORDS        = 32;
    localparam int  START_LIMIT  = 100;
    localparam int  DONE_LIMIT   = 600;
    // Reset lands mid-shift, three clocks before the next WLCLK rise, where
    // no A, WE or D window of the macro is open.
    localparam int  RESET_AT_BIT = 100;
    localparam real RESET_NS     = 5.0;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       START = 1'b0;
    logic       vdd   = 1'b1;
    logic       vss   = 1'b0;
    wire        EN, WLCLK, WE, SOUT, SOUT_VALID, DONE;
    wire  [4:0] A;
    wire  [7:0] D, Q;

    scrampkey_seq dut (
        .clk(clk), .rst_n(rst_n), .START(START), .Q(Q),
        .EN(EN), .WLCLK(WLCLK), .A(A), .WE(WE), .D(D),
        .SOUT(SOUT), .SOUT_VALID(SOUT_VALID), .DONE(DONE)
    );

    scrampkey_model #(
        .SEED(SEED), .T_OFF_NS(T_OFF_NS), .T_DONE_NS(T_DONE_NS)
    ) macro (
        .VDD(vdd), .VSS(vss), .EN(EN), .WLCLK(WLCLK),
        .A(A), .WE(WE), .D(D), .Q(Q)
    );

    always #(PERIOD_NS / 2) clk = !clk;

    // ---------------------------------------------------------------
    // Check count
    // ---------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("seq_tb: FAIL %s", what);
        end
    endtask

    // ---------------------------------------------------------------
    // EN low time, every low interval
    // ---------------------------------------------------------------

    // Time 0 counts as a fall, as in the model.
    realtime en_fell = 0.0;
    realtime en_rose = 0.0;
    int      pulses  = 0;

    always @(posedge EN) begin
        check($realtime - en_fell >= T_OFF_NS,
              $sformatf("EN low for %0.1f ns before its rise at %0.1f ns", $realtime - en_fell, $realtime));
        en_rose = $realtime;
        pulses  = 0;
    end

    always @(negedge EN) en_fell = $realtime;

    // ---------------------------------------------------------------
    // Wordline pulses, address order and wait for DONE
    // ---------------------------------------------------------------

    always @(posedge WLCLK) begin
        check(EN === 1'b1, $sformatf("WLCLK rises with EN low at %0.1f ns", $realtime));
        if (pulses == 0)
            check($realtime - en_rose >= T_DONE_NS,
                  $sformatf("first WLCLK rise %0.1f ns after EN, before DONE at %0.1f ns",
                            $realtime - en_rose, T_DONE_NS));
        check(A === 5'(pulses), $sformatf("WLCLK rise %0d reads address %0d", pulses, A));
        pulses++;
    end

    // ---------------------------------------------------------------
    // Serial output
    // ---------------------------------------------------------------

    logic [KEY_BITS-1:0] received;
    int                  valid_count = 0;

    always @(negedge clk)
        if (SOUT_VALID === 1'b1) begin
            if (valid_count < KEY_BITS) received[valid_count] = SOUT;
            valid_count++;
        end

    // ---------------------------------------------------------------
    // Steps
    // ---------------------------------------------------------------

    task automatic wait_enable(input string name);
        for (int cycle = 0; cycle < START_LIMIT && EN !== 1'b1; cycle++) @(negedge clk);
        START = 1'b0;
        check(EN === 1'b1, $sformatf("%s: EN did not rise within %0d clocks of START", name, START_LIMIT));
    endtask

    task automatic finish_readout(input string name);
        realtime fell;
        int      wrong;

        for (int cycle = 0; cycle < DONE_LIMIT && DONE !== 1'b1; cycle++) @(negedge clk);
        check(DONE === 1'b1, $sformatf("%s: DONE not raised within %0d clocks", name, DONE_LIMIT));
        fell = en_fell;
        check(EN === 1'b0 && $realtime - fell >= T_OFF_NS,
              $sformatf("%s: DONE raised %0.1f ns after the EN fall", name, $realtime - fell));
        check(valid_count == KEY_BITS,
              $sformatf("%s: %0d SOUT_VALID clocks against %0d", name, valid_count, KEY_BITS));
        check(pulses == WORDS, $sformatf("%s: %0d WLCLK pulses against %0d", name, pulses, WORDS));

        // A key of one value would hide a wrong bit order.
        check(macro.key !== '0 && macro.key !== '1 && (^macro.key) !== 1'bx,
              $sformatf("%s: key %h cannot show the bit order", name, macro.key));

        wrong = 0;
        for (int bit_index = 0; bit_index < KEY_BITS; bit_index++)
            if (received[bit_index] !== macro.key[bit_index]) wrong++;
        check(wrong == 0, $sformatf("%s: %0d of %0d SOUT bits differ from the key", name, wrong, KEY_BITS));
    endtask

    task automatic readout(input string name);
        valid_count = 0;
        @(negedge clk) START = 1'b1;
        wait_enable(name);
        finish_readout(name);
    endtask

    // Reset mid-readout, then START at once. Between reads the reset lands
    // three clocks before the next WLCLK rise; in a read it lands 3 ns after
    // the WLCLK rise, so that WLCLK falls with the reset and A must then hold
    // for the macro's hold time.
    task automatic interrupted_readout(input string name, input bit in_read);
        realtime reset_time;

        valid_count = 0;
        @(negedge clk) START = 1'b1;
        wait_enable(name);
        for (int cycle = 0; cycle < DONE_LIMIT && valid_count < RESET_AT_BIT; cycle++) @(posedge clk);
        check(valid_count == RESET_AT_BIT,
              $sformatf("%s: %0d of %0d bits before the reset", name, valid_count, RESET_AT_BIT));
        if (in_read) begin
            for (int cycle = 0; cycle < DONE_LIMIT && WLCLK !== 1'b1; cycle++) @(posedge clk or posedge WLCLK);
            check(WLCLK === 1'b1, $sformatf("%s: no WLCLK rise after bit %0d", name, RESET_AT_BIT));
        end
        #3 rst_n = 1'b0;
        reset_time = $realtime;
        #1 check(EN === 1'b0 && WLCLK === 1'b0, $sformatf("%s: EN or WLCLK not low 1 ns after the reset", name));
        #(RESET_NS - 1.0) rst_n = 1'b1;
        START = 1'b1;
        valid_count = 0;
        wait_enable({name, ", readout after it"});
        check(en_fell == reset_time,
              $sformatf("%s: EN fell at %0.3f ns, not at the reset at %0.3f ns", name, en_fell, reset_time));
        check(en_rose - reset_time >= T_OFF_NS,
              $sformatf("%s: EN rose %0.1f ns after the reset", name, en_rose - reset_time));
        finish_readout({name, ", readout after it"});
    endtask

    // ---------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------

    initial begin
        // power-on reset
        #5 rst_n = 1'b0;
        #1 check(EN === 1'b0, "EN not low during the power-on reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        readout("first readout");

        interrupted_readout("reset between reads", 1'b0);
        interrupted_readout("reset while WLCLK is high", 1'b1);

        // the macro's own protocol checks
        check(macro.violations == 0, $sformatf("%0d model violations", macro.violations));
        check(WE === 1'b0 && D === 8'h00, "WE or D not held low");

        $display("seq_tb summary: seed = %0d checks = %0d failures = %0d", SEED, checks, failures);
        $finish;
    end

endmodule
