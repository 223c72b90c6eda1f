// Search of the four PAM4 level medians with the error slicer, in two passes.
module level_search #(
    parameter int SETTLE_CYCLES = 8,    // code change to the first counted decision
    parameter int COUNT_CYCLES  = 127,  // per step, eight periods of the PRBS7 PAM4 stream
    parameter int SAMPLES       = 64    // fewest samples of the level that make a step
) (
    input  logic            ck125,
    input  logic            rst_n,
    input  logic            run,
    input  logic [3:0][7:0] decisions,  // e_up, e_mid, e_lo, e_err
    output logic [7:0]      code,       // error slicer code
    output logic [3:0][7:0] levels,     // L0 (-3) to L3 (+3)
    output logic            refining,   // second pass, data slicers at the RUN codes
    output logic            done,
    output logic            ordered
);

    localparam int WIDTH = $clog2(8 * COUNT_CYCLES + 1);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISHED} phase_t;
    typedef enum logic [1:0] {SEARCH, CHECK_LOW, CHECK_HIGH} stage_t;

    // |2 above - taken|
    function automatic logic [WIDTH - 1:0] distance(input logic [WIDTH - 1:0] above_counted,
                                                    input logic [WIDTH - 1:0] taken_counted);
        int deviation;
        deviation = 2 * int'(above_counted) - int'(taken_counted);
        return WIDTH'(deviation < 0 ? -deviation : deviation);
    endfunction

    // (a + b)/2, an odd sum rounded to the even neighbour
    function automatic logic [7:0] middle(input logic [7:0] a, input logic [7:0] b);
        logic [8:0] sum;
        sum = {1'b0, a} + {1'b0, b};
        return sum[8:1] + {7'd0, sum[0] & sum[1]};
    endfunction

    phase_t             phase;
    stage_t             stage;
    logic [1:0]         level;
    logic               upper;          // searching the upper edge of the half point
    logic [7:0]         lower_edge;
    logic [7:0]         trial_bit;
    logic [7:0]         cycles;
    logic [WIDTH - 1:0] taken;
    logic [WIDTH - 1:0] above;
    logic [WIDTH - 1:0] next_taken;
    logic [WIDTH - 1:0] next_above;
    logic               keep;
    logic [7:0]         kept;
    logic [7:0]         step_up;
    logic [7:0]         low_code;
    logic [WIDTH - 1:0] low_distance;
    logic [7:0]         chosen;
    logic [7:0]         median;
    logic               in_order;

    // SAMPLES OF THE LEVEL UNDER SEARCH
    // The data decision of each even symbol comes from the thermometer of the even data slicers.
    always_comb begin
        logic [1:0] decided;
        next_taken = taken;
        next_above = above;
        for (int j = 0; j < 8; j++) begin
            if (decisions[0][j])      decided = 2'd3;
            else if (decisions[1][j]) decided = 2'd2;
            else if (decisions[2][j]) decided = 2'd1;
            else                      decided = 2'd0;
            if (decided == level) begin
                next_taken = next_taken + WIDTH'(1);
                next_above = next_above + WIDTH'(decisions[3][j]);
            end
        end
    end

    // SEARCH STEP AND FINAL CHOICE
    // The trial bit stays while more than half of the level's samples lie above the threshold
    // (lower edge) or at least half do (upper edge). Each search stops below its edge, so c and
    // c + 1 are counted again and the one nearer half is kept.
    //
    // With an even number of samples a gap between the two middle ones leaves a run of codes
    // at exactly half. The median is the middle of that run, so both of its edges are found.
    assign keep     = upper ? 2 * int'(next_above) >= int'(next_taken)
                            : 2 * int'(next_above) > int'(next_taken);
    assign kept     = keep ? code : code & ~trial_bit;
    assign step_up  = code == 8'd255 ? code : code + 8'd1;
    assign chosen   = distance(next_above, next_taken) < low_distance ? code : low_code;
    assign median   = middle(lower_edge, chosen);
    assign in_order = levels[0] < levels[1] && levels[1] < levels[2] && levels[2] < median;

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
            taken        <= '0;
            above        <= '0;
            low_code     <= 8'd128;
            low_distance <= '0;
            levels       <= {4{8'd128}};
            refining     <= 1'b0;
            done         <= 1'b0;
            ordered      <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
            done  <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    stage     <= SEARCH;
                    level     <= 2'd0;
                    upper     <= 1'b0;
                    code      <= 8'd128;
                    trial_bit <= 8'h80;
                    cycles    <= '0;
                    refining  <= 1'b0;
                    ordered   <= 1'b0;
                    phase     <= SETTLE;
                end
                SETTLE: begin
                    if (int'(cycles) == SETTLE_CYCLES - 1) begin
                        cycles <= '0;
                        taken  <= '0;
                        above  <= '0;
                        phase  <= COUNT;
                    end else begin
                        cycles <= cycles + 8'd1;
                    end
                end
                COUNT: begin
                    taken <= next_taken;
                    above <= next_above;
                    if (int'(cycles) != COUNT_CYCLES - 1) begin
                        cycles <= cycles + 8'd1;
                    end else if (int'(next_taken) < SAMPLES) begin
                        cycles <= '0;
                        taken  <= '0;
                        above  <= '0;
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
                                low_distance <= distance(next_above, next_taken);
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
