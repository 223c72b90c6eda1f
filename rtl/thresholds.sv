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
    input  logic [2:0][8:0] pair_sums,  // L0 + L1, L1 + L2, L2 + L3
    output logic [6:0][7:0] code
);

    localparam int E_UP = 0, E_MID = 1, E_LO = 2, E_ERR = 3, O_UP = 4, O_MID = 5, O_LO = 6;

    function automatic logic [7:0] clamp(input int value);
        if (value < 0)   return 8'd0;
        if (value > 255) return 8'd255;
        return value[7:0];
    endfunction

    // (L_k + L_k+1)/2 - tau_error + tau_own, which takes the error slicer's offset out.
    // An odd sum is rounded to the even neighbour, so the half codes do not all go one way.
    function automatic logic [7:0] run_code(input logic [8:0] sum, input logic signed [8:0] shift);
        logic round;
        round = sum[0] & sum[1];
        return clamp(int'(sum[8:1]) + int'(round) + int'(shift));
    endfunction

    logic [6:0][7:0]   nominal;
    logic [6:0][7:0]   trained;
    logic signed [8:0] shift [7];   // tau_own - tau_error

    // TRIM SHIFTS
    // Registered, so they follow the trim codes one cycle late. The codes stop moving when TRIM
    // ends, and the run thresholds are read no sooner than LEVELS, two states later.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            for (int s = 0; s < 7; s++) shift[s] <= '0;
        end else begin
            for (int s = 0; s < 7; s++) shift[s] <= 9'(int'(trim[s]) - int'(trim[E_ERR]));
        end
    end

    // NOMINAL THRESHOLDS
    assign nominal[E_UP]  = clamp(int'(trim[E_UP]) + NOMINAL_STEP);
    assign nominal[E_MID] = trim[E_MID];
    assign nominal[E_LO]  = clamp(int'(trim[E_LO]) - NOMINAL_STEP);
    assign nominal[E_ERR] = leveling ? level_code : trim[E_ERR];
    assign nominal[O_UP]  = clamp(int'(trim[O_UP]) + NOMINAL_STEP);
    assign nominal[O_MID] = trim[O_MID];
    assign nominal[O_LO]  = clamp(int'(trim[O_LO]) - NOMINAL_STEP);

    // RUN THRESHOLDS
    assign trained[E_UP]  = run_code(pair_sums[2], shift[E_UP]);
    assign trained[E_MID] = run_code(pair_sums[1], shift[E_MID]);
    assign trained[E_LO]  = run_code(pair_sums[0], shift[E_LO]);
    assign trained[E_ERR] = level_code;
    assign trained[O_UP]  = run_code(pair_sums[2], shift[O_UP]);
    assign trained[O_MID] = run_code(pair_sums[1], shift[O_MID]);
    assign trained[O_LO]  = run_code(pair_sums[0], shift[O_LO]);

    // CODE REGISTER
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n)                        code <= {7{8'd128}};
        else if (trimming)                 code <= trim;
        else if (leveling && refining)     code <= trained;
        else if (waiting_data || leveling) code <= nominal;
        else if (running)                  code <= trained;
        else if (!stopped)                 code <= {7{8'd128}};
    end

endmodule
