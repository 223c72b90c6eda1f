// Logic of the Jacova receive slice: word assembly, PRBS7 check, training loops and registers.
module jacova_logic #(
    // Time-outs in CK125 cycles from the write or entry that starts the state.
    // DCC drops the estimate in flight and then takes 8 estimates of 131,072 samples at
    // 10.618 ns, 9 x 1.39 ms in all (1.57e6 cycles). 2^21 leaves a third more.
    parameter int DCC_TIMEOUT       = 2097152,
    // The wait states give the host 1.05 ms (2^17 cycles) to see the state and switch the far end.
    parameter int WAIT_IDLE_TIMEOUT = 131072,
    parameter int WAIT_DATA_TIMEOUT = 131072,
    // TRIM makes 8 search and 2 check steps of 8 settling and 8 counting cycles for each of the
    // seven slicers in turn (1,120), and 2^11 leaves 80 % more.
    parameter int TRIM_TIMEOUT      = 2048,
    // LEVELS makes 2 passes over 4 levels of 2 edges of 10 steps, each step 8 settling and
    // 127 counting cycles (21,600), and 2^15 leaves half as much again.
    parameter int LEVELS_TIMEOUT    = 32768,
    // RUN settles and sees four clean words in about 20 cycles, and the rest allows relocking.
    parameter int RUN_TIMEOUT       = 1024,
    parameter int DCM_SAMPLES       = 131072,
    parameter int SETTLE_CYCLES     = 8,
    parameter int TRIM_DECISIONS    = 64,
    parameter int LEVEL_CYCLES      = 127,
    parameter int LEVEL_SAMPLES     = 64
) (
    input  logic        rst_n,
    input  logic        ck250,
    input  logic        ck125,
    input  logic        ckasync,
    input  logic [3:0]  q_e_up,
    input  logic [3:0]  q_e_mid,
    input  logic [3:0]  q_e_lo,
    input  logic [3:0]  q_e_err,
    input  logic [3:0]  q_o_up,
    input  logic [3:0]  q_o_mid,
    input  logic [3:0]  q_o_lo,
    input  logic        dcm_q,
    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [7:0]  reg_write_data,
    output logic [7:0]  reg_read_data,
    output logic        short_on,
    output logic [7:0]  thr_e_up,
    output logic [7:0]  thr_e_mid,
    output logic [7:0]  thr_e_lo,
    output logic [7:0]  thr_e_err,
    output logic [7:0]  thr_o_up,
    output logic [7:0]  thr_o_mid,
    output logic [7:0]  thr_o_lo,
    output logic [63:0] dca_ctl,
    output logic [31:0] word,
    output logic        prbs_locked
);

    localparam int COUNT_WIDTH = $clog2(DCM_SAMPLES + 1);

    // STATUS state codes
    localparam logic [2:0] DCC       = 3'd0;
    localparam logic [2:0] TRIM      = 3'd2;
    localparam logic [2:0] WAIT_DATA = 3'd3;
    localparam logic [2:0] LEVELS    = 3'd4;
    localparam logic [2:0] RUN       = 3'd5;
    localparam logic [2:0] ERROR     = 3'd6;

    logic                     rst250_n;
    logic                     rst125_n;
    logic                     rst_async_n;

    logic [6:0][7:0]          next_decisions;
    logic [31:0]              next_word;
    logic [15:0]              errors;

    logic                     start;
    logic                     tx_idle;
    logic                     data_on;
    logic                     clear_errors;
    logic [7:0]               override;
    logic [5:0]               dca_override;
    logic [6:0][7:0]          thr_override;

    logic [2:0]               state;
    logic [3:0]               cause;
    logic                     checker_hold;

    logic                     dcm_request;
    logic                     dcm_acknowledge;
    logic [COUNT_WIDTH - 1:0] dcm_count;
    logic [5:0]               search_code;
    logic [5:0]               dca_code;
    logic                     dcc_done;
    logic                     dcc_off_target;

    logic [6:0][7:0]          trim;
    logic                     trim_done;
    logic                     trim_rail;
    logic [7:0]               level_code;
    logic [3:0][7:0]          levels;
    logic                     refining;
    logic                     levels_done;
    logic                     levels_ordered;
    logic [6:0][7:0]          loop_code;
    logic [6:0][7:0]          thr_code;

    // RESET RELEASE PER DOMAIN
    reset_sync reset250 (.clock(ck250), .rst_n(rst_n), .synced_n(rst250_n));
    reset_sync reset125 (.clock(ck125), .rst_n(rst_n), .synced_n(rst125_n));
    reset_sync reset_async (.clock(ckasync), .rst_n(rst_n), .synced_n(rst_async_n));

    // CAPTURE AND WORD
    capture capture (
        .ck250          (ck250),
        .ck125          (ck125),
        .rst250_n       (rst250_n),
        .rst125_n       (rst125_n),
        .q              ({q_o_lo, q_o_mid, q_o_up, q_e_err, q_e_lo, q_e_mid, q_e_up}),
        .word           (word),
        .next_word      (next_word),
        .next_decisions (next_decisions)
    );

    // PRBS7 CHECK
    prbs7_checker prbs7_checker (
        .ck125        (ck125),
        .rst_n        (rst125_n),
        .word         (word),
        .next_word    (next_word),
        .hold         (checker_hold),
        .clear_errors (clear_errors),
        .locked       (prbs_locked),
        .errors       (errors)
    );

    // SEQUENCER
    sequencer #(
        .DCC_TIMEOUT       (DCC_TIMEOUT),
        .WAIT_IDLE_TIMEOUT (WAIT_IDLE_TIMEOUT),
        .TRIM_TIMEOUT      (TRIM_TIMEOUT),
        .WAIT_DATA_TIMEOUT (WAIT_DATA_TIMEOUT),
        .LEVELS_TIMEOUT    (LEVELS_TIMEOUT),
        .RUN_TIMEOUT       (RUN_TIMEOUT),
        .SETTLE_CYCLES     (SETTLE_CYCLES)
    ) sequencer (
        .ck125          (ck125),
        .rst_n          (rst125_n),
        .start          (start),
        .tx_idle        (tx_idle),
        .data_on        (data_on),
        .dcc_done       (dcc_done),
        .dcc_off_target (dcc_off_target),
        .trim_done      (trim_done),
        .trim_rail      (trim_rail),
        .levels_done    (levels_done),
        .levels_ordered (levels_ordered),
        .prbs_locked    (prbs_locked),
        .state          (state),
        .cause          (cause),
        .short_on       (short_on),
        .checker_hold   (checker_hold)
    );

    // DUTY LOOP
    duty_counter #(.SAMPLES(DCM_SAMPLES)) duty_counter (
        .ckasync     (ckasync),
        .rst_n       (rst_async_n),
        .dcm_q       (dcm_q),
        .acknowledge (dcm_acknowledge),
        .request     (dcm_request),
        .count       (dcm_count)
    );

    duty_search #(.SAMPLES(DCM_SAMPLES)) duty_search (
        .ck125       (ck125),
        .rst_n       (rst125_n),
        .run         (state == DCC),
        .request     (dcm_request),
        .count       (dcm_count),
        .acknowledge (dcm_acknowledge),
        .code        (search_code),
        .done        (dcc_done),
        .off_target  (dcc_off_target)
    );

    assign dca_code = override[7] ? dca_override : search_code;

    dca_encoder dca_encoder (
        .ck125 (ck125),
        .rst_n (rst125_n),
        .code  (dca_code),
        .ctl   (dca_ctl)
    );

    // DAC LOOP
    offset_trim #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .DECISIONS     (TRIM_DECISIONS)
    ) offset_trim (
        .ck125          (ck125),
        .rst_n          (rst125_n),
        .run            (state == TRIM),
        .next_decisions (next_decisions),
        .code           (trim),
        .done           (trim_done),
        .rail           (trim_rail)
    );

    level_search #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .COUNT_CYCLES  (LEVEL_CYCLES),
        .SAMPLES       (LEVEL_SAMPLES)
    ) level_search (
        .ck125          (ck125),
        .rst_n          (rst125_n),
        .run            (state == LEVELS),
        .next_decisions (next_decisions[3:0]),
        .code           (level_code),
        .levels         (levels),
        .refining       (refining),
        .done           (levels_done),
        .ordered        (levels_ordered)
    );

    thresholds thresholds (
        .ck125        (ck125),
        .rst_n        (rst125_n),
        .trimming     (state == TRIM),
        .waiting_data (state == WAIT_DATA),
        .leveling     (state == LEVELS),
        .refining     (refining),
        .running      (state == RUN),
        .stopped      (state == ERROR),
        .trim         (trim),
        .level_code   (level_code),
        .levels       (levels),
        .code         (loop_code)
    );

    // OVERRIDES
    always_ff @(posedge ck125 or negedge rst125_n) begin
        if (!rst125_n) begin
            thr_code <= {7{8'd128}};
        end else begin
            for (int k = 0; k < 7; k++) thr_code[k] <= override[k] ? thr_override[k] : loop_code[k];
        end
    end

    assign {thr_o_lo, thr_o_mid, thr_o_up, thr_e_err, thr_e_lo, thr_e_mid, thr_e_up} = thr_code;

    // REGISTERS
    register_file register_file (
        .ck125        (ck125),
        .rst_n        (rst125_n),
        .write        (reg_write),
        .address      (reg_address),
        .write_data   (reg_write_data),
        .read_data    (reg_read_data),
        .start        (start),
        .tx_idle      (tx_idle),
        .data_on      (data_on),
        .clear_errors (clear_errors),
        .override     (override),
        .dca_override (dca_override),
        .thr_override (thr_override),
        .state        (state),
        .cause        (cause),
        .prbs_locked  (prbs_locked),
        .dca_code     (dca_code),
        .thr_code     (thr_code),
        .errors       (errors),
        .trim         (trim),
        .levels       (levels)
    );

endmodule
