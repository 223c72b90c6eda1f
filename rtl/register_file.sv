// Register port on CK125: control strobes, status, codes and their overrides.
module register_file (
    input  logic            ck125,
    input  logic            rst_n,
    input  logic            write,
    input  logic [4:0]      address,
    input  logic [7:0]      write_data,
    output logic [7:0]      read_data,

    // CONTROL strobes
    output logic            start,
    output logic            tx_idle,
    output logic            data_on,
    output logic            clear_errors,

    // Overrides
    output logic [7:0]      override,
    output logic [5:0]      dca_override,
    output logic [6:0][7:0] thr_override,

    // Read-only sources
    input  logic [2:0]      state,
    input  logic [3:0]      cause,
    input  logic            prbs_locked,
    input  logic [5:0]      dca_code,
    input  logic [6:0][7:0] thr_code,
    input  logic [15:0]     errors,
    input  logic [6:0][7:0] trim,
    input  logic [3:0][7:0] levels
);

    localparam logic [4:0] CONTROL     = 5'h00;
    localparam logic [4:0] STATUS      = 5'h01;
    localparam logic [4:0] CAUSE       = 5'h02;
    localparam logic [4:0] DCA_CODE    = 5'h03;
    localparam logic [4:0] THR_FIRST   = 5'h04;
    localparam logic [4:0] OVERRIDE    = 5'h0b;
    localparam logic [4:0] ERRORS_LO   = 5'h0c;
    localparam logic [4:0] ERRORS_HI   = 5'h0d;
    localparam logic [4:0] TRIM_FIRST  = 5'h10;
    localparam logic [4:0] LEVEL_FIRST = 5'h18;

    logic       control_write;
    logic [7:0] read_value;
    logic [7:0] errors_low;
    logic       errors_addressed;   // ERRORS_LO in the last cycle
    logic [7:0] errors_high;        // of the count taken by ERRORS_LO

    // CONTROL STROBES
    assign control_write = write && address == CONTROL;
    assign start         = control_write && write_data[0];
    assign tx_idle       = control_write && write_data[1];
    assign data_on       = control_write && write_data[2];
    assign clear_errors  = control_write && write_data[3];

    // WRITES
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            override     <= '0;
            dca_override <= 6'd32;
            thr_override <= {7{8'd128}};
        end else if (write) begin
            if (address == DCA_CODE) dca_override <= write_data[5:0];
            if (address == OVERRIDE) override     <= write_data;
            for (int k = 0; k < 7; k++) begin
                if (address == THR_FIRST + 5'(k)) thr_override[k] <= write_data;
            end
        end
    end

    // ERROR COUNT SNAPSHOT
    // The count is taken in the first cycle that ERRORS_LO is addressed. ERRORS_LO holds its low
    // byte while it stays addressed and ERRORS_HI returns its high byte, because the live count
    // can carry between the two reads.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            errors_addressed <= 1'b0;
            errors_high      <= '0;
        end else begin
            errors_addressed <= address == ERRORS_LO;
            if (address == ERRORS_LO && !errors_addressed) errors_high <= errors[15:8];
        end
    end

    // READS
    assign errors_low = errors[7:0];

    always_comb begin
        case (address)
            STATUS:    read_value = {prbs_locked, 4'd0, state};
            CAUSE:     read_value = {4'd0, cause};
            DCA_CODE:  read_value = {2'd0, dca_code};
            OVERRIDE:  read_value = override;
            ERRORS_LO: read_value = errors_low;
            ERRORS_HI: read_value = errors_high;
            default: begin
                if (address >= THR_FIRST && address <= THR_FIRST + 5'd6)
                    read_value = thr_code[3'(address - THR_FIRST)];
                else if (address >= TRIM_FIRST && address <= TRIM_FIRST + 5'd6)
                    read_value = trim[3'(address - TRIM_FIRST)];
                else if (address >= LEVEL_FIRST && address <= LEVEL_FIRST + 5'd3)
                    read_value = levels[2'(address - LEVEL_FIRST)];
                else
                    read_value = '0;
            end
        endcase
    end

    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n)                                        read_data <= '0;
        else if (!(address == ERRORS_LO && errors_addressed)) read_data <= read_value;
    end

endmodule
