// Replays a lane run's demux4 outputs and clock edges into the word capture and logs its output.
`timescale 1ps / 1ps

module latency_tb;

    localparam int CK250 = 28;
    localparam int CK125 = 29;

    logic            ck250 = 1'b0;
    logic            ck125 = 1'b0;
    logic            rst250_n = 1'b1;
    logic            rst125_n = 1'b1;
    logic [27:0]     lines = '0;
    logic [6:0][3:0] q;
    logic [31:0]     word;
    logic [31:0]     next_word;
    logic [6:0][7:0] next_decisions;

    assign q = lines;

    capture dut (.*);

    string stimulus_path;
    string log_path;
    int    stimulus;
    int    log_file;

    // OUTPUT LOG
    // $fstrobe prints after the nonblocking updates of the same edge.
    always @(posedge ck250) $fstrobe(log_file, "capture %0d %h", $time, dut.half);
    always @(posedge ck125) $fstrobe(log_file, "word %0d %h", $time, word);

    // REPLAY
    // Lines are `time_ps line value`: lines 0 to 27 are q[slicer][bit] at index 4 * slicer + bit,
    // 28 is CK250 and 29 is CK125. The start line sets every q line at time 0, and the reset
    // pulse ends at 2 ps, so events start later than that.
    initial begin
        longint time_ps;
        int     line;
        int     value;
        int     fields;
        logic [27:0] start;

        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("log=%s", log_path))
            $fatal(1, "latency_tb: needs +stimulus=FILE and +log=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "latency_tb: cannot read %s", stimulus_path);
        log_file = $fopen(log_path, "w");
        if (log_file == 0) $fatal(1, "latency_tb: cannot write %s", log_path);

        if ($fscanf(stimulus, "start %h\n", start) != 1) $fatal(1, "latency_tb: no start line");
        lines = start;

        // RESET PULSE
        #1 {rst250_n, rst125_n} = 2'b00;
        #1 {rst250_n, rst125_n} = 2'b11;

        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%d %d %d\n", time_ps, line, value);
            if (fields != 3) $fatal(1, "latency_tb: malformed line after %0d ps", $time);
            if (time_ps < $time) $fatal(1, "latency_tb: time goes back at %0d ps", time_ps);
            if (line < 0 || line > CK125 || value < 0 || value > 1)
                $fatal(1, "latency_tb: bad event %0d %0d at %0d ps", line, value, time_ps);
            #(time_ps - $time);
            case (line)
                CK250:   ck250 = value[0];
                CK125:   ck125 = value[0];
                default: lines[line] = value[0];
            endcase
        end

        #1 $fdisplay(log_file, "end %0d", $time);
        $fclose(log_file);
        $finish;
    end

endmodule
