// Capture of the demux4 outputs, PAM4 decode and the 1:2 step to the 32-bit word.
module capture (
    input  logic            ck250,
    input  logic            ck125,
    input  logic            rst250_n,
    input  logic            rst125_n,
    input  logic [6:0][3:0] q,          // demux4 outputs in slicer order, q3 the oldest
    output logic [31:0]     word,
    output logic [31:0]     next_word,      // taken on CK125
    output logic [6:0][7:0] next_decisions  // per slicer, the oldest at bit 7, taken on CK125
);

    // Gray pair of one symbol from the thermometer of its three data slicers
    function automatic logic [1:0] gray_pair(input logic up, input logic mid, input logic lo);
        return {up | mid, !up && (mid || lo)};
    endfunction

    logic [6:0][3:0] captured;
    logic [6:0][3:0] held_decisions;
    logic [15:0]     half;
    logic [15:0]     held_half;

    // CAPTURE ON CK250
    always_ff @(posedge ck250 or negedge rst250_n) begin
        if (!rst250_n) captured <= '0;
        else           captured <= q;
    end

    // PAM4 DECODE
    // Each capture holds e3 o3 e2 o2 e1 o1 e0 o0 in time order.
    always_comb begin
        for (int j = 0; j < 4; j++) begin
            half[4 * j + 2 +: 2] = gray_pair(captured[0][j], captured[1][j], captured[2][j]);
            half[4 * j +: 2]     = gray_pair(captured[4][j], captured[5][j], captured[6][j]);
        end
    end

    // 1:2 AT 250 MHZ
    // The word register pairs the held half (earlier) with the half captured one CK250 cycle
    // later, because CK125 rises with every second CK250 edge.
    always_ff @(posedge ck250 or negedge rst250_n) begin
        if (!rst250_n) begin
            held_half      <= '0;
            held_decisions <= '0;
        end else begin
            held_half      <= half;
            held_decisions <= captured;
        end
    end

    // DECISIONS FOR THE SEARCHES
    // Each search counts them on CK125 into its own registers.
    for (genvar s = 0; s < 7; s++) begin : slicer
        assign next_decisions[s] = {held_decisions[s], captured[s]};
    end

    assign next_word = {held_half, half};

    // WORD REGISTER ON CK125
    always_ff @(posedge ck125 or negedge rst125_n) begin
        if (!rst125_n) begin
            word <= '0;
        end else begin
            word <= next_word;
        end
    end

endmodule
