// Self-synchronising PRBS7 checker on the received word stream.
module prbs7_checker #(
    parameter int LOCK_WORDS   = 4,     // clean words in a row to lock
    parameter int UNLOCK_WORDS = 4      // errored words in a row to drop lock
) (
    input  logic        ck125,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic        hold,           // unlocked and reseeding while asserted
    input  logic        clear_errors,
    output logic        locked,
    output logic [15:0] errors
);

    function automatic logic [5:0] ones(input logic [31:0] bits);
        logic [5:0] total;
        total = '0;
        for (int i = 0; i < 32; i++) total = total + {5'd0, bits[i]};
        return total;
    endfunction

    logic [6:0]  history;
    logic [31:0] expected;
    logic [5:0]  mismatches;
    logic [16:0] sum;
    logic [2:0]  clean_words;
    logic [2:0]  errored_words;
    logic        clean;

    prbs7_generator generator (
        .history (history),
        .bits    (expected)
    );

    assign mismatches = ones(word ^ expected);
    assign sum        = {1'b0, errors} + {11'd0, mismatches};

    // A zero word never counts towards lock, because an all-zero stream also satisfies the
    // recurrence.
    assign clean = mismatches == 0 && word != '0;

    // LOCK
    // Unlocked, the generator is reseeded from each received word and predicts the next one.
    // Locked, it runs on its own and a wrong bit counts once.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            history       <= '1;
            locked        <= 1'b0;
            clean_words   <= '0;
            errored_words <= '0;
        end else if (hold) begin
            history       <= word[6:0];
            locked        <= 1'b0;
            clean_words   <= '0;
            errored_words <= '0;
        end else if (!locked) begin
            history       <= word[6:0];
            errored_words <= '0;
            if (!clean) begin
                clean_words <= '0;
            end else if (32'(clean_words) == LOCK_WORDS - 1) begin
                clean_words <= '0;
                locked      <= 1'b1;
            end else begin
                clean_words <= clean_words + 3'd1;
            end
        end else begin
            history <= expected[6:0];
            if (mismatches == 0) begin
                errored_words <= '0;
            end else if (32'(errored_words) == UNLOCK_WORDS - 1) begin
                errored_words <= '0;
                locked        <= 1'b0;
            end else begin
                errored_words <= errored_words + 3'd1;
            end
        end
    end

    // ERROR COUNT
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n)            errors <= '0;
        else if (clear_errors) errors <= '0;
        else if (locked)       errors <= sum[16] ? 16'hffff : sum[15:0];
    end

endmodule
