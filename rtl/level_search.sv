// Search of the four PAM4 level medians with the error slicer, in two passes.
module level_search #(
    parameter int SETTLE_CYCLES = 8,    // code change to the first counted decision
    parameter int COUNT_CYCLES  = 127,  // per step, eight periods of the PRBS7 PAM4 stream
    parameter int SAMPLES       = 64    // fewest samples of the level that make a step
) (
    input  logic            ck125,
    input  logic            rst_n,
    input  logic            run,
    input  logic [3:0][7:0] next_decisions,     // of the next cycle: e_up, e_mid, e_lo, e_err
    output logic [7:0]      code,       // error slicer code
    output logic [3:0][7:0] levels,     // L0 (-3) to L3 (+3)
    output logic            refining,   // second pass, data slicers at the RUN codes
    output logic            done,
    output logic            ordered
);

    localparam int CYCLE_WIDTH   = $clog2(SETTLE_CYCLES > COUNT_CYCLES ? SETTLE_CYCLES : COUNT_CYCLES);
    localparam int NEED_WIDTH    = $clog2(SAMPLES + 1);
    localparam int DEFICIT_WIDTH = $clog2(8 * COUNT_CYCLES + 1) + 1;
    localparam int LIMIT_WIDTH   = DEFICIT_WIDTH + 1;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISHED} phase_t;
    typedef enum logic [1:0] {SEARCH, CHECK_LOW, CHECK_HIGH} stage_t;

    // Ones in a nibble
    function automatic logic [2:0] ones(input logic [3:0] bits);
        logic [1:0] pair_a, pair_b;
        pair_a = {1'b0, bits[0]} + {1'b0, bits[1]};
        pair_b = {1'b0, bits[2]} + {1'b0, bits[3]};
        return {1'b0, pair_a} + {1'b0, pair_b};
    endfunction

    // (a + b)/2, an odd sum rounded to the even neighbour
    function automatic logic [7:0] middle(input logic [7:0] a, input logic [7:0] b);
        logic [8:0] sum;
        sum = {1'b0, a} + {1'b0, b};
        return sum[8:1] + {7'd0, sum[0] & sum[1]};
    endfunction

    phase_t                            phase;
    stage_t                            stage;
    logic [1:0]                        level;
    logic                              upper;          // searching the upper edge of the half point
    logic [7:0]                        lower_edge;
    logic [7:0]                        trial_bit;
    logic [CYCLE_WIDTH - 1:0]          cycles;
    logic [7:0]                        matched;        // next cycle's decisions of the level
    logic [2:0]                        older_taken;    // in this cycle's decisions 7:4 and 3:0
    logic [2:0]                        newer_taken;
    logic [2:0]                        older_above;
    logic [2:0]                        newer_above;
    logic [3:0]                        step_taken;
    logic signed [LIMIT_WIDTH - 1:0]   step;           // 2 above - taken of this cycle's decisions
    logic [NEED_WIDTH - 1:0]           needed;         // samples still missing from SAMPLES, or 0
    logic signed [LIMIT_WIDTH - 1:0]   deficit;        // taken - 2 above so far, or the upper limit
    logic signed [DEFICIT_WIDTH - 1:0] low_deficit;    // deficit of c, with this step's decisions
    logic signed [DEFICIT_WIDTH - 1:0] low_distance;
    logic signed [LIMIT_WIDTH - 1:0]   start_deficit;
    logic signed [LIMIT_WIDTH - 1:0]   below_limit;
    logic                              enough;
    logic                              keep;
    logic [7:0]                        kept;
    logic [7:0]                        step_up;
    logic [7:0]                        low_code;
    logic                              nearer;
    logic [7:0]                        chosen;
    logic [7:0]                        median_high;
    logic [7:0]                        median_low;
    logic                              ordered_high;
    logic                              ordered_low;
    logic [7:0]                        median;
    logic                              in_order;

    // SAMPLES OF THE LEVEL UNDER SEARCH
    // The data decision of each even symbol comes from the thermometer of the even data slicers.
    // The samples are counted on the decisions of the next cycle and registered with them, so
    // that the count of this cycle's decisions is ready as the cycle starts. The level never
    // moves in the cycle before a count.
    always_comb begin
        logic [1:0] decided;
        for (int j = 0; j < 8; j++) begin
            if (next_decisions[0][j])      decided = 2'd3;
            else if (next_decisions[1][j]) decided = 2'd2;
            else if (next_decisions[2][j]) decided = 2'd1;
            else                           decided = 2'd0;
            matched[j] = decided == level;
        end
    end

    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            older_taken <= '0;
            newer_taken <= '0;
            older_above <= '0;
            newer_above <= '0;
        end else begin
            older_taken <= ones(matched[7:4]);
            newer_taken <= ones(matched[3:0]);
            older_above <= ones(matched[7:4] & next_decisions[3][7:4]);
            newer_above <= ones(matched[3:0] & next_decisions[3][3:0]);
        end
    end

    assign step_taken = {1'b0, older_taken} + {1'b0, newer_taken};
    assign step       = LIMIT_WIDTH'(2 * (int'(older_above) + int'(newer_above)) - int'(step_taken));

    // SEARCH STEP AND FINAL CHOICE
    // The trial bit stays while more than half of the level's samples lie above the threshold
    // (lower edge) or at least half do (upper edge). Each search stops below its edge, so c and
    // c + 1 are counted again and the one nearer half is kept.
    //
    // With an even number of samples a gap between the two middle ones leaves a run of codes
    // at exactly half. The median is the middle of that run, so both of its edges are found.
    //
    // The step ends on this cycle's decisions, so they are compared with limits that the count
    // keeps in registers: the samples still needed, the deficit of ones above, and the window
    // |2 above - taken| < |2 above - taken| of c. The check of c + 1 needs no deficit, so there
    // its register starts at |2 above - taken| of c and holds the upper limit of the window. Both
    // candidate medians are registered ahead, because code, lower_edge, low_code and levels hold
    // still for the whole count.
    assign enough        = int'(step_taken) >= int'(needed);
    assign keep          = upper ? step >= deficit : step > deficit;
    assign nearer        = step < deficit && step > below_limit;
    assign low_distance  = low_deficit < 0 ? -low_deficit : low_deficit;
    assign start_deficit = stage == CHECK_HIGH ? LIMIT_WIDTH'(low_distance) : '0;
    assign kept          = keep ? code : code & ~trial_bit;
    assign step_up       = code == 8'd255 ? code : code + 8'd1;
    assign chosen        = nearer ? code : low_code;
    assign median        = nearer ? median_high : median_low;
    assign in_order      = nearer ? ordered_high : ordered_low;

    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            median_high  <= 8'd128;
            median_low   <= 8'd128;
            ordered_high <= 1'b0;
            ordered_low  <= 1'b0;
        end else begin
            median_high  <= middle(lower_edge, code);
            median_low   <= middle(lower_edge, low_code);
            ordered_high <= levels[0] < levels[1] && levels[1] < levels[2]
                            && levels[2] < middle(lower_edge, code);
            ordered_low  <= levels[0] < levels[1] && levels[1] < levels[2]
                            && levels[2] < middle(lower_edge, low_code);
        end
    end

    // PASSES AND STEPS
    // The first pass decides the data at the nominal thresholds, 54 codes from the trim, which
    // put samples in the wrong level when an inner and an outer level meet far from there
    // (ss_cold). The second pass repeats the search with the data slicers at the RUN codes of
    // the first.
    //
    // A step counts whole periods of the stream, because the median of a part of it moves with
    // the ISI of the symbols that happen to fall inside. A step with too few samples of the level
    // is counted again, so a missing level ends in the time-out.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            stage        <= SEARCH;
            level        <= 2'd0;
            upper        <= 1'b0;
            lower_edge   <= 8'd128;
            code         <= 8'd128;
            trial_bit    <= 8'h80;
            cycles       <= '0;
            needed       <= NEED_WIDTH'(SAMPLES);
            deficit      <= '0;
            below_limit  <= '0;
            low_code     <= 8'd128;
            low_deficit  <= '0;
            levels       <= {4{8'd128}};
            refining     <= 1'b0;
            done         <= 1'b0;
            ordered      <= 1'b0;
        end else if (!run) begin
            // Cleared at once, so that a retrain enters LEVELS at the nominal thresholds and the
            // error slicer at 128. The RUN code of the error slicer is L3.
            phase    <= IDLE;
            code     <= 8'd128;
            refining <= 1'b0;
            done     <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    stage     <= SEARCH;
                    level     <= 2'd0;
                    upper     <= 1'b0;
                    trial_bit <= 8'h80;
                    cycles    <= '0;
                    ordered   <= 1'b0;
                    phase     <= SETTLE;
                end
                SETTLE: begin
                    if (int'(cycles) == SETTLE_CYCLES - 1) begin
                        cycles      <= '0;
                        needed      <= NEED_WIDTH'(SAMPLES);
                        deficit     <= start_deficit;
                        below_limit <= -LIMIT_WIDTH'(low_distance);
                        phase       <= COUNT;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end
                COUNT: begin
                    needed      <= int'(needed) > int'(step_taken) ? needed - NEED_WIDTH'(step_taken) : '0;
                    deficit     <= deficit - step;
                    below_limit <= below_limit - step;
                    if (int'(cycles) != COUNT_CYCLES - 1) begin
                        cycles <= cycles + 1'b1;
                    end else if (!enough) begin
                        cycles      <= '0;
                        needed      <= NEED_WIDTH'(SAMPLES);
                        deficit     <= start_deficit;
                        below_limit <= -LIMIT_WIDTH'(low_distance);
                    end else begin
                        cycles <= '0;
                        phase  <= SETTLE;
                        case (stage)
                            SEARCH: begin
                                if (trial_bit[0]) begin
                                    code  <= kept;
                                    stage <= CHECK_LOW;
                                end else begin
                                    code      <= kept | (trial_bit >> 1);
                                    trial_bit <= trial_bit >> 1;
                                end
                            end
                            CHECK_LOW: begin
                                low_code     <= code;
                                low_deficit  <= DEFICIT_WIDTH'(deficit - step);
                                code         <= step_up;
                                stage        <= CHECK_HIGH;
                            end
                            default: begin
                                stage     <= SEARCH;
                                trial_bit <= 8'h80;
                                code      <= 8'd128;
                                upper     <= !upper;
                                if (!upper) begin
                                    lower_edge <= chosen;
                                end else begin
                                    levels[level] <= median;
                                    level         <= level + 2'd1;
                                    if (level == 2'd3) begin
                                        ordered  <= in_order;
                                        refining <= 1'b1;
                                        if (refining || !in_order) begin
                                            code  <= median;
                                            done  <= 1'b1;
                                            phase <= FINISHED;
                                        end
                                    end
                                end
                            end
                        endcase
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
