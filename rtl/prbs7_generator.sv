// PRBS7 generator (x^7 + x^6 + 1) advancing 32 bits a cycle.
module prbs7_generator (
    input  logic [6:0]  history,   // last seven bits, the newest at bit 0
    output logic [31:0] bits       // next 32 bits, the earliest at bit 31
);

    // b[n] = b[n-6] ^ b[n-7], with time running towards bit 0
    function automatic logic [31:0] extend(input logic [6:0] seed);
        logic [38:0] stream;
        stream = {seed, 32'd0};
        for (int i = 31; i >= 0; i--) stream[i] = stream[i + 6] ^ stream[i + 7];
        return stream[31:0];
    endfunction

    assign bits = extend(history);

endmodule
