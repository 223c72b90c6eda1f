// Offset trim of the seven slicer DACs, with the input shorted.
module offset_trim #(
    parameter int SETTLE_CYCLES = 8,    // code change to the first counted decision
    parameter int DECISIONS     = 64    // per step and slicer, a multiple of 8
) (
    input  logic            ck125,
    input  logic            rst_n,
    input  logic            run,
    input  logic [6:0][7:0] next_decisions,    // the decisions of the next cycle
    output logic [6:0][7:0] code,       // trial code while running, then the trim code
    output logic            done,
    output logic            rail
);

    localparam int COUNT_CYCLES = DECISIONS / 8;
    localparam int LIMIT_WIDTH  = $clog2(4 * DECISIONS + 1) + 1;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISHED} phase_t;
    typedef enum logic [1:0] {SEARCH, CHECK_LOW, CHECK_HIGH} stage_t;
    typedef logic signed [LIMIT_WIDTH - 1:0] limit_t;

    // Ones in a nibble
    function automatic logic [2:0] ones(input logic [3:0] bits);
        logic [1:0] pair_a, pair_b;
        pair_a = {1'b0, bits[0]} + {1'b0, bits[1]};
        pair_b = {1'b0, bits[2]} + {1'b0, bits[3]};
        return {1'b0, pair_a} + {1'b0, pair_b};
    endfunction

    phase_t       phase;
    stage_t       stage;
    logic [7:0]   trial_bit;
    logic [7:0]   cycles;
    logic [2:0]      older_ones [7];       // in this cycle's decisions 7:4 and 3:0
    logic [2:0]      newer_ones [7];
    limit_t          twice_ones [7];       // twice this cycle's ones
    limit_t          remaining [7];        // N - 2 ones so far
    limit_t          low_remaining [7];    // remaining of c, with this step's decisions
    limit_t          low_distance [7];
    limit_t          above_limit [7];
    limit_t          below_limit [7];
    logic [6:0][7:0] kept;
    logic [6:0][7:0] step_up;
    logic [6:0][7:0] low_code;
    logic [6:0][7:0] chosen;
    logic [6:0]      at_rail_of;
    logic            at_rail;

    // ONES OF EACH CYCLE
    // Counted on the decisions of the next cycle and registered with them, so that the count of
    // this cycle's decisions is ready as the cycle starts.
    for (genvar s = 0; s < 7; s++) begin : count
        always_ff @(posedge ck125 or negedge rst_n) begin
            if (!rst_n) begin
                older_ones[s] <= '0;
                newer_ones[s] <= '0;
            end else begin
                older_ones[s] <= ones(next_decisions[s][7:4]);
                newer_ones[s] <= ones(next_decisions[s][3:0]);
            end
        end
    end

    // BINARY SEARCH STEP
    // The trial bit stays when more than half the decisions are ones, because the threshold
    // then still sits below the input.
    //
    // FINAL CHOICE
    // The search stops on the last code below the 50 % point, so c and c + 1 are counted once
    // more and the one nearer half the decisions is kept. The step ends on this cycle's
    // decisions, so the count keeps the window |2 ones - N| < |2 ones - N| of c in two
    // registers, to leave only a comparison after the decisions.
    for (genvar s = 0; s < 7; s++) begin : slicer
        logic nearer;
        assign twice_ones[s]   = LIMIT_WIDTH'(2 * (int'(older_ones[s]) + int'(newer_ones[s])));
        assign low_distance[s] = low_remaining[s] < 0 ? -low_remaining[s] : low_remaining[s];
        assign kept[s]         = twice_ones[s] > remaining[s] ? code[s] : code[s] & ~trial_bit;
        assign step_up[s]      = code[s] == 8'd255 ? code[s] : code[s] + 8'd1;
        assign nearer          = twice_ones[s] < above_limit[s] && twice_ones[s] > below_limit[s];
        assign chosen[s]       = nearer ? code[s] : low_code[s];
        assign at_rail_of[s]   = nearer ? code[s] == 8'd0 || code[s] == 8'd255
                                        : low_code[s] == 8'd0 || low_code[s] == 8'd255;
    end

    assign at_rail = |at_rail_of;

    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            stage     <= SEARCH;
            code      <= {7{8'd128}};
            trial_bit <= 8'h80;
            cycles    <= '0;
            low_code      <= {7{8'd128}};
            for (int s = 0; s < 7; s++) begin
                remaining[s]     <= LIMIT_WIDTH'(DECISIONS);
                above_limit[s]   <= '0;
                below_limit[s]   <= '0;
                low_remaining[s] <= LIMIT_WIDTH'(DECISIONS);
            end
            done      <= 1'b0;
            rail      <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
            done  <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    stage     <= SEARCH;
                    code      <= {7{8'd128}};
                    trial_bit <= 8'h80;
                    cycles    <= '0;
                    rail      <= 1'b0;
                    phase     <= SETTLE;
                end
                SETTLE: begin
                    if (int'(cycles) == SETTLE_CYCLES - 1) begin
                        cycles <= '0;
                        phase  <= COUNT;
                        for (int s = 0; s < 7; s++) begin
                            remaining[s]   <= LIMIT_WIDTH'(DECISIONS);
                            above_limit[s] <= LIMIT_WIDTH'(DECISIONS) + low_distance[s];
                            below_limit[s] <= LIMIT_WIDTH'(DECISIONS) - low_distance[s];
                        end
                    end else begin
                        cycles <= cycles + 8'd1;
                    end
                end
                COUNT: begin
                    for (int s = 0; s < 7; s++) begin
                        remaining[s]   <= remaining[s] - twice_ones[s];
                        above_limit[s] <= above_limit[s] - twice_ones[s];
                        below_limit[s] <= below_limit[s] - twice_ones[s];
                    end
                    if (int'(cycles) != COUNT_CYCLES - 1) begin
                        cycles <= cycles + 8'd1;
                    end else begin
                        cycles <= '0;
                        phase  <= SETTLE;
                        case (stage)
                            SEARCH: begin
                                if (trial_bit[0]) begin
                                    code  <= kept;
                                    stage <= CHECK_LOW;
                                end else begin
                                    for (int s = 0; s < 7; s++) code[s] <= kept[s] | (trial_bit >> 1);
                                    trial_bit <= trial_bit >> 1;
                                end
                            end
                            CHECK_LOW: begin
                                low_code  <= code;
                                code      <= step_up;
                                stage     <= CHECK_HIGH;
                                for (int s = 0; s < 7; s++) low_remaining[s] <= remaining[s] - twice_ones[s];
                            end
                            default: begin
                                code  <= chosen;
                                rail  <= at_rail;
                                done  <= 1'b1;
                                phase <= FINISHED;
                            end
                        endcase
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
