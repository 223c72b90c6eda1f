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

    localparam int LOCK_WIDTH = $clog2(LOCK_WORDS > UNLOCK_WORDS ? LOCK_WORDS : UNLOCK_WORDS);

    logic                    reseed;
    logic [6:0]              history;           // seed of the next prediction
    logic [31:0]             prediction;        // of the next word
    logic [6:0]              expected;          // last seven bits of this word's prediction
    logic [7:0][2:0]         wrong_ones;        // wrong bits of this word in each nibble
    logic                    matched;
    logic [6:0]              low_sum;
    logic [15:0]             next_errors;
    logic [LOCK_WIDTH - 1:0] clean_words;
    logic [LOCK_WIDTH - 1:0] errored_words;
    logic                    clean;

    // Unlocked, the next word is predicted from this word, and locked from this word's
    // prediction. Only the seven bits of a prediction that seed the next one are kept, because
    // the word is judged by its registered wrong bits.
    assign reseed  = hold || !locked;
    assign history = reseed ? word[6:0] : expected;

    prbs7_generator generator (
        .history (history),
        .bits    (prediction)
    );

    // The wrong bits are those of this word against its prediction in every cycle, reset included
    assign matched = ~|wrong_ones;

    // A zero word never counts towards lock, because an all-zero stream also satisfies the
    // recurrence.
    assign clean = matched && word != '0;

    // WRONG BITS
    // Counted a nibble at a time on the word and prediction of the next cycle, and registered
    // with them, so that the count of this word is ready as the cycle starts.
    for (genvar i = 0; i < 8; i++) begin : nibble
        always_ff @(posedge ck125 or negedge rst_n) begin
            if (!rst_n) wrong_ones[i] <= ones(EXPECTED_AT_RESET[4 * i +: 4]);
            else        wrong_ones[i] <= ones(next_word[4 * i +: 4] ^ prediction[4 * i +: 4]);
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
            expected      <= EXPECTED_AT_RESET[6:0];
            locked        <= 1'b0;
            clean_words   <= '0;
            errored_words <= '0;
        end else if (hold) begin
            expected      <= prediction[6:0];
            locked        <= 1'b0;
            clean_words   <= '0;
            errored_words <= '0;
        end else if (!locked) begin
            expected      <= prediction[6:0];
            errored_words <= '0;
            if (!clean) begin
                clean_words <= '0;
            end else if (32'(clean_words) == LOCK_WORDS - 1) begin
                clean_words <= '0;
                locked      <= 1'b1;
            end else begin
                clean_words <= clean_words + 1'b1;
            end
        end else begin
            expected <= prediction[6:0];
            if (matched) begin
                errored_words <= '0;
            end else if (32'(errored_words) == UNLOCK_WORDS - 1) begin
                errored_words <= '0;
                locked        <= 1'b0;
            end else begin
                errored_words <= errored_words + 1'b1;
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
