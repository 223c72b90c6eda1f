// Search of the four PAM4 level medians with the error slicer.
module level_search #(
    parameter int SETTLE_CYCLES = 8,    // code change to the first counted decision
    parameter int SAMPLES       = 64    // symbols of the level counted per step
) (
    input  logic            ck125,
    input  logic            rst_n,
    input  logic            run,
    input  logic [3:0][7:0] decisions,  // e_up, e_mid, e_lo, e_err
    output logic [7:0]      code,       // error slicer code
    output logic [3:0][7:0] levels,     // L0 (-3) to L3 (+3)
    output logic            done,
    output logic            ordered
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISHED} phase_t;

    phase_t     phase;
    logic [1:0] level;
    logic [7:0] trial_bit;
    logic [7:0] cycles;
    logic [7:0] taken;
    logic [7:0] above;
    logic [7:0] next_taken;
    logic [7:0] next_above;
    logic [7:0] kept;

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
                next_taken = next_taken + 8'd1;
                next_above = next_above + {7'd0, decisions[3][j]};
            end
        end
    end

    // The trial bit stays when more than half of the level's samples lie above the threshold.
    assign kept = 2 * int'(next_above) > int'(next_taken) ? code : code & ~trial_bit;

    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            level     <= 2'd0;
            code      <= 8'd128;
            trial_bit <= 8'h80;
            cycles    <= '0;
            taken     <= '0;
            above     <= '0;
            levels    <= {4{8'd128}};
            done      <= 1'b0;
            ordered   <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
            done  <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    level     <= 2'd0;
                    code      <= 8'd128;
                    trial_bit <= 8'h80;
                    cycles    <= '0;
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
                    if (int'(next_taken) >= SAMPLES) begin
                        phase <= SETTLE;
                        if (!trial_bit[0]) begin
                            code      <= kept | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                        end else if (level != 2'd3) begin
                            levels[level] <= kept;
                            level         <= level + 2'd1;
                            code          <= 8'd128;
                            trial_bit     <= 8'h80;
                        end else begin
                            levels[3] <= kept;
                            code      <= kept;
                            ordered   <= levels[0] < levels[1] && levels[1] < levels[2]
                                         && levels[2] < kept;
                            done      <= 1'b1;
                            phase     <= FINISHED;
                        end
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
