// =====================================================================
// scrampkey_seq.sv   Power-up and key readout sequencer
// =====================================================================

module scrampkey_seq #(
    // At 50 MHz: 640 ns against t_ready (500 ns), and 240 ns against t_off
    // (200 ns). EN rises no sooner than one clock after the off wait ends.
    parameter int WAIT_CYCLES = 32,
    parameter int OFF_CYCLES  = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       START,
    input  logic [7:0] Q,
    output logic       EN,
    output logic       WLCLK,
    output logic [4:0] A,
    output logic       WE,
    output logic [7:0] D,
    output logic       SOUT,
    output logic       SOUT_VALID,
    output logic       DONE
);

    localparam int WORDS       = 32;
    localparam int BITS        = 8;
    localparam int READ_CYCLES = WORDS * BITS + 2;
    localparam int LONGEST     = (READ_CYCLES > WAIT_CYCLES)
                                 ? ((READ_CYCLES > OFF_CYCLES) ? READ_CYCLES : OFF_CYCLES)
                                 : ((WAIT_CYCLES > OFF_CYCLES) ? WAIT_CYCLES : OFF_CYCLES);
    localparam int COUNT_BITS  = $clog2(LONGEST);

    typedef enum logic [2:0] {
        OFF   = 3'd0,
        IDLE  = 3'd1,
        WAIT  = 3'd2,
        READ  = 3'd3,
        CLOSE = 3'd4
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [BITS-1:0]       word;
    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic                  wl_rise;
    logic                  wl_low;

    // ---------------------------------------------------------------
    // Reset, asserted at once and released on the clock
    // ---------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ---------------------------------------------------------------
    // Write port, held idle
    // ---------------------------------------------------------------

    assign WE = 1'b0;
    assign D  = '0;

    // ---------------------------------------------------------------
    // Wordline clock
    // ---------------------------------------------------------------

    // WLCLK rises on the clock's rising edge and falls on the next falling
    // edge, 10 ns high at 50 MHz. wl_low resets low so that no reset order
    // of the two registers can pulse WLCLK.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) wl_low <= 1'b0;
        else          wl_low <= !wl_rise;

    assign WLCLK = wl_rise & wl_low;

    // ---------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------

    // In READ, the word at A is read in cycle 8w + 1 and captured at its end,
    // and its eight bits leave on SOUT in cycles 8w + 2 to 8w + 9. A steps on
    // in cycle 8w + 5, midway between two WLCLK pulses, so that it has 70 ns
    // of hold and 80 ns of setup against the 8 ns and 2 ns the macro needs.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= OFF;
            count      <= '0;
            EN         <= 1'b0;
            A          <= '0;
            wl_rise    <= 1'b0;
            word       <= '0;
            SOUT       <= 1'b0;
            SOUT_VALID <= 1'b0;
            DONE       <= 1'b0;
        end else begin
            wl_rise <= 1'b0;

            case (state)
                OFF, CLOSE: begin
                    if (count == COUNT_BITS'(OFF_CYCLES - 1)) begin
                        DONE  <= (state == CLOSE);
                        state <= IDLE;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                IDLE: begin
                    if (START) begin
                        DONE  <= 1'b0;
                        EN    <= 1'b1;
                        A     <= '0;
                        state <= WAIT;
                        count <= '0;
                    end
                end

                WAIT: begin
                    if (count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
                        state <= READ;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                READ: begin
                    count <= count + 1'b1;

                    // wordline pulse
                    if (count[2:0] == 3'd0 && count < COUNT_BITS'(WORDS * BITS))
                        wl_rise <= 1'b1;

                    // capture or shift
                    if (count[2:0] == 3'd1 && count < COUNT_BITS'(WORDS * BITS)) begin
                        SOUT       <= Q[0];
                        word       <= {1'b0, Q[BITS-1:1]};
                        SOUT_VALID <= 1'b1;
                    end else begin
                        SOUT <= word[0];
                        word <= {1'b0, word[BITS-1:1]};
                    end

                    // next address
                    if (count[2:0] == 3'd4 && count < COUNT_BITS'(WORDS * BITS))
                        A <= A + 1'b1;

                    // power down
                    if (count == COUNT_BITS'(READ_CYCLES - 1)) begin
                        EN         <= 1'b0;
                        SOUT       <= 1'b0;
                        SOUT_VALID <= 1'b0;
                        state      <= CLOSE;
                        count      <= '0;
                    end
                end

                default: begin
                    EN    <= 1'b0;
                    state <= OFF;
                    count <= '0;
                end
            endcase
        end
    end

endmodule
