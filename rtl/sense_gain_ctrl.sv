// Gain select and power-down of the sense channel, switching its input taps make-before-break.
module sense_gain_ctrl #(
    // 1.55 x the channel's slowest mode change, 420 ns to the low gain (slow, 105 C, 3.0 V)
    parameter int SETTLE_CYCLES = 13,
    // Counted from power_on. The wake with iref 10 us late (12.75 us with its common mode) with
    // 50% margin needs at least 383. ready follows the later rise of enable_req and supply_good
    // by at most STARTUP_CYCLES + 4 clocks, the last when the request returns after one low
    // sample and cuts a shut-down short (two synchroniser flip-flops, ready and power_on falling,
    // power_on rising). At most 396 therefore keeps the 20 us start-up limit.
    parameter int STARTUP_CYCLES = 390
) (
    input  logic clk,
    input  logic rst_n,
    input  logic gain_low_req,
    input  logic enable_req,
    input  logic supply_good,  // the radio's power-good of vdd
    output logic tap_high,
    output logic tap_low,
    output logic comp_low,
    output logic gain_low,
    output logic power_on,
    output logic ready
);

    localparam int COUNT_MAX = (STARTUP_CYCLES > SETTLE_CYCLES) ? STARTUP_CYCLES : SETTLE_CYCLES;
    localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

    logic [1:0] reset_sync;
    logic [1:0] request_sync;
    logic [1:0] enable_sync;
    logic [1:0] supply_sync;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_down;
    logic [COUNT_BITS-1:0] count_load;
    logic [COUNT_BITS-1:0] count_next;
    logic run;
    logic request;
    logic enable;
    logic overlap;
    logic make;
    logic power_up;
    logic stopping;  // ready has fallen for a power-down, power_on falls at the next clock

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    // SEQUENCE
    assign request = request_sync[1];
    // A loss of vdd is a power-down request, so each return of supply_good restarts the
    // power-up with its full start-up count.
    assign enable = enable_sync[1] && supply_sync[1];
    assign overlap = tap_high && tap_low;
    assign make = !overlap && (request != gain_low);
    assign power_up = enable && !power_on;
    assign count_down = (count == '0) ? '0 : count - 1'b1;

    // A power-up loads the start-up count and a break the settle count, but neither shortens
    // what is left of the other.
    assign count_load = power_up ? COUNT_BITS'(STARTUP_CYCLES)
                        : overlap ? COUNT_BITS'(SETTLE_CYCLES) : '0;
    assign count_next = (count_down < count_load) ? count_load : count_down;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            request_sync <= 2'b00;
            enable_sync <= 2'b00;
            supply_sync <= 2'b00;
            tap_high <= 1'b1;
            count <= '0;
            stopping <= 1'b0;
            power_on <= 1'b0;
            ready <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], gain_low_req};
            enable_sync <= {enable_sync[0], enable_req};
            supply_sync <= {supply_sync[0], supply_good};
            if (overlap) tap_high <= !request;
            else if (make) tap_high <= 1'b1;
            count <= count_next;

            // A shut-down once begun runs to power_on falling, so a request that returns
            // meanwhile waits for the next power_on rise and its full start-up count. A loss
            // of supply_good takes power_on low with ready, since vdd is already leaving.
            stopping <= power_on && !enable && !stopping;
            if (stopping || !supply_sync[1]) power_on <= 1'b0;
            else if (enable) power_on <= 1'b1;
            ready <= power_on && enable && !stopping && !make && (count_next == '0);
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
