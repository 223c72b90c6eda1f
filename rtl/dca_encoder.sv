// Thermometer encoder for the DCA control lines.
module dca_encoder (
    input  logic        ck125,
    input  logic        rst_n,
    input  logic [5:0]  code,
    output logic [63:0] ctl     // ctl[k] is 1 when k < code
);

    // Registered so that no leg glitches while the code changes
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            ctl <= {32'd0, 32'hffff_ffff};
        end else begin
            for (int k = 0; k < 64; k++) ctl[k] <= k < int'(code);
        end
    end

endmodule
