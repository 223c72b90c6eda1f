// Duty-cycle search over the 6-bit DCA code on CK125.
module duty_search #(
    parameter int SAMPLES = 131072
) (
    input  logic                             ck125,
    input  logic                             rst_n,
    input  logic                             run,
    input  logic                             request,       // from the sampling clock domain
    input  logic [$clog2(SAMPLES + 1) - 1:0] count,
    output logic                             acknowledge,
    output logic [5:0]                       code,
    output logic                             done,
    output logic                             off_target
);

    localparam int WIDTH = $clog2(SAMPLES + 1);

    typedef enum logic [2:0] {IDLE, DISCARD, SEARCH, CHECK_LOW, CHECK_HIGH, FINISHED} phase_t;

    phase_t             phase;
    logic               request_synced;
    logic               arrived;
    logic [5:0]         trial_bit;
    logic [5:0]         kept;
    logic [5:0]         step_up;
    logic [5:0]         low_code;
    logic [WIDTH - 1:0] low_distance;
    logic [WIDTH - 1:0] high_distance;
    logic               high_nearer;
    logic               high_off;
    logic               low_off;

    // |count - N/2|
    function automatic logic [WIDTH - 1:0] distance(input logic [WIDTH - 1:0] ones);
        int deviation;
        deviation = int'(ones) - SAMPLES / 2;
        return WIDTH'(deviation < 0 ? -deviation : deviation);
    endfunction

    sync2 request_sync (
        .clock  (ck125),
        .rst_n  (rst_n),
        .level  (request),
        .synced (request_synced)
    );

    // count is taken on the cycle that raises acknowledge, while request still holds it
    assign arrived = request_synced && !acknowledge;

    // SEARCH STEP AND FINAL CHOICE
    assign kept          = count < WIDTH'(SAMPLES / 2) ? code : code & ~trial_bit;
    assign step_up       = code == 6'd63 ? code : code + 6'd1;
    assign high_distance = distance(count);
    assign high_nearer   = high_distance < low_distance;

    // Off target when 200 |count - N/2| > N, that is |count - N/2| > N/200 in whole samples
    assign high_off      = high_distance > WIDTH'(SAMPLES / 200);
    assign low_off       = low_distance > WIDTH'(SAMPLES / 200);

    // HANDSHAKE
    // Estimates are acknowledged in every phase to keep the counter from stalling on a stale count.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n)                           acknowledge <= 1'b0;
        else if (arrived)                     acknowledge <= 1'b1;
        else if (!request_synced)             acknowledge <= 1'b0;
    end

    // SEQUENCE
    // The first estimate after the search starts is dropped, because it may span an older code.
    always_ff @(posedge ck125 or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            code         <= 6'd32;
            trial_bit    <= 6'b100000;
            low_code     <= 6'd32;
            low_distance <= WIDTH'(SAMPLES / 2);
            done         <= 1'b0;
            off_target   <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
            done  <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    code       <= 6'd32;
                    trial_bit  <= 6'b100000;
                    off_target <= 1'b0;
                    phase      <= DISCARD;
                end
                DISCARD: if (arrived) phase <= SEARCH;
                SEARCH: begin
                    if (arrived) begin
                        if (trial_bit[0]) begin
                            code  <= kept;
                            phase <= CHECK_LOW;
                        end else begin
                            code      <= kept | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                        end
                    end
                end
                CHECK_LOW: begin
                    if (arrived) begin
                        low_code     <= code;
                        low_distance <= high_distance;
                        code         <= step_up;
                        phase        <= CHECK_HIGH;
                    end
                end
                CHECK_HIGH: begin
                    if (arrived) begin
                        if (!high_nearer) code <= low_code;
                        off_target <= high_nearer ? high_off : low_off;
                        done       <= 1'b1;
                        phase      <= FINISHED;
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
