// Gain select of the sense channel, switching its input taps make-before-break.
module sense_gain_ctrl #(
    // 1.6 x the channel's slowest mode change, 464 ns to the low gain (slow, 105 C, 3.6 V)
    parameter int SETTLE_CYCLES = 15,
    // the 20 us start-up limit, 1.5 x the late_iref start-up of 13.3 us from the ramp's end
    parameter int STARTUP_CYCLES = 400
) (
    input  logic clk,
    input  logic rst_n,
    input  logic gain_low_req,
    output logic tap_high,
    output logic tap_low,
    output logic comp_low,
    output logic gain_low,
    output logic ready
);

    localparam int COUNT_MAX = (STARTUP_CYCLES > SETTLE_CYCLES) ? STARTUP_CYCLES : SETTLE_CYCLES;
    localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

    logic [1:0] reset_sync;
    logic [1:0] request_sync;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_down;
    logic [COUNT_BITS-1:0] count_next;
    logic run;
    logic request;
    logic overlap;
    logic make;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    // SEQUENCE
    assign request = request_sync[1];
    assign overlap = tap_high && tap_low;
    assign make = !overlap && (request != gain_low);
    assign count_down = (count == '0) ? '0 : count - 1'b1;

    // A break loads the settle count, but never shortens what is left of the start-up count.
    assign count_next = (overlap && count_down < COUNT_BITS'(SETTLE_CYCLES))
                        ? COUNT_BITS'(SETTLE_CYCLES) : count_down;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            request_sync <= 2'b00;
            tap_high <= 1'b1;
            count <= COUNT_BITS'(STARTUP_CYCLES);
            ready <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], gain_low_req};
            if (overlap) tap_high <= !request;
            else if (make) tap_high <= 1'b1;
            count <= count_next;
            ready <= !make && (count_next == '0);
        end

    // The low tap and its Cf open on a clock while reset is held, after tap_high has closed
    // at once, so that a reset in the low gain is make-before-break as well.
    always_ff @(posedge clk)
        if (!run) begin
            tap_low <= 1'b0;
            comp_low <= 1'b0;
            gain_low <= 1'b0;
        end else if (overlap) begin
            tap_low <= request;
            comp_low <= request;
            gain_low <= request;
        end else if (make) begin
            tap_low <= 1'b1;
        end

endmodule
