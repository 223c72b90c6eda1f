// Sequencer alone in RUN past the wrap of its timer, watching the checker's hold.
`timescale 1ns / 1ps

module sequencer_test;

    localparam int     SETTLE_CYCLES = 8;                  // the sequencer's default
    localparam int     RUN = 5;
    localparam int     STEP_LIMIT = 64;                    // cycles allowed to reach RUN
    localparam int     PRINTED = 10;                       // misses printed in full

    logic       ck125 = 1'b0, rst_n = 1'b0;
    logic       start = 1'b0, tx_idle = 1'b0, data_on = 1'b0, dcc_done = 1'b0, dcc_off_target = 1'b0;
    logic       trim_done = 1'b0, trim_rail = 1'b0, levels_done = 1'b0, levels_ordered = 1'b0;
    logic       prbs_locked = 1'b0;
    logic [2:0] state;
    logic [3:0] cause;
    logic       short_on;
    logic       checker_hold;

    sequencer dut (.*);

    // Past the wrap of the timer, whatever its width
    longint run_cycles = (64'd1 << $bits(dut.timer)) + 1024;

    always #4 ck125 = ~ck125;

    int misses = 0;
    int steps = 0;

    function automatic void miss(input string text);
        if (misses < PRINTED) $display("miss: %s", text);
        misses++;
    endfunction

    initial begin
        repeat (2) @(negedge ck125);
        rst_n = 1'b1;
        // Every step's condition is met at once, and the far end is a clean PRBS stream.
        {dcc_done, tx_idle, trim_done, data_on, levels_done, levels_ordered, prbs_locked} = '1;

        // The hold must be high in every state before RUN, then in RUN's first SETTLE_CYCLES only.
        @(negedge ck125);
        while (int'(state) != RUN && steps < STEP_LIMIT) begin
            if (!checker_hold) miss($sformatf("checker hold low in state %0d", state));
            @(negedge ck125);
            steps++;
        end
        if (int'(state) != RUN) begin
            miss($sformatf("in state %0d with cause %0d after %0d cycles, not RUN", state, cause, steps));
        end else begin
            // Each pass looks at RUN's cycle k, half a period after the edge that began it.
            for (longint k = 0; k < run_cycles; k++) begin
                if (int'(state) != RUN) begin
                    miss($sformatf("left RUN for state %0d with cause %0d in its cycle %0d", state, cause, k));
                    break;
                end
                if (checker_hold != (k < longint'(SETTLE_CYCLES)))
                    miss($sformatf("checker hold %0b in RUN's cycle %0d", checker_hold, k));
                @(negedge ck125);
            end
        end
        $display("run_cycles = %0d", run_cycles);
        $display("sequencer_misses = %0d", misses);
        if (misses != 0) $fatal(1, "sequencer test: %0d misses", misses);
        $finish;
    end

endmodule
