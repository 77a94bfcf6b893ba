// =============================================================================
// tb_nevtal_cal.sv -- self-checking testbench for nevtal_cal
// =============================================================================

`timescale 1ns/1ps

module tb_nevtal_cal;

    // -------------------------------------------------------------------------
    // Bench constants
    // -------------------------------------------------------------------------

    localparam real CLOCK_NS     = 1000.0;
    localparam real THRESHOLD_LO = 0.66;   // Vpp at XOUT
    localparam real THRESHOLD_HI = 0.82;   // Vpp at XOUT
    localparam int  LONG_TIMEOUT = 20000;  // cycles

    // -------------------------------------------------------------------------
    // DUT
    // -------------------------------------------------------------------------

    logic       CAL_CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       WAIT_SHORT = 1'b1;
    logic       AMP_LO;
    logic       AMP_HI;
    logic [4:0] CODE;
    logic       VALID;
    logic       FAIL;
    logic       IN_WINDOW;

    nevtal_cal dut (.*);

    always #(CLOCK_NS / 2) CAL_CLK = ~CAL_CLK;

    // -------------------------------------------------------------------------
    // Behavioural oscillator
    // -------------------------------------------------------------------------

    // Steady amplitude is gain * CODE; the envelope is first order
    bit  use_model = 1'b0;
    bit  powered = 1'b0;
    real gain = 0.0;
    real tau_us = 610.0;
    real amplitude = 0.0;

    // Forced comparator outputs for the sequence cases
    bit  forced_lo = 1'b0;
    bit  forced_hi = 1'b0;

    // Update on the falling edge to stay clear of the sampling edge
    always @(negedge CAL_CLK) begin
        real steady;
        steady = powered ? gain * CODE : 0.0;
        amplitude = amplitude + (steady - amplitude) * (1.0 - $exp(-CLOCK_NS / 1000.0 / tau_us));
    end

    assign AMP_LO = use_model ? (amplitude > THRESHOLD_LO) : forced_lo;
    assign AMP_HI = use_model ? (amplitude > THRESHOLD_HI) : forced_hi;

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    int failures = 0;
    int unknown_outputs = 0;
    int misses = 0;
    bit strict = 1'b0;
    bit watch_unknown = 1'b0;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL  %t  %s", $realtime, message);
        end
    endtask

    // Any x or z on an output once reset has been seen is a failure
    always @(posedge CAL_CLK) begin
        #1;
        if (watch_unknown && (^{CODE, VALID, FAIL, IN_WINDOW}) === 1'bx) begin
            failures++;
            $display("FAIL  %t  unknown output CODE=%b VALID=%b FAIL=%b IN_WINDOW=%b",
                     $realtime, CODE, VALID, FAIL, IN_WINDOW);
        end
    end

    function automatic int lowest_code(input real step);
        for (int code = 0; code < 32; code++)
            if (step * code > THRESHOLD_LO) return code;
        return 32;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge CAL_CLK);
        #1;
    endtask

    task automatic apply_reset(input bit short);
        @(negedge CAL_CLK);
        RST_N = 1'b0;
        WAIT_SHORT = short;
        amplitude = 0.0;
        cycles(3);
        check(CODE == 5'd15, $sformatf("reset code %0d, expected 15", CODE));
        check(!VALID && !FAIL && !IN_WINDOW, "VALID, FAIL or IN_WINDOW high in reset");
    endtask

    task automatic release_reset();
        @(negedge CAL_CLK);
        RST_N = 1'b1;
    endtask

    // Wait for VALID, return the cycles taken or -1
    task automatic wait_valid(input int limit, output int taken);
        taken = -1;
        for (int cycle = 0; cycle < limit; cycle++) begin
            cycles(1);
            if (VALID) begin
                taken = cycle + 1;
                return;
            end
        end
    endtask

    // Ideal comparator on CODE for the sequence cases
    int  lo_from = 0;
    int  hi_from = 40;
    bit  follow_code = 1'b0;

    always @* begin
        if (follow_code) begin
            forced_lo = (CODE >= lo_from);
            forced_hi = (CODE >= hi_from);
        end
    end

    // Reset and release with the comparator outputs forced, AMP_HI low
    task automatic restart_forced(input bit lo, input bit short);
        use_model = 1'b0;
        follow_code = 1'b0;
        forced_lo = lo;
        forced_hi = 1'b0;
        apply_reset(short);
        release_reset();
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    // Reset state and unknown outputs one cycle after reset
    task automatic case_reset();
        RST_N = 1'b0;
        use_model = 1'b0;
        forced_lo = 1'b1;
        @(posedge CAL_CLK);
        #1;
        if ((^CODE) === 1'bx)     unknown_outputs++;
        if (VALID === 1'bx || VALID === 1'bz)         unknown_outputs++;
        if (FAIL === 1'bx || FAIL === 1'bz)           unknown_outputs++;
        if (IN_WINDOW === 1'bx || IN_WINDOW === 1'bz) unknown_outputs++;
        watch_unknown = 1'b1;

        // Held reset with the flag high
        cycles(100);
        check(CODE == 5'd15, $sformatf("held reset code %0d, expected 15", CODE));
        check(!VALID && !FAIL && !IN_WINDOW, "outputs not idle in held reset");
        forced_lo = 1'b0;
    endtask

    // Search order, trial lengths and the result against an ideal comparator
    task automatic case_sequence(input int target, input bit short);
        int waits[5];
        int trials[5];
        int expected[5];
        int result;
        int length;

        if (short) waits = '{16, 16, 16, 16, 16};
        else       waits = '{2800, 2500, 2100, 1700, 1300};
        restart_forced(1'b0, short);

        cycles(4);
        check(CODE == 5'd31, $sformatf("START code %0d, expected 31", CODE));
        cycles(short ? 30 : 600);
        check(CODE == 5'd31 && FAIL == short,
              $sformatf("START without the flag: code %0d FAIL %b", CODE, FAIL));

        // Expected trials of the search
        result = 31;
        for (int index = 0; index < 5; index++) begin
            int bit_value = 1 << (4 - index);
            expected[index] = result & ~bit_value;
            if (expected[index] < target) result = expected[index] | bit_value;
            else                          result = expected[index];
        end

        lo_from = target;
        hi_from = target + 3;
        follow_code = 1'b1;
        length = 0;
        while (CODE == 5'd31 && length < 10) begin
            cycles(1);
            length++;
        end
        check(!FAIL, "FAIL still high after START was left");

        // Each trial ends with a code change or with VALID
        for (int index = 0; index < 5; index++) begin
            trials[index] = CODE;
            length = 0;
            while (CODE == trials[index] && !VALID && length < 4000) begin
                cycles(1);
                length++;
            end
            check(trials[index] == expected[index],
                  $sformatf("target %0d trial %0d code %0d, expected %0d",
                            target, index, trials[index], expected[index]));
            check(length == waits[index],
                  $sformatf("trial %0d lasted %0d cycles, expected %0d", index, length, waits[index]));
            check(index == 4 || !VALID, "VALID before the last trial");
        end

        check(VALID && CODE == result && CODE == target,
              $sformatf("target %0d frozen at %0d, VALID %b", target, CODE, VALID));
        check(!FAIL, "FAIL high when frozen");
        cycles(3);
        check(IN_WINDOW == (CODE >= lo_from && CODE < hi_from),
              $sformatf("IN_WINDOW %b at code %0d, window %0d to %0d", IN_WINDOW, CODE, lo_from, hi_from - 1));
        follow_code = 1'b0;
    endtask

    // Flag high only inside the blanking, then low: START must hold
    task automatic case_blanking(input bit short);
        int blank = short ? 16 : 512;
        restart_forced(1'b1, short);
        cycles(blank - 6);
        forced_lo = 1'b0;
        cycles(2 * blank);
        check(CODE == 5'd31 && !VALID,
              $sformatf("flag inside blanking (%0d) left START, code %0d", blank, CODE));

        // Flag after blanking starts the search
        forced_lo = 1'b1;
        cycles(4);
        check(CODE == 5'd15, $sformatf("flag after blanking, code %0d, expected 15", CODE));
        forced_lo = 1'b0;
    endtask

    // Comparator outputs through the synchronisers
    task automatic case_window();
        restart_forced(1'b0, 1'b1);
        cycles(5);
        forced_lo = 1'b1;
        cycles(1);
        check(!IN_WINDOW, "IN_WINDOW rose before two synchroniser stages");
        cycles(2);
        check(IN_WINDOW, "IN_WINDOW low with AMP_LO high and AMP_HI low");
        forced_hi = 1'b1;
        cycles(3);
        check(!IN_WINDOW, "IN_WINDOW high with AMP_HI high");
        forced_lo = 1'b0;
        forced_hi = 1'b0;
        cycles(3);
        check(!IN_WINDOW, "IN_WINDOW high with AMP_LO low");
    endtask

    // Watchdog after the freeze, with WAIT_SHORT
    task automatic case_watchdog_short();
        int low_cycles;
        case_sequence(21, 1'b1);

        // A short dip must not raise the code
        follow_code = 1'b0;
        forced_lo = 1'b0;
        cycles(10);
        forced_lo = 1'b1;
        cycles(4);
        forced_lo = 1'b0;
        cycles(10);
        check(CODE == 5'd21 && VALID, $sformatf("short dips raised the code to %0d", CODE));
        forced_lo = 1'b1;
        cycles(4);

        // Flag lost: code climbs to the new target
        lo_from = 24;
        follow_code = 1'b1;
        low_cycles = 0;
        while (VALID && low_cycles < 100) begin
            cycles(1);
            low_cycles++;
        end
        check(low_cycles >= 16 && low_cycles <= 19,
              $sformatf("VALID fell %0d cycles after the flag, expected 16 to 19", low_cycles));
        check(CODE == 5'd22, $sformatf("watchdog code %0d, expected 22", CODE));
        cycles(60);
        check(CODE == 5'd24 && VALID, $sformatf("watchdog ended at %0d, VALID %b", CODE, VALID));

        // No flag at any code: saturates at 31
        lo_from = 40;
        cycles(16 * 12);
        check(CODE == 5'd31 && !VALID, $sformatf("watchdog saturation at %0d, VALID %b", CODE, VALID));
        follow_code = 1'b0;
    endtask

    // Reset asserted between clock edges, in the middle of the search
    task automatic case_async_reset();
        restart_forced(1'b1, 1'b1);
        cycles(40);
        check(CODE == 5'd7, $sformatf("search at code %0d before the async reset, expected 7", CODE));
        #300;
        RST_N = 1'b0;
        #10;
        check(CODE == 5'd15 && !VALID && !FAIL, $sformatf("async reset gave code %0d", CODE));
        forced_lo = 1'b0;
    endtask

    // Full-length calibration of the behavioural oscillator. A slow envelope
    // can leave the search one code low (design review, finding 3); that miss
    // is printed, and the watchdog must then restore the code. With
    // +strict_envelope the miss itself counts as a failure.
    task automatic case_envelope(input real tau, input int target, input int late_cycles);
        int taken;
        int fail_cycle;
        int expected;
        int searched;
        int settled;
        bit was_valid;
        real step = THRESHOLD_LO / (target - 0.5);

        expected = lowest_code(step);
        follow_code = 1'b0;
        use_model = 1'b1;
        gain = step;
        tau_us = tau;
        powered = (late_cycles == 0);
        apply_reset(1'b0);
        release_reset();

        // Supply late: FAIL must rise and START keep waiting
        fail_cycle = -1;
        for (int cycle = 0; cycle < late_cycles; cycle++) begin
            cycles(1);
            if (FAIL && fail_cycle < 0) fail_cycle = cycle + 1;
        end
        if (late_cycles > 0) begin
            check(fail_cycle >= 8192 && fail_cycle <= 8196,
                  $sformatf("FAIL after %0d cycles, expected 8192 to 8196", fail_cycle));
            check(CODE == 5'd31 && FAIL && !VALID, "START did not hold code 31 with FAIL");
            powered = 1'b1;
        end

        wait_valid(LONG_TIMEOUT, taken);
        searched = CODE;
        check(taken > 0, "no VALID within the timeout");
        check(!FAIL, "FAIL high after calibration");

        // Watch the frozen state over two watchdog periods
        settled = taken;
        was_valid = VALID;
        for (int cycle = 1; cycle <= 20000; cycle++) begin
            cycles(1);
            if (VALID && !was_valid) settled = taken + cycle;
            was_valid = VALID;
        end

        $display("case  tau %5.0f us  target %2d  supply late %5d cycles  searched %2d  final %2d  expected %2d  valid after %5.2f ms",
                 tau, target, late_cycles, searched, CODE, expected, (settled + late_cycles) / 1000.0);
        if (searched != expected) begin
            misses++;
            $display("note  tau %0.0f us: the search froze at %0d, below the lowest code above threshold (%0d)",
                     tau, searched, expected);
        end
        if (strict || tau < 1000.0)
            check(searched == expected,
                  $sformatf("tau %0.0f us: searched %0d, expected %0d", tau, searched, expected));
        check(CODE == expected && VALID && !FAIL,
              $sformatf("tau %0.0f us: final code %0d VALID %b, expected %0d and 1", tau, CODE, VALID, expected));
    endtask

    // Amplitude sags below the threshold after the freeze: watchdog at 8 ms
    task automatic case_watchdog_long();
        int low_cycles;
        int frozen;

        case_envelope(610.0, 12, 0);
        frozen = CODE;
        gain = gain * 0.92;
        low_cycles = 0;
        while (AMP_LO && low_cycles < 5000) begin
            cycles(1);
            low_cycles++;
        end
        low_cycles = 0;
        while (VALID && low_cycles < 10000) begin
            cycles(1);
            low_cycles++;
        end
        check(low_cycles >= 8000 && low_cycles <= 8003,
              $sformatf("VALID fell %0d cycles after the flag, expected 8000 to 8003", low_cycles));
        check(CODE == frozen + 1, $sformatf("watchdog code %0d, expected %0d", CODE, frozen + 1));
        cycles(5000);
        check(VALID && CODE == frozen + 1,
              $sformatf("after the watchdog code %0d VALID %b, expected %0d and 1", CODE, VALID, frozen + 1));
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        $timeformat(-6, 3, " us", 12);
        strict = $test$plusargs("strict_envelope");
        case_reset();
        case_window();
        case_sequence(0, 1'b1);
        case_sequence(1, 1'b1);
        case_sequence(12, 1'b1);
        case_sequence(21, 1'b1);
        case_sequence(31, 1'b1);
        case_sequence(21, 1'b0);
        case_blanking(1'b1);
        case_blanking(1'b0);
        case_async_reset();
        case_watchdog_short();

        // Envelope settling (0.61 ms near equilibrium, 1.8 ms for a 15 ohm crystal)
        case_envelope(610.0, 10, 0);
        case_envelope(610.0, 12, 0);
        case_envelope(610.0, 16, 0);
        case_envelope(610.0, 20, 0);
        case_envelope(1800.0, 10, 0);
        case_envelope(1800.0, 12, 0);
        case_envelope(1800.0, 16, 0);
        case_envelope(1800.0, 20, 0);

        // VDDA after VDDD
        case_envelope(610.0, 12, 10000);
        case_watchdog_long();

        $display("note  search misses of the lowest code above threshold: %0d", misses);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
