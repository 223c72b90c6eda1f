// Threshold codes of the seven slicers for each training state.
module thresholds #(
    parameter int NOMINAL_STEP = 54     // about 160 mV at 2.97 mV a code
) (
    input  logic            ck125,
    input  logic            rst_n,
    input  logic            trimming,
    input  logic            waiting_data,
    input  logic            leveling,
    input  logic            refining,
    input  logic            running,
    input  logic            stopped,
    input  logic [6:0][7:0] trim,       // trial or trim codes, slicer order
    input  logic [7:0]      level_code,
    input  logic [3:0][7:0] levels,     // L0 (-3) to L3 (+3)
    output logic [6:0][7:0] code
);

    localparam int E_ERR = 3;

    function automatic logic [7:0] clamp(input int value);
        if (value < 0)   return 8'd0;
        if (value > 255) return 8'd255;
        return value[7:0];
    endfunction

    // (L_k + L_k+1)/2 - tau_error. An odd sum is rounded to the even neighbour, so the half
    // codes do not all go one way.
    function automatic logic signed [9:0] midpoint_shift(input logic [7:0] low, input logic [7:0] high,
                                                         input logic [7:0] error_slicer_trim);
        logic [8:0] sum;
        logic       round;
        sum   = {1'b0, low} + {1'b0, high};
        round = sum[0] & sum[1];
        return 10'(int'(sum[8:1]) + int'(round) - int'(error_slicer_trim));
    endfunction

    logic                    active;         // the data codes come from the shared step below
    logic                    trained;        // RUN rule rather than the nominal thresholds
    logic                    trained_held;
    logic                    writing;
    logic                    was_writing;
    logic [1:0]              pair;           // 0 lower (e_lo, o_lo), 1 middle, 2 upper
    logic [1:0]              pair_held;
    logic signed [9:0]       shift;          // added to both trims of pair_held
    logic signed [9:0]       nominal_shift;
    logic signed [9:0]       next_shift;
    logic [7:0]              error_trim;
    logic [7:0]              even_code;
    logic [7:0]              odd_code;

    // STATE OF THE SHARED STEP
    // ERROR keeps writing the codes of the state it came from, so that it holds them whole. Any
    // other state clears the rule, so no code of an earlier training reaches WAIT_DATA.
    assign active  = waiting_data || leveling || running;
    assign trained = active ? running || (leveling && refining) : trained_held;
    assign writing = active || (stopped && was_writing);

    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            trained_held <= 1'b0;
            was_writing  <= 1'b0;
        end else begin
            trained_held <= (active || stopped) && trained;
            was_writing  <= writing;
        end
    end

    // SHARED STEP
    // The codes stay put after TRIM and change only with a level in LEVELS, so one adder and
    // clamp serve all six data slicers, a pair of slicers on the same two levels at a time. The
    // pairs take turns every cycle in two stages, which puts a new code on the DAC at most 5
    // cycles after its levels change, inside the 8 settling cycles of a search step.
    assign error_trim    = trim[E_ERR];
    assign nominal_shift = pair == 2'd0 ? 10'(-NOMINAL_STEP) : pair == 2'd1 ? '0 : 10'(NOMINAL_STEP);
    assign next_shift    = trained ? midpoint_shift(levels[pair], levels[pair + 2'd1], error_trim)
                                   : nominal_shift;

    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            pair      <= '0;
            pair_held <= '0;
            shift     <= '0;
        end else begin
            pair      <= pair == 2'd2 ? 2'd0 : pair + 2'd1;
            pair_held <= pair;
            shift     <= next_shift;
        end
    end

    // Pair 2 sets e_up and o_up, pair 0 e_lo and o_lo
    assign even_code = clamp(int'(trim[2'd2 - pair_held]) + int'(shift));
    assign odd_code  = clamp(int'(trim[3'd6 - 3'(pair_held)]) + int'(shift));

    // CODE REGISTER
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            code <= {7{8'd128}};
        end else begin
            for (int s = 0; s < 7; s++) begin
                if (s != E_ERR) begin
                    if (trimming) begin
                        code[s] <= trim[s];
                    end else if (writing) begin
                        if (s == 2 - int'(pair_held)) code[s] <= even_code;
                        if (s == 6 - int'(pair_held)) code[s] <= odd_code;
                    end else if (!stopped) begin
                        code[s] <= 8'd128;
                    end
                end
            end

            // The error slicer parks on L3 in RUN.
            if (trimming || waiting_data) code[E_ERR] <= trim[E_ERR];
            else if (leveling)            code[E_ERR] <= level_code;
            else if (running)             code[E_ERR] <= levels[3];
            else if (!stopped)            code[E_ERR] <= 8'd128;
        end
    end

endmodule
