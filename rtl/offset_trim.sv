// Offset trim of the seven slicer DACs, with the input shorted.
module offset_trim #(
    parameter int SETTLE_CYCLES = 8,    // code change to the first counted decision
    parameter int DECISIONS     = 64    // per step and slicer, a multiple of 8
) (
    input  logic            ck125,
    input  logic            rst_n,
    input  logic            run,
    input  logic [6:0][7:0] decisions,
    output logic [6:0][7:0] code,       // trial code while running, then the trim code
    output logic            done,
    output logic            rail
);

    localparam int COUNT_CYCLES = DECISIONS / 8;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISHED} phase_t;
    typedef enum logic [1:0] {SEARCH, CHECK_LOW, CHECK_HIGH} stage_t;

    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [3:0] total;
        total = '0;
        for (int i = 0; i < 8; i++) total = total + {3'd0, bits[i]};
        return total;
    endfunction

    // |2 ones - N|
    function automatic int distance(input logic [7:0] ones_counted);
        int deviation;
        deviation = 2 * int'(ones_counted) - DECISIONS;
        return deviation < 0 ? -deviation : deviation;
    endfunction

    phase_t          phase;
    stage_t          stage;
    logic [7:0]      trial_bit;
    logic [7:0]      cycles;
    logic [6:0][7:0] total;
    logic [6:0][7:0] next_total;
    logic [6:0][7:0] kept;
    logic [6:0][7:0] step_up;
    logic [6:0][7:0] low_code;
    logic [6:0][7:0] low_total;
    logic [6:0][7:0] chosen;
    logic            at_rail;

    // BINARY SEARCH STEP
    // The trial bit stays when more than half the decisions are ones, because the threshold
    // then still sits below the input.
    always_comb begin
        for (int s = 0; s < 7; s++) begin
            next_total[s] = total[s] + {4'd0, ones(decisions[s])};
            kept[s]       = 2 * int'(next_total[s]) > DECISIONS ? code[s] : code[s] & ~trial_bit;
            step_up[s]    = code[s] == 8'd255 ? code[s] : code[s] + 8'd1;
        end
    end

    // FINAL CHOICE
    // The search stops on the last code below the 50 % point, so c and c + 1 are counted once
    // more and the one nearer half the decisions is kept.
    always_comb begin
        at_rail = 1'b0;
        for (int s = 0; s < 7; s++) begin
            chosen[s] = distance(next_total[s]) < distance(low_total[s]) ? code[s] : low_code[s];
            at_rail   = at_rail || chosen[s] == 8'd0 || chosen[s] == 8'd255;
        end
    end

    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            stage     <= SEARCH;
            code      <= {7{8'd128}};
            trial_bit <= 8'h80;
            cycles    <= '0;
            total     <= '0;
            low_code  <= {7{8'd128}};
            low_total <= '0;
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
                        total  <= '0;
                        phase  <= COUNT;
                    end else begin
                        cycles <= cycles + 8'd1;
                    end
                end
                COUNT: begin
                    total <= next_total;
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
                                low_total <= next_total;
                                code      <= step_up;
                                stage     <= CHECK_HIGH;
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
