`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int HALF_PERIOD_NS = 25;  // 20 MHz housekeeping clock
    localparam int HELD_EDGES = 3;
    int STARTUP_LIMIT = dut.STARTUP_CYCLES + 100;  // clock edges allowed for ready after release
    localparam int SCENARIOS = 14;
    localparam int SUPPLY_RETURN_EDGES = 20;  // after a release with supply_good low

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic gain_low_req = 1'bx;
    logic enable_req = 1'bx;
    logic supply_good = 1'bx;
    wire tap_high;
    wire tap_low;
    wire comp_low;
    wire gain_low;
    wire power_on;
    wire ready;

    sense_gain_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .gain_low_req(gain_low_req),
        .enable_req(enable_req),
        .supply_good(supply_good),
        .tap_high(tap_high),
        .tap_low(tap_low),
        .comp_low(comp_low),
        .gain_low(gain_low),
        .power_on(power_on),
        .ready(ready)
    );

    always #(HALF_PERIOD_NS) clk = !clk;

    bit [5:0] unknown;  // tap_high, tap_low, comp_low, gain_low, power_on, ready
    int unknown_outputs = 0;
    bit could_not_run = 1'b0;

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic check(input bit [5:0] outputs, input string when);
        bit [5:0] seen;
        seen = {!known(tap_high), !known(tap_low), !known(comp_low), !known(gain_low), !known(power_on),
                !known(ready)};
        seen &= outputs;
        if (seen != 0 && (seen & ~unknown) != 0)
            $display("  unknown %b (tap_high tap_low comp_low gain_low power_on ready) %s at %0t",
                     seen, when, $time);
        unknown |= seen;
    endtask

    function automatic string scenario_name(input int scenario);
        case (scenario)
            0: return "from power-up";
            1: return "in the high gain";
            2: return "in the low gain";
            3: return "in the overlap to low";
            4: return "in the overlap to high";
            5: return "settling in low";
            6: return "settling in high";
            7: return "during the start-up count";
            8: return "in the shut-down clock";
            9: return "in power-down";
            10: return "in a gain change in power-down";
            11: return "powered down by supply_good";
            12: return "in the clock after a loss of supply_good";
            default: return "during the start-up count after supply_good returned";
        endcase
    endfunction

    // supply_good while reset is held, each of unknown, low and high in turn
    function automatic logic supply_at_reset(input int scenario);
        case (scenario % 3)
            0: return 1'bx;
            1: return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    // edge at which power_on last fell, to find the clock after a loss of supply_good
    int edges_seen = 0;
    int power_fell_edge = -1;
    logic power_before = 1'b0;

    always @(posedge clk) begin
        #1;
        edges_seen++;
        if (power_before === 1'b1 && power_on === 1'b0) power_fell_edge = edges_seen;
        power_before = power_on;
    end

    task automatic mid_cycle();
        @(posedge clk);
        #(20);
    endtask

    task automatic wait_for(input int scenario);
        int waited = 0;
        while (!in_state(scenario) && waited < STARTUP_LIMIT) begin
            @(posedge clk);
            #1;
            waited++;
        end
    endtask

    task automatic request(input bit low);
        mid_cycle();
        gain_low_req = low;
    endtask

    task automatic enable(input bit value);
        mid_cycle();
        enable_req = value;
    endtask

    task automatic supply(input bit value);
        mid_cycle();
        supply_good = value;
    endtask

    task automatic reach(input int scenario);
        case (scenario)
            0: repeat (3) @(posedge clk);
            1, 2: begin
                request(scenario == 2);
                wait_for(scenario);
            end
            3, 4, 5, 6: begin
                request(scenario == 4 || scenario == 6);
                wait_for(scenario == 4 || scenario == 6 ? 2 : 1);
                request(scenario == 3 || scenario == 5);
                wait_for(scenario);
            end
            7: begin
                rst_n = 1'b0;
                mid_cycle();
                rst_n = 1'b1;
                repeat (100) @(posedge clk);
            end
            8, 9: begin
                enable(1'b0);
                wait_for(scenario);
            end
            10: begin
                enable(1'b0);
                wait_for(9);
                request(1'b1);
                wait_for(scenario);
            end
            11: begin
                supply(1'b0);
                repeat (6) @(posedge clk);
            end
            12: begin
                supply(1'b0);
                wait_for(9);
            end
            default: begin
                supply(1'b0);
                wait_for(9);
                repeat (4) @(posedge clk);
                supply(1'b1);
                repeat (100) @(posedge clk);
            end
        endcase
        @(negedge clk);
    endtask

    function automatic bit in_state(input int scenario);
        case (scenario)
            0: return !known(tap_high) && !known(tap_low) && !known(ready);
            1: return ready === 1'b1 && tap_high === 1'b1 && tap_low === 1'b0;
            2: return ready === 1'b1 && tap_high === 1'b0 && tap_low === 1'b1;
            3: return tap_high === 1'b1 && tap_low === 1'b1 && comp_low === 1'b0;
            4: return tap_high === 1'b1 && tap_low === 1'b1 && comp_low === 1'b1;
            5: return ready === 1'b0 && tap_high === 1'b0 && tap_low === 1'b1;
            6: return ready === 1'b0 && tap_high === 1'b1 && tap_low === 1'b0 && comp_low === 1'b0;
            7: return ready === 1'b0 && power_on === 1'b1 && tap_high === 1'b1 && tap_low === 1'b0;
            8: return ready === 1'b0 && power_on === 1'b1 && enable_req === 1'b0;
            9: return power_on === 1'b0 && ready === 1'b0;
            10: return power_on === 1'b0 && tap_high === 1'b1 && tap_low === 1'b1;
            11: return power_on === 1'b0 && ready === 1'b0 && enable_req === 1'b1
                       && supply_good === 1'b0;
            12: return power_on === 1'b0 && enable_req === 1'b1 && supply_good === 1'b0
                       && power_fell_edge == edges_seen;
            default: return ready === 1'b0 && power_on === 1'b1 && supply_good === 1'b1;
        endcase
    endfunction

    initial begin
        $timeformat(-9, 0, " ns", 0);
        for (int scenario = 0; scenario < SCENARIOS; scenario++) begin
            reach(scenario);
            if (!in_state(scenario)) begin
                $display("reset %s: the state was not reached", scenario_name(scenario));
                could_not_run = 1'b1;
            end
            unknown = '0;

            // ASSERTED
            rst_n = 1'b0;
            if (scenario > 0) supply_good = supply_at_reset(scenario);
            #1 check(6'b100011, "at once");
            @(posedge clk);
            #1 check(6'b111111, "after the first edge");
            repeat (HELD_EDGES - 1) begin
                @(posedge clk);
                #1 check(6'b111111, "while held");
            end

            // RELEASED
            // supply_good unknown or low at reset is released low and rises some clocks later.
            mid_cycle();
            gain_low_req = 1'b0;
            enable_req = 1'b1;
            supply_good = supply_at_reset(scenario) === 1'b1;
            rst_n = 1'b1;
            #1 check(6'b111111, "at release");
            if (supply_good !== 1'b1) begin
                repeat (SUPPLY_RETURN_EDGES) begin
                    @(posedge clk);
                    #1 check(6'b111111, "after release");
                end
                supply_good = 1'b1;
            end
            for (int edge_count = 0; edge_count < STARTUP_LIMIT && ready !== 1'b1; edge_count++) begin
                @(posedge clk);
                #1 check(6'b111111, "after release");
            end
            if (ready !== 1'b1) begin
                $display("reset %s: ready never rose", scenario_name(scenario));
                could_not_run = 1'b1;
            end
            repeat (4) begin
                @(posedge clk);
                #1 check(6'b111111, "after ready");
            end

            $display("reset %s, supply_good %b: %0d unknown outputs", scenario_name(scenario),
                     scenario ? supply_at_reset(scenario) : 1'bx, $countones(unknown));
            unknown_outputs += $countones(unknown);
        end

        if (could_not_run) $fatal(1, "the reset test could not reach every state");
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0 && !$test$plusargs("count_only"))
            $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
