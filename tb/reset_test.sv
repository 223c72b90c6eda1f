// Reset test of jacova_logic in Icarus, counting output bits that are x or z.
`timescale 1ns / 1ps

module reset_test;

    localparam int OUTPUT_BITS = 8 + 1 + 7 * 8 + 64 + 32 + 1;

    logic        rst_n = 1'b1;
    logic        ck250 = 1'b0;
    logic        ck125 = 1'b0;
    logic        ckasync = 1'b0;
    logic [3:0]  q_e_up = '0, q_e_mid = '0, q_e_lo = '0, q_e_err = '0;
    logic [3:0]  q_o_up = '0, q_o_mid = '0, q_o_lo = '0;
    logic        dcm_q = 1'b0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_address = '0;
    logic [7:0]  reg_write_data = '0;

    logic [7:0]  reg_read_data;
    logic        short_on;
    logic [7:0]  thr_e_up, thr_e_mid, thr_e_lo, thr_e_err, thr_o_up, thr_o_mid, thr_o_lo;
    logic [63:0] dca_ctl;
    logic [31:0] word;
    logic        prbs_locked;

    integer seed = 7;
    int unknown_bits = 0;
    int checked_bits = 0;

    jacova_logic dut (.*);

    // CLOCKS
    // CK250 and CK125 change in the same time step, as their rising edges coincide.
    always #2 ck250 = ~ck250;
    always #4 ck125 = ~ck125;
    always #5.309017 ckasync = ~ckasync;

    // RANDOM INPUTS
    always @(negedge ck250) begin
        {q_e_up, q_e_mid, q_e_lo, q_e_err} = 16'($random(seed));
        {q_o_up, q_o_mid, q_o_lo} = 12'($random(seed));
    end

    always @(negedge ckasync) dcm_q = 1'($random(seed));

    task automatic count_unknown(input logic [1023:0] bits, input int width);
        for (int i = 0; i < width; i++) begin
            if ($isunknown(bits[i])) unknown_bits++;
        end
        checked_bits += width;
    endtask

    task automatic check_outputs(input string moment);
        int previous;
        previous = unknown_bits;
        count_unknown({reg_read_data, short_on, thr_e_up, thr_e_mid, thr_e_lo, thr_e_err,
                       thr_o_up, thr_o_mid, thr_o_lo, dca_ctl, word, prbs_locked}, OUTPUT_BITS);
        if (unknown_bits != previous) $display("%0d unknown output bits %s", unknown_bits - previous, moment);
    endtask

    // WATCHDOG
    initial begin
        #100000;
        $fatal(1, "reset test did not finish");
    end

    initial begin
        // RESET HELD WITH THE CLOCKS RUNNING
        // Asserted after time zero, because an initial value makes no edge for the flops to see
        #1 rst_n = 1'b0;
        repeat (8) @(posedge ck125);
        #1 check_outputs("with reset asserted");

        // RELEASE
        @(negedge ck125) rst_n = 1'b1;
        repeat (8) @(posedge ck125);
        #1 check_outputs("after reset");

        // EVERY ADDRESS READ BACK
        for (int address = 0; address < 32; address++) begin
            @(negedge ck125) reg_address = 5'(address);
            @(posedge ck125) #1;
            count_unknown({1016'd0, reg_read_data}, 8);
            if ($isunknown(reg_read_data)) $display("unknown bits reading address 0x%02h", 5'(address));
        end

        if (checked_bits != 2 * OUTPUT_BITS + 32 * 8) $fatal(1, "checked %0d bits", checked_bits);
        $display("reset_checked_bits = %0d", checked_bits);
        $display("reset_unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
