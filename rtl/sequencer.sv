// Bring-up sequencer with a time-out in every training state.
module sequencer #(
    parameter int DCC_TIMEOUT       = 2097152,
    parameter int WAIT_IDLE_TIMEOUT = 131072,
    parameter int TRIM_TIMEOUT      = 2048,
    parameter int WAIT_DATA_TIMEOUT = 131072,
    parameter int LEVELS_TIMEOUT    = 32768,
    parameter int RUN_TIMEOUT       = 1024,
    parameter int SETTLE_CYCLES     = 8
) (
    input  logic       ck125,
    input  logic       rst_n,
    input  logic       start,
    input  logic       tx_idle,
    input  logic       data_on,
    input  logic       dcc_done,
    input  logic       dcc_off_target,
    input  logic       trim_done,
    input  logic       trim_rail,
    input  logic       levels_done,
    input  logic       levels_ordered,
    input  logic       prbs_locked,
    output logic [2:0] state,
    output logic [3:0] cause,
    output logic       short_on,
    output logic       checker_hold
);

    function automatic int larger(input int a, input int b);
        return a > b ? a : b;
    endfunction

    // The timer reaches the longest time-out
    localparam int LONGEST = larger(larger(larger(DCC_TIMEOUT, WAIT_IDLE_TIMEOUT), TRIM_TIMEOUT),
                                    larger(larger(WAIT_DATA_TIMEOUT, LEVELS_TIMEOUT), RUN_TIMEOUT));
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        DCC       = 3'd0,
        WAIT_IDLE = 3'd1,
        TRIM      = 3'd2,
        WAIT_DATA = 3'd3,
        LEVELS    = 3'd4,
        RUN       = 3'd5,
        ERROR     = 3'd6,
        IDLE      = 3'd7
    } state_t;

    typedef enum logic [3:0] {
        NONE                = 4'd0,
        DCC_OFF_TARGET      = 4'd1,
        DCC_TIMED_OUT       = 4'd2,
        WAIT_IDLE_TIMED_OUT = 4'd3,
        TRIM_RAIL           = 4'd4,
        TRIM_TIMED_OUT      = 4'd5,
        WAIT_DATA_TIMED_OUT = 4'd6,
        LEVELS_UNORDERED    = 4'd7,
        LEVELS_TIMED_OUT    = 4'd8,
        RUN_NO_LOCK         = 4'd9
    } cause_t;

    state_t                   current;
    state_t                   advance;
    state_t                   next;
    cause_t                   failure;
    cause_t                   raised;
    cause_t                   next_failure;
    logic [TIMER_WIDTH - 1:0] timer;
    logic                     trained;
    logic                     settled;      // in RUN for SETTLE_CYCLES or more

    function automatic logic expired(input logic [TIMER_WIDTH - 1:0] cycles, input int limit);
        return int'(cycles) >= limit;
    endfunction

    // STEP AND FAILURE OF EACH STATE
    always_comb begin
        advance = current;
        raised  = NONE;
        case (current)
            IDLE: advance = DCC;
            DCC: begin
                if (dcc_done && dcc_off_target)          raised  = DCC_OFF_TARGET;
                else if (dcc_done)                       advance = WAIT_IDLE;
                else if (expired(timer, DCC_TIMEOUT))    raised  = DCC_TIMED_OUT;
            end
            WAIT_IDLE: begin
                if (tx_idle)                                advance = TRIM;
                else if (expired(timer, WAIT_IDLE_TIMEOUT)) raised  = WAIT_IDLE_TIMED_OUT;
            end
            TRIM: begin
                if (trim_done && trim_rail)              raised  = TRIM_RAIL;
                else if (trim_done)                      advance = WAIT_DATA;
                else if (expired(timer, TRIM_TIMEOUT))   raised  = TRIM_TIMED_OUT;
            end
            WAIT_DATA: begin
                if (data_on)                                advance = LEVELS;
                else if (expired(timer, WAIT_DATA_TIMEOUT)) raised  = WAIT_DATA_TIMED_OUT;
            end
            LEVELS: begin
                if (levels_done && !levels_ordered)      raised  = LEVELS_UNORDERED;
                else if (levels_done)                    advance = RUN;
                else if (expired(timer, LEVELS_TIMEOUT)) raised  = LEVELS_TIMED_OUT;
            end
            RUN: begin
                if (!trained && expired(timer, RUN_TIMEOUT)) raised = RUN_NO_LOCK;
            end
            default: ;
        endcase
    end

    // NEXT STATE
    // CONTROL.start restarts from any state by way of IDLE, so every loop sees its run drop.
    always_comb begin
        if (start) begin
            next         = IDLE;
            next_failure = NONE;
        end else if (raised != NONE) begin
            next         = ERROR;
            next_failure = raised;
        end else begin
            next         = advance;
            next_failure = failure;
        end
    end

    // STATE REGISTER
    // The timer restarts on every state change, which makes each time-out count from the write
    // or entry that began its state.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            current  <= IDLE;
            failure  <= NONE;
            timer    <= '0;
            trained  <= 1'b0;
            settled  <= 1'b0;
            short_on <= 1'b0;
        end else begin
            current  <= next;
            failure  <= next_failure;
            timer    <= next != current ? '0 : timer + 1'b1;
            trained  <= next == RUN
                        && (trained || (current == RUN && !checker_hold && prbs_locked));
            settled  <= next == RUN && current == RUN
                        && (settled || expired(timer, SETTLE_CYCLES - 1));
            short_on <= next == WAIT_IDLE || next == TRIM;
        end
    end

    // The checker is held unlocked outside RUN and for the first SETTLE_CYCLES of RUN, until
    // words decided at the RUN thresholds arrive, so a lock always means the RUN thresholds.
    // settled stays set for the rest of RUN, so the timer's wrap does not bring the hold back.
    assign checker_hold = !settled;

    assign state = current;
    assign cause = failure;

endmodule
