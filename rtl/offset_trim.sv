// Offset trim of the seven slicer DACs, one slicer after another, with the input shorted.
module offset_trim #(
    parameter int SETTLE_CYCLES = 8,    // code change to the first counted decision
    parameter int DECISIONS     = 64    // per step, a multiple of 8
) (
    input  logic            ck125,
    input  logic            rst_n,
    input  logic            run,
    input  logic [6:0][7:0] next_decisions,    // the decisions of the next cycle
    output logic [6:0][7:0] code,       // 128 until its turn, then the trial code, then the trim code
    output logic            done,
    output logic            rail
);

    localparam int SLICERS      = 7;
    localparam int COUNT_CYCLES = DECISIONS / 8;
    localparam int CYCLE_WIDTH  = $clog2(SETTLE_CYCLES > COUNT_CYCLES ? SETTLE_CYCLES : COUNT_CYCLES);
    localparam int LIMIT_WIDTH  = $clog2(2 * DECISIONS + 1) + 1;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISHED} phase_t;
    typedef enum logic [1:0] {SEARCH, CHECK_LOW, CHECK_HIGH} stage_t;
    typedef logic signed [LIMIT_WIDTH - 1:0] limit_t;

    // Ones in a byte
    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++) count = count + {3'd0, bits[i]};
        return count;
    endfunction

    phase_t                   phase;
    stage_t                   stage;
    logic [2:0]               slicer;           // under trim
    logic [7:0]               trial;            // its code
    logic [7:0]               trial_bit;
    logic [CYCLE_WIDTH - 1:0] cycles;
    logic [7:0]               decisions;        // this cycle's, of the slicer
    limit_t                   twice_ones;
    limit_t                   remaining;        // N - 2 ones so far, or the upper limit
    limit_t                   low_remaining;    // remaining of c, with this step's decisions
    limit_t                   low_distance;
    limit_t                   below_limit;
    logic [7:0]               kept;
    logic [7:0]               step_up;
    logic [7:0]               low_code;
    logic                     nearer;
    logic [7:0]               chosen;
    logic                     at_rail;
    logic                     step_end;         // last count cycle of a step
    logic [7:0]               next_trial;       // the code after this step

    // DECISIONS OF EACH CYCLE
    // The slicer's decisions are taken from the next cycle's and counted after the register,
    // because the decisions arrive on CK250 half a CK125 cycle before the edge. The slicer never
    // changes in the cycle before a count.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) decisions <= '0;
        else        decisions <= next_decisions[slicer];
    end

    // BINARY SEARCH STEP
    // The trial bit stays when more than half the decisions are ones, because the threshold
    // then still sits below the input.
    //
    // FINAL CHOICE
    // The search stops on the last code below the 50 % point, so c and c + 1 are counted once
    // more and the one nearer half the decisions is kept. The step ends on this cycle's
    // decisions, so the count keeps the window |2 ones - N| < |2 ones - N| of c in two
    // registers, to leave only a comparison after the decisions. The check of c + 1 needs no
    // remaining, so there its register holds the upper limit of the window.
    assign twice_ones   = LIMIT_WIDTH'(2 * int'(ones(decisions)));
    assign low_distance = low_remaining < 0 ? -low_remaining : low_remaining;
    assign kept         = twice_ones > remaining ? trial : trial & ~trial_bit;
    assign step_up      = trial == 8'd255 ? trial : trial + 8'd1;
    assign nearer       = twice_ones < remaining && twice_ones > below_limit;
    assign chosen       = nearer ? trial : low_code;
    assign at_rail      = chosen == 8'd0 || chosen == 8'd255;

    assign next_trial = stage == CHECK_LOW ? step_up
                      : stage != SEARCH    ? chosen
                      : trial_bit[0]       ? kept
                      :                      kept | (trial_bit >> 1);

    assign step_end = phase == COUNT && int'(cycles) == COUNT_CYCLES - 1;

    // CODES
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            code <= {SLICERS{8'd128}};
        end else if (run && phase == IDLE) begin
            code <= {SLICERS{8'd128}};
        end else if (run && step_end) begin
            code[slicer] <= next_trial;
        end
    end

    // STEPS AND SLICERS
    // The slicers are trimmed in the order of the code ports, e_up first. A rail on any of them
    // is reported after the seventh, so that every slicer still gets its trim code.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            stage         <= SEARCH;
            slicer        <= '0;
            trial         <= 8'd128;
            trial_bit     <= 8'h80;
            cycles        <= '0;
            remaining     <= LIMIT_WIDTH'(DECISIONS);
            below_limit   <= '0;
            low_code      <= 8'd128;
            low_remaining <= LIMIT_WIDTH'(DECISIONS);
            done          <= 1'b0;
            rail          <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
            done  <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    stage     <= SEARCH;
                    slicer    <= '0;
                    trial     <= 8'd128;
                    trial_bit <= 8'h80;
                    cycles    <= '0;
                    rail      <= 1'b0;
                    phase     <= SETTLE;
                end
                SETTLE: begin
                    if (int'(cycles) == SETTLE_CYCLES - 1) begin
                        cycles      <= '0;
                        remaining   <= stage == CHECK_HIGH ? LIMIT_WIDTH'(DECISIONS) + low_distance
                                                           : LIMIT_WIDTH'(DECISIONS);
                        below_limit <= LIMIT_WIDTH'(DECISIONS) - low_distance;
                        phase       <= COUNT;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end
                COUNT: begin
                    remaining   <= remaining - twice_ones;
                    below_limit <= below_limit - twice_ones;
                    if (int'(cycles) != COUNT_CYCLES - 1) begin
                        cycles <= cycles + 1'b1;
                    end else begin
                        cycles <= '0;
                        phase  <= SETTLE;
                        case (stage)
                            SEARCH: begin
                                trial <= next_trial;
                                if (trial_bit[0]) stage <= CHECK_LOW;
                                else              trial_bit <= trial_bit >> 1;
                            end
                            CHECK_LOW: begin
                                low_code      <= trial;
                                low_remaining <= remaining - twice_ones;
                                trial         <= next_trial;
                                stage         <= CHECK_HIGH;
                            end
                            default: begin
                                rail      <= rail | at_rail;
                                stage     <= SEARCH;
                                trial     <= 8'd128;
                                trial_bit <= 8'h80;
                                if (int'(slicer) == SLICERS - 1) begin
                                    done  <= 1'b1;
                                    phase <= FINISHED;
                                end else begin
                                    slicer <= slicer + 3'd1;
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
