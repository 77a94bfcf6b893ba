// =============================================================================
// nevtal_cal.sv -- amplitude calibration of the Nevtal oscillator
// =============================================================================

`timescale 1ns/1ps

module nevtal_cal (
    input  logic       CAL_CLK,
    input  logic       RST_N,
    input  logic       WAIT_SHORT,
    input  logic       AMP_LO,
    input  logic       AMP_HI,
    output logic [4:0] CODE,
    output logic       VALID,
    output logic       FAIL,
    output logic       IN_WINDOW
);

    // -------------------------------------------------------------------------
    // Timing, in CAL_CLK cycles
    // -------------------------------------------------------------------------

    localparam int COUNT_WIDTH = 14;

    localparam logic [COUNT_WIDTH-1:0] BLANK_CYCLES    = 14'd512;
    localparam logic [COUNT_WIDTH-1:0] TIMEOUT_CYCLES  = 14'd8192;
    localparam logic [COUNT_WIDTH-1:0] WATCHDOG_CYCLES = 14'd8000;
    localparam logic [COUNT_WIDTH-1:0] CHECK_CYCLES    = 14'd2000;
    localparam logic [COUNT_WIDTH-1:0] SHORT_CYCLES    = 14'd16;
    localparam logic [COUNT_WIDTH-1:0] BEGIN_CYCLES    = 14'd20;
    localparam logic [COUNT_WIDTH-1:0] EARLY_CYCLES    = 14'd100;
    localparam logic [COUNT_WIDTH-1:0] SETTLED_CYCLES  = 14'd64;

    // Bit 4's trial starts at the flag and is always kept at 50 ohm, so its
    // wait is about two envelope time constants of the core model at 50 ohm
    localparam logic [COUNT_WIDTH-1:0] TOP_BIT_CYCLES  = 14'd800;

    // Half code in reset, so a held reset cannot overdrive the crystal
    localparam logic [4:0] RESET_CODE = 5'd15;
    localparam logic [4:0] FULL_CODE  = 5'd31;

    localparam logic [1:0] RESET   = 2'd0;
    localparam logic [1:0] START  = 2'd1;
    localparam logic [1:0] SEARCH = 2'd2;
    localparam logic [1:0] FROZEN = 2'd3;

    // -------------------------------------------------------------------------
    // Reset release and synchronisers
    // -------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CAL_CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    logic [1:0] amp_lo_sync;
    logic [1:0] amp_hi_sync;
    logic       amp_lo;
    logic       amp_hi;

    always_ff @(posedge CAL_CLK or negedge reset_n) begin
        if (!reset_n) begin
            amp_lo_sync <= 2'b00;
            amp_hi_sync <= 2'b00;
        end else begin
            amp_lo_sync <= {amp_lo_sync[0], AMP_LO};
            amp_hi_sync <= {amp_hi_sync[0], AMP_HI};
        end
    end

    assign amp_lo = amp_lo_sync[1];
    assign amp_hi = amp_hi_sync[1];

    // -------------------------------------------------------------------------
    // Wait lengths
    // -------------------------------------------------------------------------

    logic [COUNT_WIDTH-1:0] blank_end;
    logic [COUNT_WIDTH-1:0] timeout_end;
    logic [COUNT_WIDTH-1:0] watchdog_end;
    logic [COUNT_WIDTH-1:0] bit_end;
    logic [COUNT_WIDTH-1:0] bit_cycles;
    logic [2:0]             bit_index;
    logic                   checking;

    always_comb begin
        case (bit_index)
            3'd4:    bit_cycles = TOP_BIT_CYCLES;
            3'd3:    bit_cycles = 14'd2500;
            3'd2:    bit_cycles = 14'd2100;
            3'd1:    bit_cycles = 14'd1700;
            default: bit_cycles = 14'd1300;
        endcase
    end

    // Each end value is the count on the last cycle of its wait
    assign blank_end    = (WAIT_SHORT ? SHORT_CYCLES : BLANK_CYCLES)    - 14'd1;
    assign timeout_end  = (WAIT_SHORT ? SHORT_CYCLES : TIMEOUT_CYCLES)  - 14'd1;
    assign watchdog_end = (WAIT_SHORT ? SHORT_CYCLES
                           : checking ? CHECK_CYCLES : WATCHDOG_CYCLES) - 14'd1;
    assign bit_end      = (WAIT_SHORT ? SHORT_CYCLES : bit_cycles)      - 14'd1;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    // A code whose steady amplitude lies inside AMP_LO's hysteresis is kept
    // while its envelope falls from the trial above, but cannot raise AMP_LO
    // again once the last trial has dropped it. The first watchdog period
    // after the freeze is therefore the check period (about four envelope
    // time constants), until AMP_LO has been seen high or the code was raised.

    logic [1:0]             state;
    logic [COUNT_WIDTH-1:0] count;
    logic [4:0]             code;
    logic                   valid;
    logic                   fail;
    logic [1:0]             raises;
    logic                   flag_seen;
    logic [4:0]             decided;
    logic                   began_high;
    logic                   amp_lo_before;
    logic                   fell;

    assign checking = !flag_seen && raises == 2'd0;

    // Trial bit set again when the amplitude flag is low
    assign decided = amp_lo ? code : code | (5'd1 << bit_index);

    // A trial that began with the flag high can only fall from there, so it
    // ends as soon as two successive samples from its 100th cycle on are low.
    // The level is judged, not its edge, so an earlier fall is not ignored.
    assign fell = began_high && !amp_lo && !amp_lo_before && count >= EARLY_CYCLES;

    always_ff @(posedge CAL_CLK or negedge reset_n) begin
        if (!reset_n) begin
            state         <= RESET;
            count         <= '0;
            code          <= RESET_CODE;
            bit_index     <= 3'd4;
            valid         <= 1'b0;
            fail          <= 1'b0;
            raises        <= 2'd0;
            flag_seen     <= 1'b0;
            began_high    <= 1'b0;
            amp_lo_before <= 1'b0;
        end else begin
            amp_lo_before <= amp_lo;

            case (state)
                RESET: begin
                    state <= START;
                    count <= '0;
                    code  <= FULL_CODE;
                end

                // START keeps waiting after the timeout, so a late VDDA
                // still calibrates
                START: begin
                    // START also ends on two successive high AMP_LO samples from
                    // its 64th cycle on, to avoid driving an oscillation kept
                    // through a long reset at full code for the whole blanking.
                    // A restarting detector can flag for about 10 us, so earlier
                    // samples and AMP_HI alone are not trusted.
                    if ((count >= blank_end && amp_lo) ||
                        (count >= SETTLED_CYCLES - 14'd1 && amp_lo && amp_lo_before)) begin
                        state     <= SEARCH;
                        count     <= '0;
                        code      <= FULL_CODE & ~5'b10000;
                        bit_index <= 3'd4;
                        fail      <= 1'b0;
                    end else if (count >= timeout_end) begin
                        fail <= 1'b1;
                    end else begin
                        count <= count + 14'd1;
                    end
                end

                SEARCH: begin
                    // A step down in code lowers XOUT at once through the
                    // Pierce ratio, before the envelope moves, so the trial's
                    // starting level is taken once the step, the detector and
                    // the synchroniser have settled.
                    if (count == '0)          began_high <= 1'b0;
                    if (count == BEGIN_CYCLES) began_high <= amp_lo;

                    if (count >= bit_end || fell) begin
                        count <= '0;
                        if (bit_index == 3'd0) begin
                            state     <= FROZEN;
                            code      <= decided;
                            valid     <= 1'b1;
                            raises    <= 2'd0;
                            flag_seen <= 1'b0;
                        end else begin
                            code      <= decided & ~(5'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 14'd1;
                    end
                end

                // Watchdog for a code frozen low or a later drift of up to two
                // codes. A third low period is taken as a lost oscillation, and
                // the search restarts rather than climb to a code that
                // overdrives a returning crystal.
                FROZEN: begin
                    if (amp_lo) begin
                        count     <= '0;
                        flag_seen <= 1'b1;
                    end else if (count >= watchdog_end) begin
                        count <= '0;
                        if (raises == 2'd2) begin
                            state <= START;
                            code  <= FULL_CODE;
                            valid <= 1'b0;
                        end else begin
                            // Counted at full code too, so the loss still ends it
                            raises <= raises + 2'd1;
                            if (code != FULL_CODE) code <= code + 5'd1;
                        end
                    end else begin
                        count <= count + 14'd1;
                    end
                end
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    assign CODE      = code;
    assign VALID     = valid;
    assign FAIL      = fail;
    assign IN_WINDOW = amp_lo & ~amp_hi;

endmodule
