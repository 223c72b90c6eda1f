// Prints the DCA encoder's 64 control lines for every code.
`timescale 1ns / 1ps

module dca_encoder_test;

    logic        ck125 = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  code = '0;
    logic [63:0] ctl;

    dca_encoder dut (.*);

    always #4 ck125 = ~ck125;

    initial begin
        #10 rst_n = 1'b1;
        $display("reset %b", ctl);
        for (int value = 0; value < 64; value++) begin
            code = 6'(value);
            @(posedge ck125);
            #1 $display("code %0d %b", value, ctl);
        end
        $finish;
    end

endmodule
