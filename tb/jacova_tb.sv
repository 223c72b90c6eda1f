// Closed-loop bench of jacova_logic on the model's tables of one folder.
`timescale 1ns / 1ps

module jacova_tb;

    // libc exit gives the bench its own status, because $finish always exits 0
    import "DPI-C" function void exit(input int status);

    localparam int SLICERS = 7;
    localparam int ERR = 3;
    localparam int SAMPLES = 254;
    localparam int PATTERN = 127;
    localparam int WORDS_CHECKED = 1200;
    localparam int POLL_CYCLES = 8;
    localparam real GOLDEN = 0.618034;
    localparam real DCM_ESTIMATE_PCT = 0.27;
    localparam real THRESHOLD_LSB = 1.5;
    localparam real NOISE_REACH = 8.0;
    localparam int NOMINAL_STEP = 54;           // LEVELS' first pass puts the outer slicers at trim +-54 codes
    localparam int ENTRY_CYCLES = 32;           // cycles watched on either side of LEVELS' entry
    localparam int SECOND_PASS_CYCLES = 32768;  // longest wait for the second LEVELS pass

    localparam logic [4:0] CONTROL = 5'h00, STATUS = 5'h01, CAUSE = 5'h02, DCA_CODE = 5'h03;
    localparam logic [4:0] THR_CODE = 5'h04, ERRORS_LO = 5'h0C, ERRORS_HI = 5'h0D;
    localparam logic [4:0] TRIM_CODE = 5'h10, LEVEL_CODE = 5'h18;
    localparam logic [7:0] START = 8'h01, TX_IDLE = 8'h02, DATA_ON = 8'h04, CLEAR_ERRORS = 8'h08;
    localparam int DCC = 0, WAIT_IDLE = 1, TRIM = 2, WAIT_DATA = 3, LEVELS = 4, RUN = 5, ERROR = 6, IDLE = 7;

    // DUT PORTS
    logic        rst_n = 1'b0;
    logic        ck250 = 1'b1;
    logic        ck125 = 1'b1;
    logic        ckasync = 1'b0;
    logic [3:0]  q_e_up = '0, q_e_mid = '0, q_e_lo = '0, q_e_err = '0;
    logic [3:0]  q_o_up = '0, q_o_mid = '0, q_o_lo = '0;
    logic        dcm_q = 1'b0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_address = STATUS;
    logic [7:0]  reg_write_data = '0;
    logic [7:0]  reg_read_data;
    logic        short_on;
    logic [7:0]  thr_e_up, thr_e_mid, thr_e_lo, thr_e_err, thr_o_up, thr_o_mid, thr_o_lo;
    logic [63:0] dca_ctl;
    logic [31:0] word;
    logic        prbs_locked;

    jacova_logic dut (.*);

    logic [7:0] thr_code [SLICERS];
    assign thr_code[0] = thr_e_up;
    assign thr_code[1] = thr_e_mid;
    assign thr_code[2] = thr_e_lo;
    assign thr_code[3] = thr_e_err;
    assign thr_code[4] = thr_o_up;
    assign thr_code[5] = thr_o_mid;
    assign thr_code[6] = thr_o_lo;

    // SETTINGS
    string tables;
    string case_name = "train";
    string flow = "normal";
    int    expect_cause = 0;          // 0 expects RUN
    int    expect_dca = -1;
    longint unsigned seed = 64'd1;
    real   limit_ns = 40.0e6;

    // TABLES
    string slicer_name [SLICERS] = '{"e_up", "e_mid", "e_lo", "e_err", "o_up", "o_mid", "o_lo"};
    real   duty_pct [64];
    real   dac_mv [SLICERS][256];
    real   offset_mv [SLICERS];
    real   sample_mv [SAMPLES];
    int    sample_level [SAMPLES];
    real   noise_mv = -1.0;
    real   idle_mv = 0.0;
    bit    idle_given = 1'b0;

    // BENCH STATE
    bit    far_end_sending = 1'b0;
    int    wrong_symbols = 0;        // even symbols still to be sent at a neighbouring level
    real   neighbour_mv [SAMPLES];   // a value of the neighbouring level that differs in one bit
    int    state = IDLE;             // last STATUS read
    bit    status_locked;
    bit    seen [8];
    string misses = "";
    int    trace_file;
    bit    malformed_ctl;
    bit    out_of_reset;
    logic [63:0] first_malformed_ctl;

    // INPUT CHECKS
    task automatic bad_input(input string message);
        $display("jacova_tb: %s", message);
        $fflush;
        exit(2);
    endtask

    task automatic miss(input string reason);
        misses = (misses == "") ? reason : {misses, "; ", reason};
    endtask

    function automatic bit blank_or_comment(input string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#") return 1'b1;
            if (!(line[i] inside {" ", "\t", "\n", "\r"})) return 1'b0;
        end
        return 1'b1;
    endfunction

    // First four fields of a line, split on blanks
    function automatic int split(input string line, output string field [4]);
        int count = 0;
        int first = -1;
        for (int i = 0; i <= line.len(); i++) begin
            bit space = (i == line.len()) || (line[i] inside {" ", "\t", "\n", "\r"});
            if (!space && first < 0) first = i;
            if (space && first >= 0) begin
                if (count < 4) field[count] = line.substr(first, i - 1);
                count++;
                first = -1;
            end
        end
        return count;
    endfunction

    function automatic int field_count(input string line);
        int count = 0;
        bit inside_field = 1'b0;
        for (int i = 0; i < line.len(); i++) begin
            bit space = line[i] inside {" ", "\t", "\n", "\r"};
            if (!space && !inside_field) count++;
            inside_field = !space;
        end
        return count;
    endfunction

    function automatic bit is_integer(input string token);
        int first = (token.len() > 1 && token[0] inside {"-", "+"}) ? 1 : 0;
        if (token.len() == 0) return 1'b0;
        for (int i = first; i < token.len(); i++) if (!(token[i] inside {["0":"9"]})) return 1'b0;
        return 1'b1;
    endfunction

    function automatic bit is_real(input string token);
        int digits = 0;
        int points = 0;
        for (int i = 0; i < token.len(); i++) begin
            if (token[i] inside {["0":"9"]}) digits++;
            else if (token[i] == ".") points++;
            else if (!(token[i] inside {"-", "+", "e", "E"})) return 1'b0;
        end
        return digits > 0 && points <= 1;
    endfunction

    function automatic int slicer_index(input string name);
        for (int s = 0; s < SLICERS; s++) if (slicer_name[s] == name) return s;
        return -1;
    endfunction

    // TABLE READERS
    task automatic read_lines(input string file_name, input int fields, output string rows [$]);
        string path = {tables, "/", file_name};
        string line;
        int    handle = $fopen(path, "r");
        int    number = 0;
        if (handle == 0) bad_input({"cannot read ", path});
        rows = {};
        while ($fgets(line, handle) != 0) begin
            number++;
            if (blank_or_comment(line)) continue;
            while (line.len() > 0 && line[line.len() - 1] inside {"\n", "\r"}) line = line.substr(0, line.len() - 2);
            if (field_count(line) != fields)
                bad_input($sformatf("%s: line %0d does not have %0d fields", path, number, fields));
            rows.push_back(line);
        end
        $fclose(handle);
    endtask

    task automatic read_duty();
        string rows [$];
        string field [4];
        bit    duty_given [64];
        int    code;

        read_lines("duty.txt", 2, rows);
        if (rows.size() != 64) bad_input($sformatf("duty.txt has %0d records, need 64", rows.size()));
        foreach (rows[i]) begin
            void'(split(rows[i], field));
            if (!is_integer(field[0]) || !is_real(field[1])) bad_input({"duty.txt: garbled record ", rows[i]});
            code = field[0].atoi();
            if (code < 0 || code > 63 || duty_given[code]) bad_input({"duty.txt: bad or repeated code in ", rows[i]});
            duty_given[code] = 1'b1;
            duty_pct[code] = field[1].atoreal();
            if (duty_pct[code] <= 0.0 || duty_pct[code] >= 100.0) bad_input({"duty.txt: duty outside 0 to 100 in ", rows[i]});
        end
    endtask

    task automatic read_tables();
        string rows [$];
        string field [4];
        bit    given [SLICERS][256];
        bit    offset_given [SLICERS];
        int    code, slicer;

        read_duty();
        read_lines("dac.txt", 3, rows);
        if (rows.size() != SLICERS * 256) bad_input($sformatf("dac.txt has %0d records, need 1792", rows.size()));
        foreach (rows[i]) begin
            void'(split(rows[i], field));
            slicer = slicer_index(field[0]);
            if (slicer < 0 || !is_integer(field[1]) || !is_real(field[2])) bad_input({"dac.txt: garbled record ", rows[i]});
            code = field[1].atoi();
            if (code < 0 || code > 255 || given[slicer][code]) bad_input({"dac.txt: bad or repeated code in ", rows[i]});
            given[slicer][code] = 1'b1;
            dac_mv[slicer][code] = field[2].atoreal();
        end

        read_lines("offset.txt", 2, rows);
        if (rows.size() != SLICERS) bad_input($sformatf("offset.txt has %0d records, need 7", rows.size()));
        foreach (rows[i]) begin
            void'(split(rows[i], field));
            slicer = slicer_index(field[0]);
            if (slicer < 0 || !is_real(field[1]) || offset_given[slicer]) bad_input({"offset.txt: garbled or repeated record ", rows[i]});
            offset_given[slicer] = 1'b1;
            offset_mv[slicer] = field[1].atoreal();
        end

        // Levels must follow the PRBS7 PAM4 stream from the all-ones seed. TRIM alone sees no data.
        if (flow != "trim") read_samples();
        read_params();
    endtask

    task automatic read_samples();
        string rows [$];
        string field [4];
        bit    symbol_given [SAMPLES];
        logic [6:0] history;
        logic [1:0] pair;
        int    symbol, level;

        read_lines("samples.txt", 3, rows);
        if (rows.size() != SAMPLES) bad_input($sformatf("samples.txt has %0d records, need 254", rows.size()));
        foreach (rows[i]) begin
            void'(split(rows[i], field));
            if (!is_integer(field[0]) || !is_integer(field[1]) || !is_real(field[2])) bad_input({"samples.txt: garbled record ", rows[i]});
            symbol = field[0].atoi();
            if (symbol < 0 || symbol >= SAMPLES || symbol_given[symbol]) bad_input({"samples.txt: bad or repeated symbol in ", rows[i]});
            symbol_given[symbol] = 1'b1;
            sample_level[symbol] = field[1].atoi();
            sample_mv[symbol] = field[2].atoreal();
        end
        history = 7'h7F;
        for (int k = 0; k < SAMPLES; k++) begin
            for (int b = 0; b < 2; b++) begin
                pair[1 - b] = history[6] ^ history[5];
                history = {history[5:0], pair[1 - b]};
            end
            if (k == PATTERN - 1) history = 7'h7F;
            level = (pair == 2'b00) ? -3 : (pair == 2'b01) ? -1 : (pair == 2'b11) ? 1 : 3;
            if (sample_level[k] != level)
                bad_input($sformatf("samples.txt: symbol %0d has level %0d, the PRBS7 stream has %0d", k, sample_level[k], level));
        end

        // -3 and -1 (Gray 00, 01) and +1 and +3 (11, 10) differ in their second bit
        for (int k = 0; k < SAMPLES; k++) begin
            level = sample_level[k];
            neighbour_mv[k] = level_median(level == -3 ? -1 : level == -1 ? -3 : level == 1 ? 3 : 1, k % 2);
        end
    endtask

    task automatic read_params();
        string rows [$];
        string field [4];

        read_lines("params.txt", 2, rows);
        foreach (rows[i]) begin
            void'(split(rows[i], field));
            if (!is_real(field[1])) bad_input({"params.txt: garbled record ", rows[i]});
            if (field[0] == "noise_mv") noise_mv = field[1].atoreal();
            else if (field[0] == "idle_mv") begin
                idle_mv = field[1].atoreal();
                idle_given = 1'b1;
            end
        end
        if (noise_mv < 0.0 || !idle_given) bad_input("params.txt: needs noise_mv (not negative) and idle_mv");
    endtask

    // NOISE
    // splitmix64 and Box-Muller, so the sequence is the same on every machine
    longint unsigned random_state;
    bit  have_spare = 1'b0;
    real spare;

    function automatic longint unsigned next_random();
        longint unsigned z;
        random_state += 64'h9E3779B97F4A7C15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    // Polar form, two 32-bit uniforms from each 64-bit draw and no sine or cosine
    function automatic real gaussian();
        longint unsigned bits;
        real x, y, radius;
        if (have_spare) begin
            have_spare = 1'b0;
            return spare;
        end
        do begin
            bits = next_random();
            x = real'(bits >> 32) * 4.656612873077393e-10 - 1.0;
            y = real'(bits & 64'hFFFFFFFF) * 4.656612873077393e-10 - 1.0;
            radius = x * x + y * y;
        end while (radius >= 1.0 || radius == 0.0);
        radius = $sqrt(-2.0 * $ln(radius) / radius);
        spare = y * radius;
        have_spare = 1'b1;
        return x * radius;
    endfunction

    // SLICERS AND DEMUX4
    // Noise is drawn only within 8 sigma of the threshold. Beyond that a flip has a probability
    // under 1e-15, so the draw would only cost time.
    function automatic logic decide(input real input_mv, input real threshold);
        real distance = input_mv - threshold;
        if (noise_mv > 0.0 && distance < NOISE_REACH * noise_mv && distance > -NOISE_REACH * noise_mv)
            distance += noise_mv * gaussian();
        return distance > 0.0;
    endfunction

    longint symbol_count = 0;

    // Eight symbols a CK250 cycle, e3 o3 e2 o2 e1 o1 e0 o0 in time order
    function automatic void present_decisions();
        logic [3:0] e_up, e_mid, e_lo, e_err, o_up, o_mid, o_lo;
        real even_mv, odd_mv;
        real threshold [SLICERS];
        for (int s = 0; s < SLICERS; s++) threshold[s] = dac_mv[s][thr_code[s]] + offset_mv[s];
        for (int pair = 0; pair < 4; pair++) begin
            even_mv = far_end_sending ? sample_mv[int'((symbol_count + 2 * pair) % longint'(SAMPLES))] : idle_mv;
            if (far_end_sending && wrong_symbols > 0) begin
                even_mv = neighbour_mv[int'((symbol_count + 2 * pair) % longint'(SAMPLES))];
                wrong_symbols--;
            end
            odd_mv = far_end_sending ? sample_mv[int'((symbol_count + 2 * pair + 1) % longint'(SAMPLES))] : idle_mv;
            e_up[3 - pair]  = decide(even_mv, threshold[0]);
            e_mid[3 - pair] = decide(even_mv, threshold[1]);
            e_lo[3 - pair]  = decide(even_mv, threshold[2]);
            e_err[3 - pair] = decide(even_mv, threshold[3]);
            o_up[3 - pair]  = decide(odd_mv, threshold[4]);
            o_mid[3 - pair] = decide(odd_mv, threshold[5]);
            o_lo[3 - pair]  = decide(odd_mv, threshold[6]);
        end
        symbol_count += 8;
        {q_e_up, q_e_mid, q_e_lo, q_e_err} = {e_up, e_mid, e_lo, e_err};
        {q_o_up, q_o_mid, q_o_lo} = {o_up, o_mid, o_lo};
    endfunction

    // DCA CONTROL AND MONITOR
    function automatic int dca_code_of(input logic [63:0] lines);
        return $countones(lines);
    endfunction

    function automatic bit thermometer(input logic [63:0] lines);
        int count = $countones(lines);
        return count < 64 && lines == (64'd1 << count) - 64'd1;
    endfunction

    // Sample k of the monitor falls at phase frac(k * 0.618034) of the 1 ns period.
    longint sample_count = 0;

    function automatic void present_monitor();
        real phase = real'(sample_count) * GOLDEN;
        phase = phase - $floor(phase);
        dcm_q = phase < duty_pct[thermometer(dca_ctl) ? dca_code_of(dca_ctl) : 63] / 100.0;
        sample_count++;
    endfunction

    // TRACE AND DCA CONTROL CHECK
    int   traced_state = -1;
    int   traced_dca = -1;
    logic [7:0] traced_thr [SLICERS];

    function automatic void trace_codes();
        bit changed;
        if (!out_of_reset) return;
        if (!thermometer(dca_ctl) && !malformed_ctl) begin
            malformed_ctl = 1'b1;
            first_malformed_ctl = dca_ctl;
        end
        changed = state != traced_state || dca_code_of(dca_ctl) != traced_dca;
        for (int s = 0; s < SLICERS; s++) changed |= thr_code[s] != traced_thr[s];
        if (changed && trace_file != 0) begin
            traced_state = state;
            traced_dca = dca_code_of(dca_ctl);
            traced_thr = thr_code;
            $fdisplay(trace_file, "%.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, state, traced_dca,
                      thr_e_up, thr_e_mid, thr_e_lo, thr_e_err, thr_o_up, thr_o_mid, thr_o_lo);
        end
    endfunction

    // CLOCKS
    // CK250 and CK125 start high, so their rising edges coincide from 8 ns on. The demux4
    // outputs change on the CK250 falling edge and the monitor's on the CKASYNC falling edge,
    // each half a period clear of the edge that samples them. The trace is taken on the CK250
    // falling edge too, which costs no trigger of its own.
    initial forever begin
        #2 ck250 = 1'b0;
        present_decisions();
        trace_codes();
        #2 ck250 = 1'b1;
        ck125 = ~ck125;
    end

    initial forever begin
        #5.309017 ckasync = 1'b1;
        #5.309017 ckasync = 1'b0;
        present_monitor();
    end

    // REGISTER PORT
    task automatic write_register(input logic [4:0] address, input logic [7:0] data);
        @(negedge ck125);
        reg_write = 1'b1;
        reg_address = address;
        reg_write_data = data;
        @(negedge ck125);
        reg_write = 1'b0;
        reg_address = STATUS;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [7:0] data);
        @(negedge ck125);
        reg_address = address;
        @(negedge ck125);
        data = reg_read_data;
    endtask

    task automatic poll_status();
        /* verilator lint_off UNUSEDSIGNAL */
        logic [7:0] status;                 // bits 6:3 carry nothing
        /* verilator lint_on UNUSEDSIGNAL */
        read_register(STATUS, status);
        state = int'(status[2:0]);
        status_locked = status[7];
        seen[state] = 1'b1;
    endtask

    function automatic bit past_limit();
        return $realtime > limit_ns;
    endfunction

    // Polls STATUS every few cycles until the state is reached, ERROR comes, or the bench limit passes.
    task automatic wait_state(input int target);
        do begin
            #(8.0 * (POLL_CYCLES - 2));
            poll_status();
        end while (state != target && state != ERROR && !past_limit());
    endtask

    task automatic release_reset();
        repeat (4) @(negedge ck125);
        rst_n = 1'b1;
        out_of_reset = 1'b1;
        foreach (seen[i]) seen[i] = 1'b0;
    endtask

    // USER SEQUENCE
    task automatic train(input bit idle_write, input bit send_data, input bit reset_in_trim, input bit watch_entry);
        wait_state(WAIT_IDLE);
        if (state != WAIT_IDLE || !idle_write) begin
            if (state != ERROR) wait_state(ERROR);
            return;
        end
        if (!short_on) miss("short_on is low in WAIT_IDLE");
        write_register(CONTROL, TX_IDLE);

        if (reset_in_trim) begin
            wait_state(TRIM);
            if (state != TRIM) return;
            repeat (20) @(negedge ck125);
            if (!short_on) miss("TRIM ended before the reset");
            rst_n = 1'b0;
            out_of_reset = 1'b0;
            $display("jacova_tb: reset asserted in TRIM at %.1f ns", $realtime);
            release_reset();
            wait_state(WAIT_IDLE);
            if (!seen[DCC]) miss("DCC was not seen after the reset in TRIM");
            if (state != WAIT_IDLE) return;
            write_register(CONTROL, TX_IDLE);
        end

        wait_state(WAIT_DATA);
        if (state != WAIT_DATA) return;
        if (short_on) miss("short_on is high in WAIT_DATA");
        if (watch_entry) begin
            logic [7:0] waiting [SLICERS];
            logic [7:0] nominal [SLICERS];
            nominal_codes(waiting, nominal);

            // The host lets WAIT_DATA settle, so the DACs hold the codes of WAIT_DATA at the write.
            repeat (ENTRY_CYCLES) @(negedge ck125);
            far_end_sending = send_data;
            write_register(CONTROL, DATA_ON);
            check_levels_entry(waiting, nominal);
        end else begin
            far_end_sending = send_data;
            write_register(CONTROL, DATA_ON);
        end
        wait_state(RUN);
    endtask

    // RETRAIN IN LEVELS (S8)
    // The codes of WAIT_DATA and of LEVELS' first pass, from the trim codes read back. The outer
    // data slicers sit at trim +-54 codes and the middle ones at their trim in both. The error
    // slicer sits at its trim in WAIT_DATA and at the search's first code, 128, in LEVELS.
    task automatic nominal_codes(output logic [7:0] waiting [SLICERS], output logic [7:0] nominal [SLICERS]);
        int step [SLICERS] = '{NOMINAL_STEP, 0, -NOMINAL_STEP, 0, NOMINAL_STEP, 0, -NOMINAL_STEP};
        logic [7:0] trim;
        int code;
        for (int s = 0; s < SLICERS; s++) begin
            read_register(TRIM_CODE + 5'(s), trim);
            code = int'(trim) + step[s];
            waiting[s] = 8'(code < 0 ? 0 : code > 255 ? 255 : code);
            nominal[s] = s == ERR ? 8'd128 : waiting[s];
        end
    endtask

    // The DAC inputs in the first LEVELS cycles after the DATA_ON write. The write takes effect on
    // the edge that samples it, and the codes of LEVELS reach the DACs two cycles later.
    task automatic check_levels_entry(input logic [7:0] waiting [SLICERS], input logic [7:0] nominal [SLICERS]);
        bit missed = 1'b0;
        for (int cycle = 0; cycle < ENTRY_CYCLES; cycle++) begin
            for (int s = 0; s < SLICERS; s++) begin
                logic [7:0] expected = cycle < 2 ? waiting[s] : nominal[s];
                if (thr_code[s] != expected && !missed) begin
                    miss($sformatf("%s code %0d in cycle %0d after the DATA_ON write of the retrain, expected %0d",
                                   slicer_name[s], thr_code[s], cycle, expected));
                    missed = 1'b1;
                end
            end
            @(negedge ck125);
        end
        poll_status();
        if (state != LEVELS) miss($sformatf("state %0d after the first LEVELS cycles of the retrain, not LEVELS", state));
    endtask

    // A first training up to LEVELS' second pass, which begins when a data slicer leaves its
    // nominal code, and CONTROL.start a little later in it.
    task automatic start_in_second_pass();
        logic [7:0] waiting [SLICERS];
        logic [7:0] nominal [SLICERS];
        int cycles = 0;
        bit second_pass = 1'b0;
        wait_state(WAIT_IDLE);
        if (state != WAIT_IDLE) return;
        write_register(CONTROL, TX_IDLE);
        wait_state(WAIT_DATA);
        if (state != WAIT_DATA) return;
        nominal_codes(waiting, nominal);
        far_end_sending = 1'b1;
        write_register(CONTROL, DATA_ON);
        while (!second_pass && cycles < SECOND_PASS_CYCLES) begin
            @(negedge ck125);
            cycles++;
            for (int s = 0; s < SLICERS; s++) if (s != ERR && thr_code[s] != nominal[s]) second_pass = 1'b1;
        end
        if (!second_pass) begin
            miss($sformatf("no second LEVELS pass within %0d cycles", SECOND_PASS_CYCLES));
            return;
        end
        repeat (200) @(negedge ck125);
        poll_status();
        if (state != LEVELS) begin
            miss($sformatf("state %0d before the retrain, not LEVELS", state));
            return;
        end
        write_register(CONTROL, START);
        far_end_sending = 1'b0;
        $display("jacova_tb: retrain started in the second LEVELS pass at %.1f ns", $realtime);
    endtask

    // CHECKS IN RUN
    int   rtl_errors = -1;
    int   stream_errors = 0;
    int   words_seen = 0;
    bit   lock_lost = 1'b0;
    real  duty_error_pct, duty_allowed_pct;
    real  worst_threshold_lsb = 0.0;

    task automatic check_stream();
        logic [7:0] low, high;
        bit history [$];
        while (!status_locked && state == RUN && !past_limit()) poll_status();
        if (!status_locked) return;
        write_register(CONTROL, CLEAR_ERRORS);
        @(negedge ck125);
        for (int w = 0; w < WORDS_CHECKED; w++) begin
            @(negedge ck125);
            if (!prbs_locked) lock_lost = 1'b1;
            for (int b = 31; b >= 0; b--) begin
                history.push_back(word[b]);
                if (history.size() > 7) begin
                    if (history[7] != (history[1] ^ history[0])) stream_errors++;
                    void'(history.pop_front());
                end
            end
            words_seen++;
        end
        read_register(ERRORS_LO, low);
        read_register(ERRORS_HI, high);
        rtl_errors = int'({high, low});
    endtask

    // ERROR COUNT READ ACROSS A CARRY (S7)
    // Single wrong bits, one every other word so that the checker stays locked, bring the count
    // to 0x00ff. One more is timed so that the count carries to 0x0100 between the ERRORS_LO and
    // the ERRORS_HI read. The count inside the checker is looked at to prove where the carry fell.
    task automatic read_across_carry();
        logic [7:0]  low, high;
        logic [15:0] at_low, at_high;
        if (!status_locked) return;
        write_register(CONTROL, CLEAR_ERRORS);
        for (int e = 0; e < 255; e++) begin
            @(negedge ck125);
            wrong_symbols = 1;
            @(negedge ck125);
        end
        repeat (8) @(negedge ck125);
        if (dut.prbs7_checker.errors != 16'h00ff)
            miss($sformatf("the count is 0x%04h after 255 wrong bits, not 0x00ff", dut.prbs7_checker.errors));

        // A symbol sent now is counted 2.5 cycles later, between the two reads, which are timed
        // as read_register times them.
        @(negedge ck125);
        wrong_symbols = 1;
        @(negedge ck125);
        reg_address = ERRORS_LO;
        at_low = dut.prbs7_checker.errors;
        @(negedge ck125);
        low = reg_read_data;
        @(negedge ck125);
        reg_address = ERRORS_HI;
        at_high = dut.prbs7_checker.errors;
        @(negedge ck125);
        high = reg_read_data;
        $display("jacova_tb: count 0x%04h at the ERRORS_LO read, 0x%04h at the ERRORS_HI read, read 0x%02h%02h",
                 at_low, at_high, high, low);
        if (at_low != 16'h00ff || at_high != 16'h0100)
            miss($sformatf("the carry did not fall between the reads (count 0x%04h, then 0x%04h)", at_low, at_high));
        else if ({high, low} != at_low)
            miss($sformatf("ERRORS_HI and ERRORS_LO read 0x%02h%02h across the carry from 0x00ff to 0x0100", high, low));

        read_register(ERRORS_LO, low);
        read_register(ERRORS_HI, high);
        if ({high, low} != 16'h0100) miss($sformatf("the count reads 0x%02h%02h after the carry, not 0x0100", high, low));
        if (!prbs_locked) miss("lock dropped while wrong bits were sent");
    endtask

    // LEVELS finds medians, and ISI skews each level, so the median is the reference. In the tt
    // tables the -3 level's median sits 4.3 mV below its mean on phi0.
    function automatic real level_median(input int level, input int phase);
        real values [$];
        int  count;
        for (int k = phase; k < SAMPLES; k += 2)
            if (sample_level[k] == level) values.push_back(sample_mv[k]);
        values.sort();
        count = values.size();
        return (count % 2 == 1) ? values[count / 2] : 0.5 * (values[count / 2 - 1] + values[count / 2]);
    endfunction

    task automatic check_thresholds();
        int levels_below [SLICERS] = '{1, -1, -3, 0, 1, -1, -3};
        for (int s = 0; s < SLICERS; s++) begin
            real midpoint, threshold, lsb, error_lsb;
            int  code = int'(thr_code[s]);
            if (s == ERR) continue;
            midpoint = 0.5 * (level_median(levels_below[s], s / 4) + level_median(levels_below[s] + 2, s / 4));
            threshold = dac_mv[s][code] + offset_mv[s];
            lsb = (code < 255) ? dac_mv[s][code + 1] - dac_mv[s][code] : dac_mv[s][code] - dac_mv[s][code - 1];
            error_lsb = (threshold - midpoint) / lsb;
            $display("jacova_tb: %s code %0d threshold %.2f mV midpoint %.2f mV error %.2f LSB",
                     slicer_name[s], code, threshold, midpoint, error_lsb);
            if (error_lsb < 0.0) error_lsb = -error_lsb;
            if (error_lsb > worst_threshold_lsb) worst_threshold_lsb = error_lsb;
            if (error_lsb > THRESHOLD_LSB)
                miss($sformatf("%s threshold %.2f mV is %.2f LSB from its midpoint %.2f mV",
                               slicer_name[s], threshold, error_lsb, midpoint));
        end
    endtask

    // Half the duty step where the curve crosses 50 %, or at the kept code when it never does.
    task automatic check_duty(input int code);
        real step = -1.0;
        for (int c = 0; c < 63; c++)
            if (duty_pct[c] < 50.0 && duty_pct[c + 1] >= 50.0) step = duty_pct[c + 1] - duty_pct[c];
        if (step < 0.0) step = (code < 63) ? duty_pct[code + 1] - duty_pct[code] : duty_pct[code] - duty_pct[code - 1];
        duty_error_pct = duty_pct[code] - 50.0;
        if (duty_error_pct < 0.0) duty_error_pct = -duty_error_pct;
        duty_allowed_pct = 0.5 * step + DCM_ESTIMATE_PCT;
        if (duty_error_pct > duty_allowed_pct)
            miss($sformatf("duty %.3f %% at code %0d is %.3f %% off 50 %%, allowed %.3f %%",
                           duty_pct[code], code, duty_error_pct, duty_allowed_pct));
    endtask

    // RESULTS
    task automatic write_codes(input int dca, input logic [7:0] cause);
        logic [7:0] value;
        string path = {tables, "/codes.txt"};
        int codes_file = $fopen(path, "w");
        if (codes_file == 0) bad_input({"cannot write ", path});
        for (int s = 0; s < SLICERS; s++) $fdisplay(codes_file, "thr_%s_code %0d", slicer_name[s], thr_code[s]);
        $fdisplay(codes_file, "dca_code %0d", dca);
        $fdisplay(codes_file, "state %0d", state);
        $fdisplay(codes_file, "cause %0d", cause);
        for (int s = 0; s < SLICERS; s++) begin
            read_register(TRIM_CODE + 5'(s), value);
            $fdisplay(codes_file, "trim_%s %0d", slicer_name[s], value);
        end
        for (int level = 0; level < 4; level++) begin
            read_register(LEVEL_CODE + 5'(level), value);
            $fdisplay(codes_file, "level_%0d %0d", level, value);
        end
        $fclose(codes_file);
    endtask

    // END OF A CASE
    // The state and cause that a case ends in, read over the register port.
    task automatic read_end_state(output logic [7:0] status, output logic [7:0] cause);
        read_register(STATUS, status);
        state = int'(status[2:0]);
        read_register(CAUSE, cause);
        if (past_limit()) miss($sformatf("bench limit of %.0f ns reached in state %0d", limit_ns, state));
    endtask

    // The bench's last lines and its exit status.
    task automatic report_case();
        $display("time_us = %.1f", $realtime / 1000.0);
        if (misses == "") $display("case %s: PASS", case_name);
        else $display("case %s: MISS (%s)", case_name, misses);
        $fflush;
        exit(misses == "" ? 0 : 1);
    endtask

    task automatic finish_case();
        logic [7:0] value, cause;
        int dca = dca_code_of(dca_ctl);

        read_end_state(value, cause);
        if (malformed_ctl) miss($sformatf("dca_ctl %h is not a thermometer code", first_malformed_ctl));

        if (expect_cause == 0) begin
            if (state != RUN) miss($sformatf("ended in state %0d with cause %0d, not RUN", state, cause));
            else if (!prbs_locked) miss("RUN without PRBS lock");
            else begin
                if (rtl_errors != 0) miss($sformatf("PRBS error count %0d after clearing", rtl_errors));
                if (stream_errors != 0) miss($sformatf("%0d bits of the word stream break the PRBS7 recurrence", stream_errors));
                if (lock_lost) miss("lock dropped while words were checked");
                if (value[7] != 1'b1) miss("STATUS bit 7 is not set while prbs_locked is");
                if (short_on) miss("short_on is high in RUN");
                check_duty(dca);
                check_thresholds();
            end
        end else if (state != ERROR || int'(cause) != expect_cause) begin
            miss($sformatf("ended in state %0d with cause %0d, expected ERROR with cause %0d", state, cause, expect_cause));
        end
        if (expect_dca >= 0 && dca != expect_dca) miss($sformatf("kept DCA code %0d, expected %0d", dca, expect_dca));

        // Register readback against the outputs
        read_register(DCA_CODE, value);
        if (int'(value) != dca) miss($sformatf("DCA_CODE reads %0d, dca_ctl carries %0d", value, dca));
        for (int s = 0; s < SLICERS; s++) begin
            read_register(THR_CODE + 5'(s), value);
            if (value != thr_code[s]) miss($sformatf("THR register of %s reads %0d, output is %0d", slicer_name[s], value, thr_code[s]));
        end

        write_codes(dca, cause);
        $fclose(trace_file);

        $display("state = %0d", state);
        $display("cause = %0d", cause);
        $display("dca_code = %0d", dca);
        if (expect_cause == 0 && state == RUN) begin
            $display("duty_error_pct = %.3f", duty_error_pct);
            $display("threshold_error_lsb = %.2f", worst_threshold_lsb);
            $display("words_checked = %0d", words_seen);
            $display("prbs_errors = %0d", rtl_errors);
        end
        report_case();
    endtask

    // DUTY LOOP ALONE
    // The search ends when the sequencer leaves DCC, for WAIT_IDLE or for ERROR.
    task automatic finish_duty_loop();
        logic [7:0] value, cause;
        int dca = dca_code_of(dca_ctl);

        read_end_state(value, cause);
        if (malformed_ctl) miss($sformatf("dca_ctl %h is not a thermometer code", first_malformed_ctl));
        if (expect_cause == 0 && state != WAIT_IDLE)
            miss($sformatf("ended in state %0d with cause %0d, not WAIT_IDLE", state, cause));
        if (expect_cause != 0 && (state != ERROR || int'(cause) != expect_cause))
            miss($sformatf("ended in state %0d with cause %0d, expected ERROR with cause %0d", state, cause, expect_cause));
        if (expect_dca >= 0 && dca != expect_dca) miss($sformatf("kept DCA code %0d, expected %0d", dca, expect_dca));
        read_register(DCA_CODE, value);
        if (int'(value) != dca) miss($sformatf("DCA_CODE reads %0d, dca_ctl carries %0d", value, dca));
        $fclose(trace_file);

        $display("state = %0d", state);
        $display("cause = %0d", cause);
        $display("dca_code = %0d", dca);
        $display("table_duty_pct = %.3f", duty_pct[dca]);
        report_case();
    endtask

    // TRIM ALONE
    // The sequencer runs DCC and TRIM and is left waiting for "data on" with the trim codes.
    task automatic finish_trim();
        logic [7:0] value, cause;
        int dca = dca_code_of(dca_ctl);

        read_end_state(value, cause);
        if (expect_cause == 0 && state != WAIT_DATA)
            miss($sformatf("ended in state %0d with cause %0d, not WAIT_DATA", state, cause));
        if (expect_cause != 0 && (state != ERROR || int'(cause) != expect_cause))
            miss($sformatf("ended in state %0d with cause %0d, expected ERROR with cause %0d", state, cause, expect_cause));
        if (state == WAIT_DATA && short_on) miss("short_on is high in WAIT_DATA");
        write_codes(dca, cause);
        $fclose(trace_file);

        $display("state = %0d", state);
        $display("cause = %0d", cause);
        for (int s = 0; s < SLICERS; s++) begin
            read_register(TRIM_CODE + 5'(s), value);
            $display("trim_%s = %0d", slicer_name[s], value);
        end
        report_case();
    endtask

    // MAIN
    initial begin
        real limit_ms;
        if (!$value$plusargs("tables=%s", tables)) bad_input("no +tables=DIR");
        void'($value$plusargs("case=%s", case_name));
        void'($value$plusargs("flow=%s", flow));
        void'($value$plusargs("expect_cause=%d", expect_cause));
        void'($value$plusargs("expect_dca=%d", expect_dca));
        void'($value$plusargs("seed=%d", seed));
        if ($value$plusargs("limit_ms=%f", limit_ms)) limit_ns = limit_ms * 1.0e6;
        if (!(flow inside {"normal", "no_idle", "no_data", "reset_trim", "dcc", "trim", "error_carry", "retrain_levels"}))
            bad_input({"unknown +flow=", flow});
        random_state = seed;
        if (flow == "dcc") read_duty();
        else read_tables();
        trace_file = $fopen({tables, "/trace.txt"}, "w");
        if (trace_file == 0) bad_input({"cannot write ", tables, "/trace.txt"});
        $fdisplay(trace_file, "# time_ns state dca_code thr_e_up thr_e_mid thr_e_lo thr_e_err thr_o_up thr_o_mid thr_o_lo");

        release_reset();
        if (flow == "dcc") begin
            wait_state(WAIT_IDLE);
            finish_duty_loop();
        end
        if (flow == "trim") begin
            wait_state(WAIT_IDLE);
            if (state == WAIT_IDLE) begin
                write_register(CONTROL, TX_IDLE);
                wait_state(WAIT_DATA);
            end
            finish_trim();
        end
        if (flow == "retrain_levels") start_in_second_pass();
        train(flow != "no_idle", flow != "no_data", flow == "reset_trim", flow == "retrain_levels");
        if (state == RUN) check_stream();
        if (state == RUN && flow == "error_carry") read_across_carry();
        finish_case();
    end

endmodule
