// SAR register and foreground calibration of one jester-column slice.
`include "sar_params.vh"

module sar_logic (
    input  wire                              clk,
    input  wire                              rst_n,
    input  wire                              start,
    input  wire                              cal,
    input  wire                              test_mode,
    input  wire [`SAR_BITS-1:0]              test_code,
    input  wire                              d,
    output wire [`SAR_VM_BITS-1:0]           vm,
    output wire [`SAR_BITS-`SAR_VM_BITS-1:0] vl,
    output reg                               cal_sel,
    output wire                              ssw,
    output wire                              sm,
    output wire                              rst_top,
    output wire                              comp_clk,
    output reg  [`SAR_TRIM_BITS-1:0]         trim,           // code XOR trim phase
    output reg                               half,
    output reg  [`SAR_C2_BITS-1:0]           c2_trim,
    output reg  [`SAR_BITS-1:0]              code,
    output reg                               done,
    output reg                               cal_done,
    output reg                               trim_clipped,
    output reg  [1:0]                        c2_clipped      // bit 0 forward, bit 1 reverse
);

    // SIZES
    localparam BITS = `SAR_BITS;
    localparam VL_BITS = `SAR_BITS - `SAR_VM_BITS;
    localparam TRIM_BITS = `SAR_TRIM_BITS;
    localparam C2_BITS = `SAR_C2_BITS;
    localparam COUNT_WIDTH = $clog2(`SAR_CLOCKS);
    localparam TALLY_WIDTH = $clog2(`SAR_VOTES + 1);

    localparam [2:0] IDLE = 3'd0;
    localparam [2:0] CONVERT = 3'd1;
    localparam [2:0] TRIM = 3'd2;
    localparam [2:0] C2 = 3'd3;
    localparam [2:0] TEST = 3'd4;

    // conversion clocks
    localparam [COUNT_WIDTH-1:0] SAMPLE_LAST = `SAR_SAMPLE_CLOCKS - 1;
    localparam [COUNT_WIDTH-1:0] DECIDE_FIRST = `SAR_SAMPLE_CLOCKS;
    localparam [COUNT_WIDTH-1:0] SPARE_FIRST = `SAR_SAMPLE_CLOCKS + `SAR_BITS;
    localparam CLOCKS_LAST = `SAR_CLOCKS - 1;
    localparam [COUNT_WIDTH-1:0] SPARE_LAST = CLOCKS_LAST[COUNT_WIDTH-1:0];

    localparam [TALLY_WIDTH-1:0] LAST_VOTE = `SAR_VOTES - 1;
    localparam [TALLY_WIDTH:0] VOTES = `SAR_VOTES;

    // tree codes
    localparam [BITS-1:0] FIRST_TRIAL = 1 << (BITS - 1);
    localparam [BITS-1:0] PARK_CODE = FIRST_TRIAL | `SAR_V5_TAP;
    localparam [BITS-1:0] STATE_ONE = (`SAR_CAL_M + `SAR_CAL_J) << VL_BITS;
    localparam [BITS-1:0] STATE_TWO = `SAR_CAL_M << VL_BITS;
    localparam [BITS-1:0] TRIM_TOP = 1 << (TRIM_BITS - 1);
    localparam [BITS-1:0] C2_TOP = 1 << (C2_BITS - 1);

    // RESET RELEASE
    reg [1:0] release_sync;
    wire reset_n = release_sync[1];

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    // STATE
    reg [2:0] mode;
    reg [COUNT_WIDTH-1:0] count;        // clock within a conversion
    reg armed;                          // next conversion follows this one
    reg [BITS-1:0] tree;                // code on the trees, the SAR register in a conversion
    reg [BITS-1:0] probe;               // bit under trial
    reg ssw_on, sm_on, reset_on, decide;
    reg ssw_cut, sm_cut, reset_cut;     // falling-edge halves

    reg phase_b;                        // second clock of a calibration decision
    reg reverse;                        // C2 search order
    reg [TALLY_WIDTH-1:0] vote;
    reg [TALLY_WIDTH-1:0] tally;        // d high so far in the round
    reg [TRIM_BITS-1:0] trim_code;      // search result, the comparator's code once found
    reg [C2_BITS-1:0] c2_code;
    reg [C2_BITS-1:0] c2_forward;

    // DECISIONS
    wire [COUNT_WIDTH-1:0] clock_next = count + 1'b1;
    wire [BITS-1:0] resolved = d ? tree & ~probe : tree;

    wire [TALLY_WIDTH-1:0] tally_now = tally + {{(TALLY_WIDTH - 1){1'b0}}, d};
    wire majority_high = {tally_now, 1'b0} > VOTES;
    wire majority_low = {tally_now, 1'b0} < VOTES;
    wire round_end = phase_b && vote == LAST_VOTE;

    wire [TRIM_BITS-1:0] trim_probe = probe[TRIM_BITS-1:0];
    wire [TRIM_BITS-1:0] trim_probe_next = trim_probe >> 1;
    wire [TRIM_BITS-1:0] trim_trial = trim_code | trim_probe;
    wire [TRIM_BITS-1:0] trim_kept = majority_low ? trim_trial : trim_code;
    wire [C2_BITS-1:0] c2_probe = probe[C2_BITS-1:0];
    wire [C2_BITS-1:0] c2_probe_next = c2_probe >> 1;
    wire c2_too_large = reverse ? majority_low : majority_high;
    wire [C2_BITS-1:0] c2_kept = c2_too_large ? c2_code : c2_trim;

    // mean of both orders, rounded up
    wire [C2_BITS-1:0] c2_mean = (c2_forward >> 1) + (c2_code >> 1) +
                                 {{(C2_BITS - 1){1'b0}}, c2_forward[0] | c2_code[0]};

    wire cal_request = cal && !cal_done;
    wire next_allowed = start && !cal_request && !test_mode;
    wire begin_conversion = (mode == IDLE && next_allowed) ||
                            (mode == CONVERT && count == SPARE_LAST && armed);

    // RISING EDGE
    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode <= IDLE;
            count <= {COUNT_WIDTH{1'b0}};
            armed <= 1'b0;
            tree <= PARK_CODE;
            probe <= {BITS{1'b0}};
            cal_sel <= 1'b0;
            ssw_on <= 1'b0;
            sm_on <= 1'b0;
            reset_on <= 1'b1;
            decide <= 1'b0;
            phase_b <= 1'b0;
            reverse <= 1'b0;
            vote <= {TALLY_WIDTH{1'b0}};
            tally <= {TALLY_WIDTH{1'b0}};
            trim_code <= TRIM_TOP[TRIM_BITS-1:0];
            trim <= TRIM_TOP[TRIM_BITS-1:0];
            half <= 1'b0;
            c2_code <= {C2_BITS{1'b0}};
            c2_forward <= {C2_BITS{1'b0}};
            c2_trim <= C2_TOP[C2_BITS-1:0];
            code <= {BITS{1'b0}};
            done <= 1'b0;
            cal_done <= 1'b0;
            trim_clipped <= 1'b0;
            c2_clipped <= 2'b00;
        end else if (begin_conversion) begin
            // The V_M tree waits on D9's trial while Sm is open, so Sm closes onto a settled node.
            mode <= CONVERT;
            count <= {COUNT_WIDTH{1'b0}};
            armed <= 1'b0;
            tree <= PARK_CODE;
            cal_sel <= 1'b0;
            ssw_on <= 1'b1;
            sm_on <= 1'b0;
            reset_on <= 1'b1;
            trim <= trim_code;
            done <= 1'b0;
        end else begin
            case (mode)
                IDLE: begin
                    if (cal_request) begin
                        mode <= TRIM;
                        tree <= PARK_CODE;
                        cal_sel <= 1'b0;
                        sm_on <= 1'b1;
                        reset_on <= 1'b1;
                        phase_b <= 1'b0;
                        vote <= {TALLY_WIDTH{1'b0}};
                        tally <= {TALLY_WIDTH{1'b0}};
                        probe <= TRIM_TOP;
                        trim_code <= {TRIM_BITS{1'b0}};
                        trim <= TRIM_TOP[TRIM_BITS-1:0];
                        half <= 1'b0;
                        done <= 1'b0;
                        trim_clipped <= 1'b0;
                        c2_clipped <= 2'b00;
                    end else if (test_mode) begin
                        mode <= TEST;
                        tree <= test_code;
                        cal_sel <= 1'b0;
                        sm_on <= 1'b1;
                        reset_on <= 1'b0;
                        done <= 1'b0;
                    end
                end

                CONVERT: begin
                    count <= clock_next;

                    if (clock_next == SAMPLE_LAST)
                        reset_on <= 1'b0;

                    // trim phase rises with Sm
                    if (clock_next == DECIDE_FIRST) begin
                        ssw_on <= 1'b0;
                        sm_on <= 1'b1;
                        decide <= 1'b1;
                        trim <= ~trim_code;
                        tree <= FIRST_TRIAL;
                        probe <= FIRST_TRIAL;
                    end

                    if (clock_next > DECIDE_FIRST && clock_next <= SPARE_FIRST) begin
                        tree <= resolved | probe >> 1;
                        probe <= probe >> 1;
                    end

                    if (clock_next == SPARE_FIRST) begin
                        code <= resolved;
                        done <= 1'b1;
                        decide <= 1'b0;
                    end

                    if (clock_next == SPARE_LAST)
                        armed <= next_allowed;

                    if (count == SPARE_LAST) begin
                        mode <= IDLE;
                        sm_on <= 1'b0;
                        reset_on <= 1'b1;
                        trim <= trim_code;
                    end
                end

                TRIM: begin
                    phase_b <= !phase_b;
                    reset_on <= phase_b;
                    decide <= !phase_b;

                    // trim phase and half high in clock B
                    if (!phase_b) begin
                        trim <= ~trim_trial;
                        half <= 1'b1;
                    end else begin
                        trim <= trim_trial;
                        half <= 1'b0;
                        vote <= vote + 1'b1;
                        tally <= tally_now;

                        if (round_end) begin
                            vote <= {TALLY_WIDTH{1'b0}};
                            tally <= {TALLY_WIDTH{1'b0}};

                            // A tie clears the bit, as d high means the shift already passes the offset.
                            if (trim_probe != {TRIM_BITS{1'b0}}) begin
                                trim_code <= trim_kept;
                                probe <= probe >> 1;
                                trim <= trim_kept | trim_probe_next;
                            end else begin
                                // flag round, at the final code
                                trim_clipped <= (&trim_code && majority_low) ||
                                                (trim_code == {TRIM_BITS{1'b0}} && !majority_low);

                                mode <= C2;
                                reverse <= 1'b0;
                                probe <= C2_TOP;
                                c2_code <= {C2_BITS{1'b0}};
                                c2_trim <= C2_TOP[C2_BITS-1:0];
                                tree <= STATE_ONE;
                                cal_sel <= 1'b0;
                            end
                        end
                    end
                end

                C2: begin
                    phase_b <= !phase_b;
                    reset_on <= phase_b;
                    decide <= !phase_b;

                    // trim phase follows the reset
                    if (!phase_b) begin
                        tree <= reverse ? STATE_ONE : STATE_TWO;
                        cal_sel <= !reverse;
                        trim <= ~trim_code;
                    end else begin
                        tree <= reverse ? STATE_TWO : STATE_ONE;
                        cal_sel <= reverse;
                        trim <= trim_code;
                        vote <= vote + 1'b1;
                        tally <= tally_now;

                        if (round_end) begin
                            vote <= {TALLY_WIDTH{1'b0}};
                            tally <= {TALLY_WIDTH{1'b0}};

                            if (c2_probe != {C2_BITS{1'b0}}) begin
                                // After the last bit the flag round tries code 0.
                                c2_code <= c2_kept;
                                probe <= probe >> 1;
                                c2_trim <= c2_probe_next == {C2_BITS{1'b0}} ? {C2_BITS{1'b0}}
                                                                            : c2_kept | c2_probe_next;
                            end else if (!reverse) begin
                                c2_forward <= c2_code;
                                c2_clipped[0] <= c2_too_large || &c2_code;
                                reverse <= 1'b1;
                                probe <= C2_TOP;
                                c2_code <= {C2_BITS{1'b0}};
                                c2_trim <= C2_TOP[C2_BITS-1:0];
                                tree <= STATE_TWO;
                                cal_sel <= 1'b1;
                            end else begin
                                c2_clipped[1] <= c2_too_large || &c2_code;
                                c2_trim <= c2_mean;
                                cal_done <= 1'b1;

                                mode <= IDLE;
                                tree <= PARK_CODE;
                                cal_sel <= 1'b0;
                                sm_on <= 1'b0;
                                reset_on <= 1'b1;
                            end
                        end
                    end
                end

                TEST: begin
                    if (test_mode) begin
                        tree <= test_code;
                    end else begin
                        mode <= IDLE;
                        sm_on <= 1'b0;
                        reset_on <= 1'b1;
                    end
                end

                default: mode <= IDLE;
            endcase
        end
    end

    // FALLING EDGE
    always @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ssw_cut <= 1'b0;
            sm_cut <= 1'b0;
            reset_cut <= 1'b0;
        end else begin
            ssw_cut <= mode == CONVERT && count == SAMPLE_LAST;
            sm_cut <= mode == CONVERT && count == SPARE_LAST && armed;
            reset_cut <= (mode == TRIM || mode == C2) && !phase_b;
        end
    end

    // OUTPUTS
    // The two flops of each switch change on opposite edges, so these ANDs cannot glitch.
    assign ssw = ssw_on & ~ssw_cut;
    assign sm = sm_on & ~sm_cut;
    assign rst_top = reset_on & ~reset_cut;

    // decide moves just after ~clk falls. The gate's clock input must not lag the decide flop's output.
    assign comp_clk = ~clk & decide;
    assign vm = tree[BITS-1:VL_BITS];
    assign vl = tree[VL_BITS-1:0];

endmodule
