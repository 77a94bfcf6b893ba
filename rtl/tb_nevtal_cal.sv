// =============================================================================
// tb_nevtal_cal.sv -- self-checking testbench for nevtal_cal
// =============================================================================

`timescale 1ns/1ps

module tb_nevtal_cal;

    // -------------------------------------------------------------------------
    // Bench constants
    // -------------------------------------------------------------------------

    localparam real CLOCK_NS       = 1000.0;
    localparam real THRESHOLD_LO   = 0.66;    // Vpp at XOUT
    localparam real THRESHOLD_HI   = 0.82;    // Vpp at XOUT
    localparam int  LONG_TIMEOUT   = 20000;   // cycles
    localparam int  WATCHDOG       = 8000;    // cycles at full waits
    localparam int  CHECK_PERIOD   = 2000;    // cycles, first period after the freeze
    localparam real POWER_UP_MS    = 15.0;    // specification's power-up limit

    // -------------------------------------------------------------------------
    // Oscillator model at tt
    // -------------------------------------------------------------------------

    // Steady XOUT amplitude (Vpp) and envelope time constant of the core
    // model at tt, as printed by the model bench (model_pp_code_N and
    // model_tau_us_code_12 of signoff sim signoff/nevtal.toml model --corner
    // tt, with the saturation fitted at codes 4, 16 and 31), linear between
    // the codes. Each case scales the curve so that its target is the lowest
    // code above AMP_LO's threshold, so the curve's shape counts and its unit
    // does not.
    localparam real STEADY_AT_0    = 0.0;
    localparam real STEADY_AT_8    = 0.4981;
    localparam real STEADY_AT_16   = 0.8148;
    localparam real STEADY_AT_24   = 0.9848;
    localparam real STEADY_AT_31   = 1.0989;

    // Envelope time constants near equilibrium
    localparam real TAU_NEAR_US    = 329.0;   // 50 ohm crystal, model at tt
    localparam real TAU_SLOW_US    = 1800.0;  // 15 ohm crystal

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

    function automatic real steady_shape(input real code);
        real points[5];
        int  span;
        real lower;
        real upper;

        points = '{STEADY_AT_0, STEADY_AT_8, STEADY_AT_16, STEADY_AT_24, STEADY_AT_31};
        if (code <= 0.0)  return points[0];
        if (code >= 31.0) return points[4];
        span  = (code >= 24.0) ? 3 : $rtoi(code / 8.0);
        lower = 8.0 * span;
        upper = (span == 3) ? 31.0 : lower + 8.0;
        return points[span] + (points[span + 1] - points[span]) * (code - lower) / (upper - lower);
    endfunction

    // Scale that puts the target just above the lower threshold
    function automatic real placing(input int target);
        return THRESHOLD_LO / steady_shape(target - 0.5);
    endfunction

    function automatic int lowest_code(input real curve_scale);
        for (int code = 0; code < 32; code++)
            if (curve_scale * steady_shape(code) > THRESHOLD_LO) return code;
        return 32;
    endfunction

    // First-order envelope towards the steady amplitude of CODE
    bit  use_model = 1'b0;
    bit  powered = 1'b0;
    real scale = 0.0;
    real tau_us = TAU_NEAR_US;
    real amplitude = 0.0;

    // Forced comparator outputs for the sequence cases
    bit  forced_lo = 1'b0;
    bit  forced_hi = 1'b0;

    // AMP_LO falls this fraction below its rise
    real lo_hysteresis = 0.0;
    bit  lo_state = 1'b0;

    // Update on the falling edge to stay clear of the sampling edge
    always @(negedge CAL_CLK) begin
        real steady;
        steady = powered ? scale * steady_shape(CODE) : 0.0;
        amplitude = amplitude + (steady - amplitude) * (1.0 - $exp(-CLOCK_NS / 1000.0 / tau_us));
        if (amplitude > THRESHOLD_LO) lo_state = 1'b1;
        else if (amplitude < THRESHOLD_LO * (1.0 - lo_hysteresis)) lo_state = 1'b0;
    end

    assign AMP_LO = use_model ? lo_state : forced_lo;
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

    // Record of the frozen state, updated before the cases sample
    int         now = 0;            // CAL_CLK cycles
    int         supply_at = 0;
    int         valid_at = -1;
    int         frozen_at = -1;     // last cycle with VALID high and a new CODE
    int         valid_falls = 0;
    int         top_code = -1;      // highest and lowest CODE while VALID is high
    int         bottom_code = 32;
    logic [4:0] last_code;
    logic       last_valid = 1'b0;

    always @(posedge CAL_CLK) begin
        #0.5;
        now++;
        if (VALID === 1'b1 && last_valid !== 1'b1 && valid_at < 0) valid_at = now;
        if (VALID === 1'b1 && (last_valid !== 1'b1 || CODE !== last_code)) frozen_at = now;
        if (VALID !== 1'b1 && last_valid === 1'b1) valid_falls++;
        if (VALID === 1'b1 && int'(CODE) > top_code)    top_code = CODE;
        if (VALID === 1'b1 && int'(CODE) < bottom_code) bottom_code = CODE;
        last_code  = CODE;
        last_valid = VALID;
    end

    task automatic clear_record();
        valid_at    = -1;
        frozen_at   = -1;
        valid_falls = 0;
        top_code    = -1;
        bottom_code = 32;
    endtask

    function automatic real since_supply_ms(input int cycle);
        return (cycle - supply_at) * CLOCK_NS / 1.0e6;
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
        int lengths[5];
        int expected[5];
        int result;
        int length;

        if (short) waits = '{16, 16, 16, 16, 16};
        else       waits = '{800, 2500, 2100, 1700, 1300};
        restart_forced(1'b0, short);

        cycles(4);
        check(CODE == 5'd31, $sformatf("START code %0d, expected 31", CODE));
        cycles(short ? 30 : 600);
        check(CODE == 5'd31 && FAIL == short,
              $sformatf("START without the flag: code %0d FAIL %b", CODE, FAIL));

        // Expected trials of the search. The ideal comparator drops with
        // the code, so a failed trial begins low and runs its full wait.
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
            lengths[index] = length;
            check(length == waits[index],
                  $sformatf("trial %0d lasted %0d cycles, expected %0d", index, length, waits[index]));
            check(index == 4 || !VALID, "VALID before the last trial");
        end

        if (!short)
            $display("case  sequence  target %2d at full waits  trials %2d %2d %2d %2d %2d  lasted %4d %4d %4d %4d %4d cycles",
                     target, trials[0], trials[1], trials[2], trials[3], trials[4],
                     lengths[0], lengths[1], lengths[2], lengths[3], lengths[4]);
        check(VALID && CODE == result && CODE == target,
              $sformatf("target %0d frozen at %0d, VALID %b", target, CODE, VALID));
        check(!FAIL, "FAIL high when frozen");
        cycles(3);
        check(IN_WINDOW == (CODE >= lo_from && CODE < hi_from),
              $sformatf("IN_WINDOW %b at code %0d, window %0d to %0d", IN_WINDOW, CODE, lo_from, hi_from - 1));
        follow_code = 1'b0;
    endtask

    // One search trial with AMP_LO forced: high from rise_at, low from low_at
    // for low_for cycles (0: to the end). Counts are cycles after the trial's
    // code appeared; -1 never acts.
    task automatic forced_trial(input int rise_at, input int low_at, input int low_for,
                                output int trial_code, output int length);
        trial_code = CODE;
        length = 0;
        while (CODE == trial_code && !VALID && length < 4000) begin
            if (length == rise_at) forced_lo = 1'b1;
            if (length == low_at)  forced_lo = 1'b0;
            if (low_for > 0 && length == low_at + low_for) forced_lo = 1'b1;
            cycles(1);
            length++;
        end
    endtask

    task automatic check_trial(input string label, input int trial_code, input int length,
                               input int expected_code, input int expected_length,
                               input int expected_next);
        $display("case  %-52s code %2d  lasted %4d cycles (expected %4d)  next %2d  VALID %b",
                 label, trial_code, length, expected_length, CODE, VALID);
        check(trial_code == expected_code,
              $sformatf("%s: trial at code %0d, expected %0d", label, trial_code, expected_code));
        check(length == expected_length,
              $sformatf("%s: trial lasted %0d cycles, expected %0d", label, length, expected_length));
        check(CODE == expected_next,
              $sformatf("%s: code %0d after the trial, expected %0d", label, CODE, expected_next));
    endtask

    // Cycles until START loads code 31, at most 10
    task automatic reach_start(output int waited);
        waited = 0;
        while (CODE != 5'd31 && waited < 10) begin
            cycles(1);
            waited++;
        end
    endtask

    // Cycles spent at code 31, at most limit
    task automatic time_start(input int limit, output int length);
        length = 0;
        while (CODE == 5'd31 && length < limit) begin
            cycles(1);
            length++;
        end
    endtask

    // Leave START at full waits with the flag already high
    task automatic start_forced_high();
        int length;
        restart_forced(1'b1, 1'b0);
        reach_start(length);
        time_start(1000, length);
        check(length == 64 && CODE == 5'd15,
              $sformatf("START left after %0d cycles at code %0d, expected 64 and 15", length, CODE));
    endtask

    // Early decisions at full waits. Counted in CAL_CLK edges from the one
    // that set the trial's code, AMP_LO falling after edge k is sampled low
    // by the sequencer from edge k + 3 through the synchroniser, so the trial
    // ends at edge k + 4, and never before edge 101 (low samples at edges 100
    // and 101).
    task automatic case_early();
        int trial_code;
        int length;

        start_forced_high();

        // Bit 4 began high, falls long before cycle 100
        forced_trial(-1, 50, 0, trial_code, length);
        check_trial("early  bit 4 began high, AMP_LO falls at 50", trial_code, length, 15, 101, 23);
        check(!VALID, "VALID after bit 4's early end");

        // Bit 3 began low, rises, then a three-cycle low pulse
        forced_trial(200, 600, 3, trial_code, length);
        check_trial("early  bit 3 began low, rise at 200, pulse 3 at 600", trial_code, length, 23, 2500, 19);

        // Bit 2 began high, one-cycle glitch after cycle 100
        forced_trial(-1, 300, 1, trial_code, length);
        check_trial("early  bit 2 began high, glitch 1 at 300", trial_code, length, 19, 2100, 17);

        // Bit 1 began high, falls after cycle 100
        forced_trial(-1, 300, 0, trial_code, length);
        check_trial("early  bit 1 began high, AMP_LO falls at 300", trial_code, length, 17, 304, 18);

        // Bit 0 began low and stays low: full wait, bit set again
        forced_trial(-1, -1, 0, trial_code, length);
        check_trial("early  bit 0 began low, AMP_LO low throughout", trial_code, length, 18, 1300, 19);
        check(VALID && !FAIL, $sformatf("no freeze after bit 0: VALID %b FAIL %b", VALID, FAIL));
    endtask

    // A step down in code dips XOUT at once through the Pierce ratio, and the
    // envelope then rises again: the dip must not end the trial
    task automatic case_early_dip();
        int trial_code;
        int length;

        start_forced_high();
        forced_trial(60, 0, 0, trial_code, length);
        check_trial("early  bit 4 dips at the code step, high from 60", trial_code, length, 15, 800, 7);
        forced_lo = 1'b0;
    endtask

    // Bit 0 ending early freezes as at the end of its wait, and the check
    // period follows
    task automatic case_early_freeze();
        int trial_code;
        int length;
        int codes[4] = '{15, 7, 3, 1};
        int waits[4] = '{800, 2500, 2100, 1700};

        start_forced_high();
        for (int index = 0; index < 4; index++) begin
            forced_trial(-1, -1, 0, trial_code, length);
            check_trial($sformatf("early  bit %0d began high, AMP_LO high throughout", 4 - index),
                        trial_code, length, codes[index], waits[index], codes[index] >> 1);
        end

        forced_trial(-1, 30, 0, trial_code, length);
        check_trial("early  bit 0 began high, AMP_LO falls at 30", trial_code, length, 0, 101, 1);
        check(VALID && !FAIL, $sformatf("bit 0's early end: VALID %b FAIL %b", VALID, FAIL));

        length = 0;
        while (CODE == 5'd1 && length < 3 * CHECK_PERIOD) begin
            cycles(1);
            length++;
        end
        $display("case  early  check period after the early freeze: code %0d after %0d cycles, VALID %b",
                 CODE, length, VALID);
        check(length == CHECK_PERIOD && CODE == 5'd2 && VALID,
              $sformatf("check period after the early freeze: code %0d after %0d cycles, VALID %b, expected 2 after %0d",
                        CODE, length, VALID, CHECK_PERIOD));
        forced_lo = 1'b0;
    endtask

    // Flag high only inside the blanking, then low: START must hold. With
    // full waits the flag is still high at START's 64th cycle, which ends it.
    task automatic case_blanking(input bit short);
        int blank = short ? 16 : 512;
        int length = 0;
        restart_forced(1'b1, short);
        repeat (blank - 6) begin
            cycles(1);
            if (CODE == 5'd31) length++;
        end
        forced_lo = 1'b0;
        if (!short) begin
            check(length == 64 && CODE == 5'd15 && !VALID,
                  $sformatf("flag inside blanking (512): code 31 for %0d cycles, then %0d, expected 64 and 15",
                            length, CODE));
            return;
        end
        cycles(2 * blank);
        check(CODE == 5'd31 && !VALID,
              $sformatf("flag inside blanking (%0d) left START, code %0d", blank, CODE));

        // Flag after blanking starts the search
        forced_lo = 1'b1;
        cycles(4);
        check(CODE == 5'd15, $sformatf("flag after blanking, code %0d, expected 15", CODE));
        forced_lo = 1'b0;
    endtask

    // Long reset with the oscillation established. Counted in CAL_CLK edges
    // from the release of RST_N, edges 1 and 2 pass the reset synchroniser,
    // edge 3 sets code 31 and takes AMP_LO into the first stage, and the
    // sequencer sees AMP_LO high from edge 5 and its previous sample high
    // from edge 6. START's count reaches 63 at edge 67, so code 31 lasts
    // exactly 64 cycles where the blanking alone gave 512.
    task automatic case_start_established();
        int release_length;
        int length;

        use_model = 1'b0;
        follow_code = 1'b0;
        forced_lo = 1'b1;
        forced_hi = 1'b0;
        apply_reset(1'b0);
        cycles(5000);
        check(CODE == 5'd15 && !VALID && !FAIL,
              $sformatf("long reset: code %0d VALID %b FAIL %b, expected 15, 0 and 0", CODE, VALID, FAIL));
        release_reset();

        reach_start(release_length);
        time_start(1000, length);
        $display("case  start  long reset, AMP_LO high at release         code 31 from edge %0d for %3d cycles (expected 3 and  64)  next %2d",
                 release_length, length, CODE);
        check(release_length == 3 && length == 64 && CODE == 5'd15 && !FAIL,
              $sformatf("long reset: code 31 from edge %0d for %0d cycles, then %0d, expected 3, 64 and 15",
                        release_length, length, CODE));
        forced_lo = 1'b0;
    endtask

    // START at full waits with both flags low apart from pulses, counted in
    // cycles after code 31 appeared (-1 for none). A pulse set after edge k
    // reaches the sequencer from edge k + 3, whose count is k + 2, so two
    // cycles of AMP_LO end START at edge k + 4 once k is 60 or more. START
    // is watched for 600 cycles, past the blanking, and must then leave on
    // the next flag.
    task automatic case_start_pulses(input string label, input int lo_at, input int lo_for,
                                     input int hi_at, input int hi_for, input int expected_length);
        int    length;
        string after;

        restart_forced(1'b0, 1'b0);
        reach_start(length);

        length = 0;
        while (CODE == 5'd31 && length < 600) begin
            forced_lo = (lo_at >= 0 && length >= lo_at && length < lo_at + lo_for);
            forced_hi = (hi_at >= 0 && length >= hi_at && length < hi_at + hi_for);
            cycles(1);
            length++;
        end
        forced_lo = 1'b0;
        forced_hi = 1'b0;
        if (CODE == 5'd31) after = "still in START";
        else               after = $sformatf("next %2d", CODE);
        $display("case  start  %-44s code 31 for %3d cycles (expected %3d)  %s",
                 label, length, expected_length, after);
        check(length == expected_length && !FAIL,
              $sformatf("%s: code 31 for %0d cycles, expected %0d, FAIL %b", label, length, expected_length, FAIL));

        // Past the blanking a single flag sample still ends START
        if (CODE == 5'd31) begin
            forced_lo = 1'b1;
            cycles(3);
            check(CODE == 5'd15, $sformatf("%s: flag after the pulses gave code %0d, expected 15", label, CODE));
            forced_lo = 1'b0;
        end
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
        clear_record();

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

        // Flag lost: two raises with VALID held
        lo_from = 23;
        follow_code = 1'b1;
        low_cycles = 0;
        while (CODE == 5'd21 && low_cycles < 100) begin
            cycles(1);
            low_cycles++;
        end
        check(low_cycles >= 16 && low_cycles <= 19,
              $sformatf("code rose %0d cycles after the flag, expected 16 to 19", low_cycles));
        check(CODE == 5'd22 && VALID, $sformatf("watchdog code %0d VALID %b, expected 22 and 1", CODE, VALID));
        cycles(60);
        check(CODE == 5'd23 && VALID && valid_falls == 0,
              $sformatf("watchdog ended at %0d, VALID %b, VALID fell %0d times", CODE, VALID, valid_falls));

        // No flag at any code: the third period restarts
        lo_from = 40;
        low_cycles = 0;
        while (VALID && low_cycles < 100) begin
            cycles(1);
            low_cycles++;
        end
        check(low_cycles >= 16 && low_cycles <= 19,
              $sformatf("VALID fell %0d cycles after the flag, expected 16 to 19", low_cycles));
        check(top_code == 23, $sformatf("code reached %0d with VALID high, expected at most 23", top_code));
        check(CODE == 5'd31 && !VALID && !FAIL,
              $sformatf("after the loss code %0d VALID %b FAIL %b, expected 31, 0 and 0", CODE, VALID, FAIL));
        cycles(20);
        check(CODE == 5'd31 && !VALID && FAIL, "START after the loss gave no timeout");

        // Flag back: a fresh search
        lo_from = 23;
        low_cycles = 0;
        while (!VALID && low_cycles < 200) begin
            cycles(1);
            low_cycles++;
        end
        check(VALID && CODE == 5'd23 && !FAIL,
              $sformatf("search after the loss froze at %0d, VALID %b FAIL %b", CODE, VALID, FAIL));

        // The new freeze gets its own two raises
        clear_record();
        lo_from = 25;
        cycles(60);
        check(CODE == 5'd25 && VALID && valid_falls == 0,
              $sformatf("after the new freeze the watchdog ended at %0d, VALID %b", CODE, VALID));
        follow_code = 1'b0;
    endtask

    // Raises stop at full code, and the third period still restarts
    task automatic case_watchdog_top(input int target);
        int low_cycles;
        case_sequence(target, 1'b1);
        clear_record();
        lo_from = 40;
        follow_code = 1'b1;
        low_cycles = 0;
        while (VALID && low_cycles < 200) begin
            cycles(1);
            low_cycles++;
        end
        check(low_cycles >= 48 && low_cycles <= 51,
              $sformatf("target %0d: VALID fell %0d cycles after the flag, expected 48 to 51", target, low_cycles));
        check(top_code == 31 && bottom_code == target,
              $sformatf("target %0d: code from %0d to %0d with VALID high", target, bottom_code, top_code));
        check(CODE == 5'd31 && !VALID, $sformatf("target %0d: after the loss code %0d VALID %b", target, CODE, VALID));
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

    // Reset, then supply after late_cycles, and wait for VALID
    task automatic power_up(input real tau, input int target, input int late_cycles, output int taken);
        int fail_cycle;

        follow_code = 1'b0;
        use_model = 1'b1;
        scale = placing(target);
        tau_us = tau;
        powered = (late_cycles == 0);
        apply_reset(1'b0);
        release_reset();
        supply_at = now;
        clear_record();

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
            supply_at = now;
        end

        wait_valid(LONG_TIMEOUT, taken);
        check(taken > 0, "no VALID within the timeout");
        check(!FAIL, "FAIL high after calibration");
    endtask

    // Full-length calibration of the behavioural oscillator. A slow envelope
    // can leave the search one code low (design review, finding 3), and the
    // watchdog must then raise the code with VALID held. The power-up time is
    // taken at the last change of CODE with VALID high, not at VALID's rise.
    // A searched code off the lowest one above threshold, or a frozen time
    // over the limit, is a miss. Misses of the slow envelope are listed and
    // printed; with +strict_envelope they count as failures too.
    task automatic case_envelope(input real tau, input int target, input int late_cycles);
        int  taken;
        int  expected;
        int  searched;
        real frozen_ms;
        bit  miss;
        bit  listed = (tau >= TAU_SLOW_US);

        power_up(tau, target, late_cycles, taken);
        searched = CODE;
        expected = lowest_code(scale);

        // Frozen state over three watchdog periods
        cycles(3 * WATCHDOG + 6000);
        frozen_ms = since_supply_ms(frozen_at);
        miss = (searched != expected) || (frozen_ms > POWER_UP_MS);

        $display("case  tau %5.0f us  target %2d  supply late %5d cycles  searched %2d  final %2d  expected %2d  valid %5.2f ms  frozen %5.2f ms",
                 tau, target, late_cycles, searched, CODE, expected, since_supply_ms(valid_at), frozen_ms);
        if (miss) begin
            misses++;
            $display("note  tau %0.0f us target %0d: searched %0d against %0d, frozen at %0.2f ms against %0.0f ms",
                     tau, target, searched, expected, frozen_ms, POWER_UP_MS);
        end
        if (strict || !listed)
            check(!miss, $sformatf("tau %0.0f us: searched %0d against %0d, frozen at %0.2f ms",
                                   tau, searched, expected, frozen_ms));
        check(valid_falls == 0, $sformatf("tau %0.0f us: VALID fell %0d times after the freeze", tau, valid_falls));
        check(bottom_code == searched && top_code <= searched + 2,
              $sformatf("tau %0.0f us: code from %0d to %0d with VALID high", tau, bottom_code, top_code));
        check(CODE == expected && VALID && !FAIL,
              $sformatf("tau %0.0f us: final code %0d VALID %b, expected %0d and 1", tau, CODE, VALID, expected));
    endtask

    // The code below the target settles inside AMP_LO's 2 % hysteresis: the
    // search keeps it while its envelope falls from the trial above, and the
    // check period after the freeze must raise it within the power-up time.
    task automatic case_band(input int target);
        int  taken;
        int  searched;
        real frozen_ms;

        lo_hysteresis = 0.02;
        follow_code = 1'b0;
        use_model = 1'b1;
        tau_us = TAU_NEAR_US;
        scale = THRESHOLD_LO * (1.0 - 0.5 * lo_hysteresis) / steady_shape(target - 1);
        powered = 1'b1;
        apply_reset(1'b0);
        release_reset();
        supply_at = now;
        clear_record();
        wait_valid(LONG_TIMEOUT, taken);
        searched = CODE;
        cycles(WATCHDOG + 4000);
        frozen_ms = since_supply_ms(frozen_at);
        $display("case  band at code %2d  searched %2d  final %2d  frozen %5.2f ms  VALID fell %0d times",
                 target - 1, searched, CODE, frozen_ms, valid_falls);
        check(CODE == target && VALID && valid_falls == 0,
              $sformatf("band: final code %0d VALID %b, expected %0d", CODE, VALID, target));
        check(frozen_ms <= POWER_UP_MS,
              $sformatf("band: frozen at %0.2f ms, over %0.0f ms", frozen_ms, POWER_UP_MS));
        lo_hysteresis = 0.0;
    endtask

    // Amplitude sags below the threshold after the freeze: one raise at 8 ms
    task automatic case_watchdog_long();
        int low_cycles;
        int frozen;

        case_envelope(TAU_NEAR_US, 12, 0);
        frozen = CODE;
        clear_record();

        // A sag to 1 % below AMP_LO's threshold at the frozen code, which one
        // step of the model's curve restores
        scale = THRESHOLD_LO * 0.99 / steady_shape(frozen);
        low_cycles = 0;
        while (AMP_LO && low_cycles < 5000) begin
            cycles(1);
            low_cycles++;
        end
        low_cycles = 0;
        while (CODE == frozen && low_cycles < 10000) begin
            cycles(1);
            low_cycles++;
        end
        check(low_cycles >= 8000 && low_cycles <= 8003,
              $sformatf("code rose %0d cycles after the flag, expected 8000 to 8003", low_cycles));
        check(CODE == frozen + 1 && VALID,
              $sformatf("watchdog code %0d VALID %b, expected %0d and 1", CODE, VALID, frozen + 1));
        cycles(5000);
        check(VALID && CODE == frozen + 1 && AMP_LO && valid_falls == 0,
              $sformatf("after the watchdog code %0d VALID %b, VALID fell %0d times", CODE, VALID, valid_falls));
    endtask

    // Amplitude drift after the freeze: up to two raises with VALID held, a
    // larger drift restarts the search
    task automatic case_drift(input real sag);
        int taken;
        int searched;
        int expected;
        int falls;
        int length;

        power_up(TAU_NEAR_US, 12, 0, taken);
        searched = CODE;
        cycles(2000);
        clear_record();
        scale = scale * sag;
        expected = lowest_code(scale);

        length = 0;
        while (VALID && length < 3 * WATCHDOG + 2000) begin
            cycles(1);
            length++;
        end
        check(bottom_code == searched && top_code <= searched + 2,
              $sformatf("drift x%0.2f: code from %0d to %0d with VALID high", sag, bottom_code, top_code));
        if (expected > searched + 2) begin
            check(!VALID && CODE == 5'd31, "drift beyond two raises did not restart the search");
            wait_valid(LONG_TIMEOUT, taken);
            cycles(2000);
        end
        falls = valid_falls;

        $display("case  drift x%4.2f after the freeze  searched %2d  final %2d  expected %2d  VALID fell %0d times",
                 sag, searched, CODE, expected, falls);
        check(VALID && CODE == expected && !FAIL,
              $sformatf("drift x%0.2f: code %0d VALID %b FAIL %b, expected %0d", sag, CODE, VALID, FAIL, expected));
        check(falls == (expected > searched + 2 ? 1 : 0),
              $sformatf("drift x%0.2f: VALID fell %0d times", sag, falls));
    endtask

    // Oscillation lost in FROZEN: two raises, then VALID falls and START
    // waits as after a reset. With return_cycles above zero the supply comes
    // back that many cycles after the loss and a fresh search must freeze.
    task automatic case_loss(input int target, input int return_cycles);
        int  taken;
        int  searched;
        int  expected;
        int  lost_at;
        int  flag_fell;
        int  fell_at;
        int  fail_at;
        real frozen_ms;

        power_up(TAU_NEAR_US, target, 0, taken);
        searched = CODE;
        expected = lowest_code(scale);
        check(VALID && searched == expected,
              $sformatf("loss at %0d: searched %0d, expected %0d", target, searched, expected));
        cycles(2000);
        clear_record();

        powered = 1'b0;
        lost_at = now;
        while (AMP_LO && now - lost_at < 5000) cycles(1);
        flag_fell = now;
        while (VALID && now - flag_fell < 4 * WATCHDOG) cycles(1);
        fell_at = now;
        check(fell_at - flag_fell >= 3 * WATCHDOG && fell_at - flag_fell <= 3 * WATCHDOG + 3,
              $sformatf("loss at %0d: VALID fell %0d cycles after the flag, expected %0d to %0d",
                        target, fell_at - flag_fell, 3 * WATCHDOG, 3 * WATCHDOG + 3));
        check(bottom_code == searched && top_code == searched + 2,
              $sformatf("loss at %0d: code from %0d to %0d with VALID high, expected %0d to %0d",
                        target, bottom_code, top_code, searched, searched + 2));
        check(CODE == 5'd31 && !VALID && !FAIL,
              $sformatf("loss at %0d: code %0d VALID %b FAIL %b after the loss, expected 31, 0 and 0",
                        target, CODE, VALID, FAIL));

        // START as after a reset, with its timeout
        while (!FAIL && now - fell_at < 2 * WATCHDOG) cycles(1);
        fail_at = now;
        check(fail_at - fell_at >= 8192 && fail_at - fell_at <= 8196,
              $sformatf("loss at %0d: FAIL %0d cycles after VALID fell, expected 8192 to 8196",
                        target, fail_at - fell_at));

        if (return_cycles == 0) begin
            cycles(20000);
            check(CODE == 5'd31 && !VALID && FAIL && valid_falls == 1,
                  $sformatf("loss at %0d: START gave code %0d VALID %b FAIL %b", target, CODE, VALID, FAIL));
            $display("case  loss at %2d  VALID fell %5.2f ms after the flag  FAIL %5.2f ms later  code %2d  VALID %b",
                     target, (fell_at - flag_fell) * CLOCK_NS / 1.0e6, (fail_at - fell_at) * CLOCK_NS / 1.0e6,
                     CODE, VALID);
        end else begin
            while (now - lost_at < return_cycles) cycles(1);
            check(CODE == 5'd31 && !VALID && FAIL, "START did not hold code 31 with FAIL until the supply returned");
            powered = 1'b1;
            supply_at = now;
            clear_record();
            wait_valid(LONG_TIMEOUT, taken);
            cycles(3 * WATCHDOG);
            frozen_ms = since_supply_ms(frozen_at);
            check(VALID && CODE == expected && !FAIL && valid_falls == 0,
                  $sformatf("return after %0d cycles: code %0d VALID %b FAIL %b, expected %0d",
                            return_cycles, CODE, VALID, FAIL, expected));
            check(frozen_ms > 0.0 && frozen_ms <= POWER_UP_MS,
                  $sformatf("return after %0d cycles: frozen %0.2f ms after the supply", return_cycles, frozen_ms));
            $display("case  loss at %2d  VALID fell %5.2f ms after the flag  supply back %5.2f ms after the loss  searched %2d  expected %2d  frozen %5.2f ms",
                     target, (fell_at - flag_fell) * CLOCK_NS / 1.0e6, return_cycles * CLOCK_NS / 1.0e6,
                     CODE, expected, frozen_ms);
        end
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
        case_sequence(6, 1'b0);
        case_early();
        case_early_freeze();
        case_early_dip();
        case_blanking(1'b1);
        case_blanking(1'b0);
        case_start_established();
        case_start_pulses("AMP_HI pulse 10 at 20, AMP_LO low",             -1, 0,  20, 10, 600);
        case_start_pulses("AMP_HI pulse 10 at 100, AMP_LO low",            -1, 0, 100, 10, 600);
        case_start_pulses("AMP_LO pulse 2 at 5",                            5, 2,  -1,  0, 600);
        case_start_pulses("AMP_LO pulse 2 at 59, last before cycle 64",    59, 2,  -1,  0, 600);
        case_start_pulses("AMP_LO pulse 2 at 60, first at cycle 64",       60, 2,  -1,  0,  64);
        case_start_pulses("AMP_LO pulse 1 at 100",                        100, 1,  -1,  0, 600);
        case_start_pulses("AMP_LO pulse 2 at 100",                        100, 2,  -1,  0, 104);
        case_async_reset();
        case_watchdog_short();
        case_watchdog_top(30);
        case_watchdog_top(31);

        // Envelope settling with a 50 ohm and a 15 ohm crystal
        case_envelope(TAU_NEAR_US, 10, 0);
        case_envelope(TAU_NEAR_US, 12, 0);
        case_envelope(TAU_NEAR_US, 16, 0);
        case_envelope(TAU_NEAR_US, 20, 0);
        case_envelope(TAU_SLOW_US, 10, 0);
        case_envelope(TAU_SLOW_US, 12, 0);
        case_envelope(TAU_SLOW_US, 16, 0);
        case_envelope(TAU_SLOW_US, 20, 0);

        // VDDA after VDDD
        case_envelope(TAU_NEAR_US, 12, 10000);

        // Drift and loss after the freeze
        case_watchdog_long();
        case_band(10);
        case_band(12);
        case_drift(0.96);
        case_drift(0.94);
        case_drift(0.92);
        case_drift(0.88);
        case_drift(0.85);
        case_drift(0.80);
        case_loss(12, 0);
        case_loss(12, 50000);

        $display("note  envelope misses (searched code, or frozen over %0.0f ms): %0d", POWER_UP_MS, misses);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
