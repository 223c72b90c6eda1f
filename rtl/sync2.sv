// Two-flop synchroniser for one level signal.
module sync2 (
    input  logic clock,
    input  logic rst_n,
    input  logic level,
    output logic synced
);

    logic stage;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            stage  <= 1'b0;
            synced <= 1'b0;
        end else begin
            stage  <= level;
            synced <= stage;
        end
    end

endmodule
