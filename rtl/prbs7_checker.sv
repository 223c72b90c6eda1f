// Self-synchronising PRBS7 checker on the received word stream.
module prbs7_checker #(
    parameter int LOCK_WORDS   = 4,     // clean words in a row to lock
    parameter int UNLOCK_WORDS = 4      // errored words in a row to drop lock
) (
    input  logic        ck125,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic [31:0] next_word,      // the word of the next cycle
    input  logic        hold,           // unlocked and reseeding while asserted
    input  logic        clear_errors,
    output logic        locked,
    output logic [15:0] errors
);

    // Ones in a nibble
    function automatic logic [2:0] ones(input logic [3:0] bits);
        logic [1:0] pair_a, pair_b;
        pair_a = {1'b0, bits[0]} + {1'b0, bits[1]};
        pair_b = {1'b0, bits[2]} + {1'b0, bits[3]};
        return {1'b0, pair_a} + {1'b0, pair_b};
    endfunction

    // Generator output for the all-ones history that reset leaves
    localparam logic [31:0] EXPECTED_AT_RESET = 32'h020c_28f2;

    logic        reseed;
    logic [31:0] reseeded;          // prediction from this word
    logic [31:0] continued;         // prediction from this prediction
    logic [31:0] next_expected;
    logic [31:0] expected;
    logic [7:0][2:0] wrong_ones;    // wrong bits of this word in each nibble
    logic        matched;
    logic [6:0]  low_sum;
    logic [15:0] next_errors;
    logic [2:0]  clean_words;
    logic [2:0]  errored_words;
    logic        clean;

    // The prediction is registered, rather than the history it comes from, to keep the
    // generator out of the path from the word to the error count. Both next predictions are
    // formed, and the lock state only chooses between them.
    assign reseed = hold || !locked;

    prbs7_generator from_word (
        .history (word[6:0]),
        .bits    (reseeded)
    );

    prbs7_generator from_prediction (
        .history (expected[6:0]),
        .bits    (continued)
    );

    assign next_expected = reseed ? reseeded : continued;

    assign matched = word == expected;

    // A zero word never counts towards lock, because an all-zero stream also satisfies the
    // recurrence.
    assign clean = matched && word != '0;

    // WRONG BITS
    // Counted a nibble at a time on the word and prediction of the next cycle, and registered
    // with them, so that the count of this word is ready as the cycle starts.
    for (genvar i = 0; i < 8; i++) begin : nibble
        always_ff @(posedge ck125 or negedge rst_n) begin
            if (!rst_n) wrong_ones[i] <= ones(EXPECTED_AT_RESET[4 * i +: 4]);
            else        wrong_ones[i] <= reseed ? ones(next_word[4 * i +: 4] ^ reseeded[4 * i +: 4])
                                                : ones(next_word[4 * i +: 4] ^ continued[4 * i +: 4]);
        end
    end

    // Saturating sum of the count and this word's wrong bits. The low six bits of the count and
    // the nibble counts are added as one sum, and its carry selects between the upper bits and
    // their increment, both formed from the count alone.
    assign low_sum = {1'b0, errors[5:0]} + {4'd0, wrong_ones[0]} + {4'd0, wrong_ones[1]}
                     + {4'd0, wrong_ones[2]} + {4'd0, wrong_ones[3]} + {4'd0, wrong_ones[4]}
                     + {4'd0, wrong_ones[5]} + {4'd0, wrong_ones[6]} + {4'd0, wrong_ones[7]};

    assign next_errors = !low_sum[6]     ? {errors[15:6], low_sum[5:0]}
                       : &errors[15:6] ? 16'hffff
                       :                 {errors[15:6] + 10'd1, low_sum[5:0]};

    // LOCK
    // Unlocked, the generator is reseeded from each received word and predicts the next one.
    // Locked, it runs on its own and a wrong bit counts once.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            expected      <= EXPECTED_AT_RESET;
            locked        <= 1'b0;
            clean_words   <= '0;
            errored_words <= '0;
        end else if (hold) begin
            expected      <= next_expected;
            locked        <= 1'b0;
            clean_words   <= '0;
            errored_words <= '0;
        end else if (!locked) begin
            expected      <= next_expected;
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
            expected <= next_expected;
            if (matched) begin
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
        else if (locked)       errors <= next_errors;
    end

endmodule
