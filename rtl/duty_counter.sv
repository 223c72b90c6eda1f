// Duty-cycle monitor counter in the sampling clock domain.
module duty_counter #(
    parameter int SAMPLES = 131072
) (
    input  logic                             ckasync,
    input  logic                             rst_n,
    input  logic                             dcm_q,
    input  logic                             acknowledge,   // from CK125
    output logic                             request,
    output logic [$clog2(SAMPLES + 1) - 1:0] count           // ones, stable while request is up
);

    localparam int WIDTH       = $clog2(SAMPLES + 1);
    localparam int TAKEN_WIDTH = $clog2(SAMPLES);
    localparam logic [TAKEN_WIDTH - 1:0] LAST = TAKEN_WIDTH'(SAMPLES - 1);

    typedef enum logic [1:0] {COUNTING, HOLDING, RELEASING} phase_t;

    phase_t                   phase;
    logic                     acknowledge_synced;
    logic [TAKEN_WIDTH - 1:0] taken;

    sync2 acknowledge_sync (
        .clock  (ckasync),
        .rst_n  (rst_n),
        .level  (acknowledge),
        .synced (acknowledge_synced)
    );

    // COUNT, HOLD, RELEASE
    // A new estimate waits for CK125 to drop its acknowledge, which comes after the DCA code
    // has moved. This keeps every estimate on one code. The count of ones itself is the
    // estimate, as it stands still until the next estimate starts.
    always_ff @(posedge ckasync or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= COUNTING;
            taken   <= '0;
            count   <= '0;
            request <= 1'b0;
        end else begin
            case (phase)
                COUNTING: begin
                    count <= count + WIDTH'(dcm_q);
                    if (taken == LAST) begin
                        request <= 1'b1;
                        phase   <= HOLDING;
                    end else begin
                        taken <= taken + 1'b1;
                    end
                end
                HOLDING: begin
                    if (acknowledge_synced) begin
                        request <= 1'b0;
                        phase   <= RELEASING;
                    end
                end
                default: begin
                    if (!acknowledge_synced) begin
                        taken <= '0;
                        count <= '0;
                        phase <= COUNTING;
                    end
                end
            endcase
        end
    end

endmodule
