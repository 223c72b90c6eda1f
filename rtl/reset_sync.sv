// Reset synchroniser, asserted at once and released on the second clock edge.
module reset_sync (
    input  logic clock,
    input  logic rst_n,
    output logic synced_n
);

    logic stage_n;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            stage_n  <= 1'b0;
            synced_n <= 1'b0;
        end else begin
            stage_n  <= 1'b1;
            synced_n <= stage_n;
        end
    end

endmodule
