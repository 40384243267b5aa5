// Short counts of the gain-select logic for the mode-change figures' tests.
module sense_gain_ctrl #(
    parameter int SETTLE_CYCLES = 3,
    parameter int STARTUP_CYCLES = 6
) (
    input  logic clk,
    input  logic rst_n
);

    logic [1:0] reset_sync;
    logic [1:0] enable_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

endmodule
