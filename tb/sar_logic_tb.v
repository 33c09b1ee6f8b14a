// Icarus bench of the SAR and calibration logic against a charge model of the analog half.
`timescale 1ns / 1ps
`include "sar_params.vh"

module sar_logic_tb;

    // CONSTANTS
    localparam BITS = `SAR_BITS;
    localparam VL_BITS = `SAR_BITS - `SAR_VM_BITS;
    localparam CODES = 1 << `SAR_BITS;
    localparam TRIM_BITS = `SAR_TRIM_BITS;
    localparam TRIM_TOP = (1 << `SAR_TRIM_BITS) - 1;
    localparam C2_BITS = `SAR_C2_BITS;
    localparam C2_TOP = (1 << `SAR_C2_BITS) - 1;
    localparam VOTES = `SAR_VOTES;
    localparam TRIM_ROUNDS = `SAR_TRIM_BITS + 1;
    localparam C2_ROUNDS = `SAR_C2_BITS + 1;
    localparam CAL_ROUNDS = TRIM_ROUNDS + 2 * C2_ROUNDS;
    localparam CAL_DECISIONS = CAL_ROUNDS * VOTES;
    localparam CAL_TAP = 8 * `SAR_CAL_J;            // ladder tap that cal_sel passes to C2
    localparam CAL_CLOCKS_MAX = 1000;

    localparam real PERIOD = 250.0;                 // ns
    localparam real HIGH_TIME = 200.0;              // ns, the DAC settles, then the comparator fires
    localparam real DECISION_DELAY = 10.0;          // ns, comparator clock to d
    localparam real PRECHARGE_DELAY = 2.0;          // ns, d holds after the comparator clock falls
    localparam real VREF = 2.5;
    localparam real VCM = 1.5;
    localparam real LSB = VREF / CODES;
    localparam real TAP_STEP = VREF / (1 << `SAR_VM_BITS);
    localparam real C1 = 8.0;                       // C0
    localparam real C_PARASITIC = 2.0;              // C0
    localparam real C_NOMINAL = C1 + 1.0 + C_PARASITIC;
    localparam real TO_TOP = LSB * C1 / C_NOMINAL;  // V at TOP for 1 LSB at the input
    localparam real TRIM_STEP_LSB = 0.6;
    localparam real TRIM_STEP = TRIM_STEP_LSB * TO_TOP;
    localparam real TRIM_CENTRE = TRIM_TOP / 2.0;
    localparam TRIM_RESET = 1 << (`SAR_TRIM_BITS - 1);
    localparam real C2_STEP = 0.024;                // C0
    localparam real C2_CENTRE = C2_TOP / 2.0;

    // DEVICE UNDER TEST
    reg clk;
    reg rst_n;
    reg start;
    reg cal;
    reg test_mode;
    reg [BITS-1:0] test_code;
    reg d;
    wire [`SAR_VM_BITS-1:0] vm;
    wire [VL_BITS-1:0] vl;
    wire cal_sel, ssw, sm, rst_top, comp_clk, half, done, cal_done, trim_clipped;
    wire [TRIM_BITS-1:0] trim;
    wire [C2_BITS-1:0] c2_trim;
    wire [BITS-1:0] code;
    wire [1:0] c2_clipped;

    sar_logic dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cal(cal), .test_mode(test_mode),
        .test_code(test_code), .d(d), .vm(vm), .vl(vl), .cal_sel(cal_sel), .ssw(ssw), .sm(sm),
        .rst_top(rst_top), .comp_clk(comp_clk), .trim(trim), .half(half), .c2_trim(c2_trim),
        .code(code), .done(done), .cal_done(cal_done), .trim_clipped(trim_clipped),
        .c2_clipped(c2_clipped)
    );

    // CLOCK
    reg clock_on;
    real rise_time;

    initial begin
        clk = 1'b0;
        wait (clock_on);
        forever begin
            clk = 1'b1;
            #(HIGH_TIME);
            clk = 1'b0;
            #(PERIOD - HIGH_TIME);
        end
    end

    always @(posedge clk)
        rise_time = $realtime;

    // COLUMN MODEL
    real v_in;                  // V at the column line
    real offset;                // comparator offset, V at TOP: d rises when TOP - REF exceeds it
    real c2_error;              // C0
    reg invert;                 // comparator sense reversed
    reg phase_blind;            // trim lines held at the code, as a logic without the phase drives them
    real v_c1, v_c2, held_c1, held_c2;
    reg [TRIM_BITS-1:0] held_trim;
    reg held_half;
    integer overlaps;
    integer decisions_in_reset, misplaced_releases, half_in_reset, unswung_decisions;

    // calibration record and vote script
    integer decisions;                          // since cal rose
    integer seen_trim [0:CAL_DECISIONS-1];      // trim lines at TOP's release
    integer seen_c2 [0:CAL_DECISIONS-1];
    reg seen_half [0:CAL_DECISIONS-1];
    reg scripted;                               // d from script, not from the charge balance
    integer script [0:CAL_ROUNDS-1];            // votes with d high in each round
    integer expected_trials [0:TRIM_ROUNDS-1];

    function real tap(input integer index);
        tap = (index + 0.5) * TAP_STEP;
    endfunction

    function real c2_of(input integer setting);
        c2_of = 1.0 + c2_error + (setting - C2_CENTRE) * C2_STEP;
    endfunction

    // REF's move for a code in the cell's protocol
    function real trim_move(input integer setting, input half_on);
        trim_move = -(setting - TRIM_CENTRE) * TRIM_STEP + (half_on ? TRIM_STEP / 2.0 : 0.0);
    endfunction

    // A line's rise lifts REF by its weight in half steps. Element k weighs 2^k and the half step 1.
    function real element_move(input [TRIM_BITS-1:0] lines, input [TRIM_BITS-1:0] released,
                               input half_line, input half_released);
        integer k, units;
        begin
            units = (half_line ? 1 : 0) - (half_released ? 1 : 0);
            for (k = 0; k < TRIM_BITS; k = k + 1)
                units = units + (lines[k] ? 1 << k : 0) - (released[k] ? 1 << k : 0);
            element_move = units * TRIM_STEP / 2.0;
        end
    endfunction

    function real level(input integer value);
        level = (value + 0.5) * LSB;
    endfunction

    always @(ssw or sm or vm or v_in) begin
        if (ssw === 1'b1)
            v_c1 = v_in;
        else if (sm === 1'b1)
            v_c1 = tap(vm);
    end

    always @(ssw or sm)
        if (ssw === 1'b1 && sm === 1'b1)
            overlaps = overlaps + 1;

    always @(cal_sel or vl)
        v_c2 = cal_sel ? tap(CAL_TAP) : tap(vl);

    always @(negedge rst_top) begin
        held_c1 = v_c1;
        held_c2 = v_c2;
        held_trim = trim;
        held_half = half;
    end

    // decision taken at the comparator clock's rise, d reset low while it is low
    // REF follows the trim lines' moves since its release and not a code, so a logic without the phase trims nothing.
    always @(posedge comp_clk) begin : decision
        real c2, top, reference;
        reg verdict;
        c2 = c2_of(c2_trim);
        top = VCM;
        reference = VCM;
        if (rst_top !== 1'b1) begin
            top = VCM + (C1 * (v_c1 - held_c1) + c2 * (v_c2 - held_c2)) / (C1 + c2 + C_PARASITIC);
            reference = VCM + element_move(phase_blind ? held_trim : trim, held_trim, half, held_half);
        end
        verdict = (top - reference - offset > 0.0) ^ invert;
        if (rst_top !== 1'b0)
            decisions_in_reset = decisions_in_reset + 1;
        if (trim !== ~held_trim)
            unswung_decisions = unswung_decisions + 1;

        if (cal === 1'b1) begin
            if (decisions < CAL_DECISIONS) begin
                seen_trim[decisions] = held_trim;
                seen_c2[decisions] = c2_trim;
                seen_half[decisions] = half === 1'b1 && held_half === 1'b0;
                // Spread the high votes over the round, since 7 and the vote count share no factor.
                if (scripted)
                    verdict = (decisions % VOTES) * 7 % VOTES < script[decisions / VOTES];
            end
            decisions = decisions + 1;
        end

        d <= #(DECISION_DELAY) verdict;
    end

    always @(negedge comp_clk)
        d <= #(PRECHARGE_DELAY) 1'b0;

    // EDGE RECORD
    real sm_open_time, ssw_close_time, reset_release_time, reset_time, ssw_open_time, sm_close_time, done_time;
    integer comparisons, misplaced_decisions, misplaced_changes;

    always @(negedge sm) sm_open_time = $realtime;
    always @(negedge ssw) ssw_open_time = $realtime;
    always @(posedge sm) sm_close_time = $realtime;
    always @(posedge rst_top) reset_time = $realtime;
    always @(posedge done) done_time = $realtime;

    // A calibration decision releases TOP at the falling edge, and every release finds half low.
    always @(negedge rst_top) begin
        reset_release_time = $realtime;
        if (cal === 1'b1 && $realtime - rise_time != HIGH_TIME)
            misplaced_releases = misplaced_releases + 1;
        if (half !== 1'b0)
            half_in_reset = half_in_reset + 1;
    end

    always @(posedge ssw) begin
        ssw_close_time = $realtime;
        comparisons = 0;
    end

    always @(posedge comp_clk) begin
        comparisons = comparisons + 1;
        if (clk !== 1'b0 || $realtime - rise_time != HIGH_TIME)
            misplaced_decisions = misplaced_decisions + 1;
    end

    always @(vm or vl or cal_sel or trim or half or c2_trim or code or done or cal_done)
        if (rst_n === 1'b1 && $realtime != rise_time)
            misplaced_changes = misplaced_changes + 1;

    // CONVERSION TRIM LINES
    // Out of calibration the phase is high from the clock where Sm closes to the one where rst_top rises.
    reg [TRIM_BITS-1:0] line_code;              // code the lines carry out of calibration
    reg conversion_phase;
    integer line_errors, checks_in_reset, checks_in_phase, half_in_conversion;

    always @(posedge sm)
        if (cal === 1'b0 && test_mode === 1'b0)
            conversion_phase = 1'b1;

    always @(posedge rst_top)
        conversion_phase = 1'b0;

    always @(negedge clk)
        if (rst_n === 1'b1 && cal === 1'b0) begin
            if (trim !== (line_code ^ {TRIM_BITS{conversion_phase}}))
                line_errors = line_errors + 1;
            if (rst_top === 1'b1)
                checks_in_reset = checks_in_reset + 1;
            if (conversion_phase)
                checks_in_phase = checks_in_phase + 1;
            if (half !== 1'b0)
                half_in_conversion = half_in_conversion + 1;
        end

    always @(posedge half)
        if (cal !== 1'b1)
            half_in_conversion = half_in_conversion + 1;

    // RESULTS
    integer tests;
    reg [8*256-1:0] reason;

    task report(input ok, input [8*32-1:0] name);
        begin
            tests = tests + 1;
            if (ok) begin
                $display("PASS %0s", name);
            end else begin
                $display("FAIL %0s: %0s", name, reason);
            end
        end
    endtask

    // PROCEDURES
    task power_up;
        begin
            @(negedge clk);
            rst_n = 1'b0;
            start = 1'b0;
            cal = 1'b0;
            test_mode = 1'b0;
            invert = 1'b0;
            phase_blind = 1'b0;
            scripted = 1'b0;
            offset = 0.0;
            c2_error = 0.0;
            line_code = TRIM_RESET;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            repeat (3) @(negedge clk);
        end
    endtask

    task calibrate(output ok);
        integer clocks;
        begin
            decisions = 0;
            @(negedge clk);
            cal = 1'b1;
            clocks = 0;
            while (cal_done !== 1'b1 && clocks < CAL_CLOCKS_MAX) begin
                @(negedge clk);
                clocks = clocks + 1;
            end
            // Idle holds rst_top high, so the lines carry the code itself.
            line_code = trim;
            cal = 1'b0;
            ok = cal_done === 1'b1;
            repeat (2) @(negedge clk);
        end
    endtask

    // back-to-back conversions at every code's centre, code n in conversion n
    task ramp(output integer wrong, output integer first_value, output integer first_code);
        integer value;
        begin
            wrong = 0;
            first_value = -1;
            first_code = -1;
            @(negedge clk);
            v_in = level(0);
            start = 1'b1;
            for (value = 0; value < CODES; value = value + 1) begin
                @(posedge done);
                #1;
                if (code !== value) begin
                    if (wrong == 0) begin
                        first_value = value;
                        first_code = code;
                    end
                    wrong = wrong + 1;
                end
                if (value + 1 < CODES)
                    v_in = level(value + 1);
                else
                    start = 1'b0;
            end
            repeat (4) @(negedge clk);
        end
    endtask

    // REPLICAS
    // d of the model at TOP = VCM, with REF moved by a code
    function decides_high(input integer setting, input half_on);
        decides_high = -trim_move(setting, half_on) - offset > 0.0;
    endfunction

    // offset bench's trim search, and the flag round of the logic
    task trim_replica(output integer found, output flagged);
        integer round;
        begin
            found = 0;
            for (round = 0; round < TRIM_BITS; round = round + 1) begin
                expected_trials[round] = found | (1 << (TRIM_BITS - 1 - round));
                if (!decides_high(expected_trials[round], 1'b1))
                    found = expected_trials[round];
            end
            expected_trials[TRIM_BITS] = found;
            flagged = (found == TRIM_TOP && !decides_high(found, 1'b1)) || (found == 0 && decides_high(0, 1'b1));
        end
    endtask

    // clip test of trim.search, residual past the half step at an end code
    function search_clipped(input integer setting);
        real residual;
        begin
            residual = offset - (setting - TRIM_CENTRE) * TRIM_STEP;
            search_clipped = (setting == 0 && residual < -TRIM_STEP / 2.0) ||
                             (setting == TRIM_TOP && residual > TRIM_STEP / 2.0);
        end
    endfunction

    // every vote of a round on its trial, and half rising for the trim rounds alone
    function trials_match(input dummy);
        integer round, index;
        begin
            trials_match = decisions == CAL_DECISIONS;
            for (index = 0; index < CAL_DECISIONS; index = index + 1) begin
                round = index / VOTES;
                if (seen_half[index] !== (round < TRIM_ROUNDS))
                    trials_match = 1'b0;
                if (round < TRIM_ROUNDS && seen_trim[index] != expected_trials[round])
                    trials_match = 1'b0;
            end
        end
    endfunction

    // behaviour.top_plate_move, trim_search and calibrate on the model's capacitors
    function real stimulus_move(input integer setting);
        real c2;
        begin
            c2 = c2_of(setting);
            stimulus_move = (C1 * (tap(`SAR_CAL_M) - tap(`SAR_CAL_M + `SAR_CAL_J)) + c2 * (tap(CAL_TAP) - tap(0)))
                            / (C1 + c2 + C_PARASITIC);
        end
    endfunction

    function too_large(input integer setting, input reverse_order, input real residual);
        too_large = reverse_order ? residual - stimulus_move(setting) < 0.0 : stimulus_move(setting) + residual > 0.0;
    endfunction

    task c2_replica(input real residual, input reverse_order, output integer found, output clipped);
        integer position, trial;
        begin
            found = 0;
            for (position = C2_BITS - 1; position >= 0; position = position - 1) begin
                trial = found | (1 << position);
                if (!too_large(trial, reverse_order, residual))
                    found = trial;
            end
            clipped = too_large(0, reverse_order, residual) || !too_large(C2_TOP, reverse_order, residual);
        end
    endtask

    // TESTS
    reg ok, calibrated, expected_flag;
    integer wrong, first_value, first_code, expected, index;
    integer forward_code, reverse_code, expected_c2;
    reg forward_clipped, reverse_clipped;
    real residual_lsb;

    task check_trim(input real offset_lsb, input [8*32-1:0] name);
        begin
            power_up;
            offset = offset_lsb * TO_TOP;
            trim_replica(expected, expected_flag);
            calibrate(calibrated);
            residual_lsb = offset_lsb - (trim - TRIM_CENTRE) * TRIM_STEP_LSB;
            ok = calibrated && trim == expected && !trim_clipped && half === 1'b0 && trials_match(1'b0) &&
                 residual_lsb >= -TRIM_STEP_LSB / 2.0 && residual_lsb <= TRIM_STEP_LSB / 2.0;
            $sformat(reason, "offset %0.2f LSB: trim %0d (expected %0d), residual %0.3f LSB, clipped %0d, trials as the offset bench %0d, half %0d, calibrated %0d",
                     offset_lsb, trim, expected, residual_lsb, trim_clipped, trials_match(1'b0), half, calibrated);
            report(ok, name);
        end
    endtask

    // An end code with the logic's flag and trim.search's flag. Where trim.search raises none, the residual must lie within half a step.
    task check_end(input real offset_lsb, input integer end_code, input flag, input search_flag,
                   input [8*32-1:0] name);
        begin
            power_up;
            offset = offset_lsb * TO_TOP;
            trim_replica(expected, expected_flag);
            calibrate(calibrated);
            residual_lsb = offset_lsb - (trim - TRIM_CENTRE) * TRIM_STEP_LSB;
            ok = calibrated && trim == end_code && expected == end_code && trim_clipped === flag &&
                 expected_flag === flag && search_clipped(trim) === search_flag && trials_match(1'b0);
            if (!search_flag)
                ok = ok && residual_lsb >= -TRIM_STEP_LSB / 2.0 && residual_lsb <= TRIM_STEP_LSB / 2.0;
            $sformat(reason, "offset %0.2f LSB: trim %0d (expected %0d), residual %0.3f LSB, clipped %0d (expected %0d, trim.search %0d), trials as the offset bench %0d",
                     offset_lsb, trim, end_code, residual_lsb, trim_clipped, flag, search_clipped(trim),
                     trials_match(1'b0));
            report(ok, name);
        end
    endtask

    // Within reach the code must lie within one step of C0, and the flags follow behaviour.trim_search
    // (one order may still end on the top or bottom code). Beyond reach both orders must be flagged.
    task check_c2(input real error, input real offset_lsb, input beyond_reach, input [8*32-1:0] name);
        real residual;
        begin
            power_up;
            c2_error = error;
            offset = offset_lsb * TO_TOP;
            calibrate(calibrated);
            // TOP's excess that d sees on top of the C2 stimulus
            residual = -trim_move(trim, 1'b0) - offset;
            c2_replica(residual, 1'b0, forward_code, forward_clipped);
            c2_replica(residual, 1'b1, reverse_code, reverse_clipped);
            expected_c2 = (forward_code + reverse_code + 1) / 2;
            ok = calibrated && c2_trim == expected_c2 && c2_clipped === {reverse_clipped, forward_clipped};
            if (beyond_reach)
                ok = ok && c2_clipped === 2'b11;
            else
                ok = ok && c2_of(c2_trim) - 1.0 <= C2_STEP && 1.0 - c2_of(c2_trim) <= C2_STEP;
            $sformat(reason, "C2 error %0.3f C0, residual %0.3f LSB: c2_trim %0d (expected %0d from %0d and %0d), C2 %0.4f C0, clipped %b (expected %b%b)",
                     error, residual / TO_TOP, c2_trim, expected_c2, forward_code, reverse_code, c2_of(c2_trim),
                     c2_clipped, reverse_clipped, forward_clipped);
            report(ok, name);
        end
    endtask

    // Scripts hold the d-high votes of each round: trim rounds, then forward and reverse C2 rounds.
    // Trials hold the trim code of each trim round and the C2 code of each C2 round.
    task check_votes(input [5*CAL_ROUNDS-1:0] counts, input [5*TRIM_ROUNDS-1:0] trim_trials,
                     input [2*C2_ROUNDS*C2_BITS-1:0] c2_trials, input integer trim_expected,
                     input trim_flag, input integer c2_expected, input [1:0] c2_flags, input [8*32-1:0] name);
        integer round, index;
        reg sequence_ok;
        begin
            power_up;
            scripted = 1'b1;
            for (round = 0; round < CAL_ROUNDS; round = round + 1)
                script[round] = counts[5*round +: 5];
            calibrate(calibrated);

            sequence_ok = decisions == CAL_DECISIONS;
            for (index = 0; index < CAL_DECISIONS; index = index + 1) begin
                round = index / VOTES;
                if (seen_half[index] !== (round < TRIM_ROUNDS))
                    sequence_ok = 1'b0;
                if (round < TRIM_ROUNDS && seen_trim[index] != trim_trials[5*round +: 5])
                    sequence_ok = 1'b0;
                if (round >= TRIM_ROUNDS && seen_c2[index] != c2_trials[C2_BITS*(round - TRIM_ROUNDS) +: C2_BITS])
                    sequence_ok = 1'b0;
            end

            ok = calibrated && sequence_ok && trim == trim_expected && trim_clipped === trim_flag &&
                 c2_trim == c2_expected && c2_clipped === c2_flags;
            $sformat(reason, "trim %0d (expected %0d), clipped %b (expected %b), c2_trim %0d (expected %0d), c2_clipped %b (expected %b), trials as scripted %0d",
                     trim, trim_expected, trim_clipped, trim_flag, c2_trim, c2_expected, c2_clipped, c2_flags, sequence_ok);
            report(ok, name);
        end
    endtask

    task check_conversion_timing(input back_to_back, inout ok);
        begin
            // order of the switches
            if (!(sm_open_time < ssw_close_time)) ok = 1'b0;
            if (!(reset_release_time > ssw_close_time && reset_release_time < ssw_open_time)) ok = 1'b0;
            if (!(ssw_open_time > ssw_close_time && sm_close_time > ssw_open_time)) ok = 1'b0;

            // edges against the clock
            if (back_to_back && (ssw_close_time - sm_open_time != PERIOD - HIGH_TIME || reset_time != ssw_close_time)) ok = 1'b0;
            if (reset_release_time - ssw_close_time != (`SAR_SAMPLE_CLOCKS - 1) * PERIOD) ok = 1'b0;
            if (ssw_open_time - reset_release_time != HIGH_TIME) ok = 1'b0;
            if (sm_close_time - ssw_open_time != PERIOD - HIGH_TIME) ok = 1'b0;
            if (done_time - ssw_close_time != (`SAR_SAMPLE_CLOCKS + BITS) * PERIOD) ok = 1'b0;
            if (comparisons != BITS) ok = 1'b0;
            if (!ok && reason == 0)
                $sformat(reason, "Sm open %0.0f, Ssw close %0.0f, rst_top high %0.0f and low %0.0f, Ssw open %0.0f, Sm close %0.0f, done %0.0f ns, %0d decisions",
                         sm_open_time, ssw_close_time, reset_time, reset_release_time, ssw_open_time, sm_close_time,
                         done_time, comparisons);
        end
    endtask

    real start_time;

    initial begin
        tests = 0;
        overlaps = 0;
        misplaced_decisions = 0;
        misplaced_changes = 0;
        decisions = 0;
        comparisons = 0;
        decisions_in_reset = 0;
        misplaced_releases = 0;
        half_in_reset = 0;
        unswung_decisions = 0;
        line_errors = 0;
        checks_in_reset = 0;
        checks_in_phase = 0;
        half_in_conversion = 0;
        line_code = TRIM_RESET;
        conversion_phase = 1'b0;
        held_trim = {TRIM_BITS{1'b0}};
        held_half = 1'b0;
        phase_blind = 1'b0;
        scripted = 1'b0;
        clock_on = 1'b0;
        rst_n = 1'b1;
        start = 1'b0;
        cal = 1'b0;
        test_mode = 1'b0;
        test_code = {BITS{1'b0}};
        d = 1'b0;
        invert = 1'b0;
        v_in = 0.0;
        offset = 0.0;
        c2_error = 0.0;

        // RESET
        #5 rst_n = 1'b0;
        #5;
        ok = ssw === 1'b0 && sm === 1'b0 && rst_top === 1'b1 && comp_clk === 1'b0 && done === 1'b0 && cal_done === 1'b0;
        $sformat(reason, "before the first clock ssw %b, sm %b, rst_top %b, comp_clk %b, done %b, cal_done %b",
                 ssw, sm, rst_top, comp_clk, done, cal_done);
        report(ok, "reset");
        #40 clock_on = 1'b1;
        power_up;

        // DAC TEST MODE
        ok = 1'b1;
        reason = 0;
        @(negedge clk);
        test_mode = 1'b1;
        for (index = 0; index < 12; index = index + 1) begin
            case (index)
                0: test_code = 10'd0;
                1: test_code = 10'd7;
                2: test_code = 10'd8;
                3: test_code = 10'd9;
                4: test_code = 10'd511;
                5: test_code = 10'd512;
                6: test_code = 10'd513;
                7: test_code = 10'd1015;
                8: test_code = 10'd1016;
                9: test_code = 10'd1023;
                10: test_code = 10'd341;
                default: test_code = 10'd682;
            endcase
            @(posedge clk);
            #1;
            if ({vm, vl} !== test_code || cal_sel !== 1'b0 || ssw !== 1'b0 || sm !== 1'b1 || rst_top !== 1'b0 ||
                comp_clk !== 1'b0) begin
                if (ok)
                    $sformat(reason, "test_code %0d: vm %0d, vl %0d, cal_sel %b, ssw %b, sm %b, rst_top %b",
                             test_code, vm, vl, cal_sel, ssw, sm, rst_top);
                ok = 1'b0;
            end
            @(negedge clk);
        end
        test_mode = 1'b0;
        repeat (3) @(negedge clk);
        report(ok, "dac_test_mode");

        // RAMP
        ramp(wrong, first_value, first_code);
        $sformat(reason, "%0d of %0d codes wrong, first at code %0d which gave %0d", wrong, CODES, first_value, first_code);
        report(wrong == 0, "ramp");

        // TIMING
        ok = 1'b1;
        reason = 0;
        @(negedge clk);
        start_time = $realtime;
        v_in = level(300);
        start = 1'b1;
        for (index = 0; index < 3; index = index + 1) begin
            @(posedge done);
            #1;
            if (index == 0 && ssw_close_time - start_time != PERIOD - HIGH_TIME) begin
                ok = 1'b0;
                $sformat(reason, "start raised at %0.0f ns, Ssw closed at %0.0f ns", start_time, ssw_close_time);
            end
            check_conversion_timing(index > 0, ok);
            if (index == 2)
                start = 1'b0;
        end
        repeat (4) @(negedge clk);
        if (done !== 1'b1 || ssw !== 1'b0 || sm !== 1'b0 || rst_top !== 1'b1) begin
            if (ok)
                $sformat(reason, "idle after the last conversion: done %b, ssw %b, sm %b, rst_top %b", done, ssw, sm, rst_top);
            ok = 1'b0;
        end
        if (overlaps != 0 || misplaced_decisions != 0 || misplaced_changes != 0) begin
            if (ok)
                $sformat(reason, "%0d overlaps of Ssw and Sm, %0d comparator clocks off the falling edge, %0d changes off the rising edge",
                         overlaps, misplaced_decisions, misplaced_changes);
            ok = 1'b0;
        end
        report(ok, "timing");

        // COMPARATOR TRIM
        check_trim(5.3, "trim_positive_offset");
        check_trim(-4.1, "trim_negative_offset");
        check_end(12.0, TRIM_TOP, 1'b1, 1'b1, "trim_clip_high");
        check_end(-12.0, 0, 1'b1, 1'b1, "trim_clip_low");

        // Between 15 and 16 steps the flag round at code 31 repeats the last trial and flags a residual
        // that trim.search keeps inside. At code 0 the two agree on both sides of 16 steps.
        check_end(9.7, TRIM_TOP, 1'b1, 1'b1, "trim_clip_high_just_past");
        check_end(9.4, TRIM_TOP, 1'b1, 1'b0, "trim_top_just_inside_flagged");
        check_end(-9.7, 0, 1'b1, 1'b1, "trim_clip_low_just_past");
        check_end(-9.5, 0, 1'b0, 1'b0, "trim_low_just_inside");

        // C2 TRIM
        check_c2(0.020, 5.3, 1'b0, "c2_high_positive_offset");
        trim_replica(expected, expected_flag);
        line_errors = 0;
        checks_in_reset = 0;
        checks_in_phase = 0;
        ramp(wrong, first_value, first_code);
        $sformat(reason, "after calibration, %0d of %0d codes wrong, first at code %0d which gave %0d",
                 wrong, CODES, first_value, first_code);
        report(wrong == 0 && cal_done === 1'b1, "ramp_calibrated");

        // The ramp's lines, once a clock, against the code and the phase.
        $sformat(reason, "trim code %0d (expected %0d): %0d clocks off code XOR phase, %0d clocks checked in reset and %0d from decision 0",
                 line_code, expected, line_errors, checks_in_reset, checks_in_phase);
        report(line_code == expected && line_code != TRIM_RESET && line_errors == 0 &&
               checks_in_reset >= (`SAR_SAMPLE_CLOCKS - 1) * CODES && checks_in_phase >= (BITS + 2) * CODES, "conversion_trim_phase");
        check_c2(0.020, -4.1, 1'b0, "c2_high_negative_offset");
        check_c2(-0.030, 5.3, 1'b0, "c2_low_positive_offset");
        check_c2(-0.030, -4.1, 1'b0, "c2_low_negative_offset");
        check_c2(0.080, 0.0, 1'b1, "c2_clip_high_error");
        check_c2(-0.080, 0.0, 1'b1, "c2_clip_low_error");

        // MAJORITY VOTES
        // Counts and trials list round 0 last. A tie of 8 clears a trim bit and keeps a C2 bit in
        // either order. The trim flag round counts a tie as high, so a tie flags code 0 and not code 31.
        // The C2 flag rounds need a strict majority.
        check_votes({5'd9, 5'd7, 5'd8, 5'd7, 5'd8, 5'd9,   5'd9, 5'd8, 5'd7, 5'd9, 5'd8, 5'd7},
                    {5'd18, 5'd19, 5'd18, 5'd20, 5'd24, 5'd16}, {2'd0, 2'd3, 2'd2, 2'd0, 2'd1, 2'd2},
                    18, 1'b0, 2, 2'b00, "votes_tie_and_majority");
        check_votes({5'd9, 5'd9, 5'd9, 5'd9, 5'd7, 5'd7,   5'd8, 5'd8, 5'd9, 5'd8, 5'd9, 5'd8},
                    {5'd0, 5'd1, 5'd2, 5'd4, 5'd8, 5'd16}, {2'd0, 2'd3, 2'd2, 2'd0, 2'd3, 2'd2},
                    0, 1'b1, 3, 2'b11, "votes_low_end");
        check_votes({5'd8, 5'd7, 5'd7, 5'd7, 5'd9, 5'd9,   5'd8, 5'd7, 5'd6, 5'd7, 5'd0, 5'd7},
                    {5'd31, 5'd31, 5'd30, 5'd28, 5'd24, 5'd16}, {2'd0, 2'd1, 2'd2, 2'd0, 2'd1, 2'd2},
                    31, 1'b0, 0, 2'b00, "votes_high_end_tie");
        check_votes({5'd8, 5'd7, 5'd7, 5'd7, 5'd9, 5'd9,   5'd7, 5'd7, 5'd7, 5'd7, 5'd7, 5'd7},
                    {5'd31, 5'd31, 5'd30, 5'd28, 5'd24, 5'd16}, {2'd0, 2'd1, 2'd2, 2'd0, 2'd1, 2'd2},
                    31, 1'b1, 0, 2'b00, "votes_high_end");

        // SENSE
        // With the model's d inverted through calibration and conversions, most codes must come out wrong.
        power_up;
        invert = 1'b1;
        calibrate(calibrated);
        ramp(wrong, first_value, first_code);
        $sformat(reason, "with d inverted only %0d of %0d codes wrong (trim %0d, clipped %0d, c2_trim %0d)",
                 wrong, CODES, trim, trim_clipped, c2_trim);
        report(calibrated && wrong > CODES / 2, "sense");

        // MUTATION GUARD
        // With the model's trim lines held at the code through each decision, REF never moves, and the
        // offset must survive calibration: most codes must come out wrong.
        power_up;
        offset = 5.3 * TO_TOP;
        c2_error = 0.020;
        phase_blind = 1'b1;
        calibrate(calibrated);
        ramp(wrong, first_value, first_code);
        phase_blind = 1'b0;
        $sformat(reason, "with the lines held at the code only %0d of %0d codes wrong (trim %0d, clipped %0d, c2_trim %0d)",
                 wrong, CODES, trim, trim_clipped, c2_trim);
        report(calibrated && wrong > CODES / 2, "mutation_phase_held");

        // HALF OUT OF THE TRIM SEARCH
        $sformat(reason, "half high at %0d clocks or edges out of calibration", half_in_conversion);
        report(half_in_conversion == 0, "half_low_in_conversions");

        // EDGES OVER THE WHOLE RUN
        $sformat(reason, "%0d overlaps of Ssw and Sm, %0d comparator clocks off the falling edge, %0d changes off the rising edge, %0d decisions in reset, %0d calibration releases off the falling edge, %0d releases with half high, %0d decisions with a trim line unswung",
                 overlaps, misplaced_decisions, misplaced_changes, decisions_in_reset, misplaced_releases, half_in_reset,
                 unswung_decisions);
        report(overlaps == 0 && misplaced_decisions == 0 && misplaced_changes == 0 && decisions_in_reset == 0 &&
               misplaced_releases == 0 && half_in_reset == 0 && unswung_decisions == 0, "edges_whole_run");

        $display("TESTS DONE %0d", tests);
        $finish(0);
    end

    // WATCHDOG
    initial begin
        #(40_000_000);
        $display("FAIL watchdog: the run passed 40 ms");
        $finish(0);
    end

endmodule
