`timescale 1ns / 1ps

module logic_tb;

    // The counts are read from the instance, so the bench follows the RTL's values.
    int SETTLE_CYCLES = dut.SETTLE_CYCLES;
    int STARTUP_CYCLES = dut.STARTUP_CYCLES;
    localparam int HALF_PERIOD_NS = 25;  // 20 MHz housekeeping clock
    localparam int RANDOM_CYCLES = 40000;
    localparam int REPORT_LIMIT = 40;

    logic clk = 1'b0;
    logic rst_n;
    logic gain_low_req = 1'b0;
    wire tap_high;
    wire tap_low;
    wire comp_low;
    wire gain_low;
    wire ready;

    sense_gain_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .gain_low_req(gain_low_req),
        .tap_high(tap_high),
        .tap_low(tap_low),
        .comp_low(comp_low),
        .gain_low(gain_low),
        .ready(ready)
    );

    always #(HALF_PERIOD_NS) clk = !clk;

    int failures = 0;
    int reported = 0;
    int seed = 1;

    task automatic fail(input string what);
        failures++;
        if (reported < REPORT_LIMIT) $display("FAIL at %0t: %s", $time, what);
        reported++;
    endtask

    // REFERENCE MODEL
    // The model holds the gain in force, whether a change is in its overlap clock, and the
    // numbers of the clock edges of the last break and of the reset release. Its outputs follow
    // from those alone. The reset reaches the sequence through two flip-flops, as the request does.
    int edge_number = 0;
    int edges_released = 0;
    int release_edge = 0;
    int last_break = 0;
    bit in_overlap = 1'b0;
    bit gain_in_force = 1'b0;
    bit [1:0] seen_request = 2'b00;
    bit wanted;
    logic expect_tap_high, expect_tap_low, expect_comp_low, expect_gain_low, expect_ready;

    always @(negedge rst_n) begin
        edges_released = 0;
        expect_tap_high = 1'b1;
        expect_ready = 1'b0;
    end

    always @(posedge clk) begin
        edge_number++;
        if (!rst_n || edges_released < 2) begin
            if (rst_n) edges_released++;
            release_edge = edge_number;
            last_break = edge_number - SETTLE_CYCLES;
            in_overlap = 1'b0;
            gain_in_force = 1'b0;
            seen_request = 2'b00;
        end else begin
            wanted = seen_request[1];
            seen_request = {seen_request[0], gain_low_req};
            if (in_overlap) begin
                in_overlap = 1'b0;
                gain_in_force = wanted;
                last_break = edge_number;
            end else if (wanted != gain_in_force) begin
                in_overlap = 1'b1;
            end
        end
        expect_tap_high = in_overlap || !gain_in_force;
        expect_tap_low = in_overlap || gain_in_force;
        expect_comp_low = gain_in_force;
        expect_gain_low = gain_in_force;
        expect_ready = !in_overlap && (edge_number - last_break >= SETTLE_CYCLES)
                       && (edge_number - release_edge >= STARTUP_CYCLES);
    end

    // CYCLE BY CYCLE COMPARISON
    bit comparing = 1'b0;
    int compared = 0;

    task automatic compare(input string when);
        compared++;
        if (tap_high !== expect_tap_high)
            fail($sformatf("%s: tap_high %b, model %b", when, tap_high, expect_tap_high));
        if (tap_low !== expect_tap_low)
            fail($sformatf("%s: tap_low %b, model %b", when, tap_low, expect_tap_low));
        if (comp_low !== expect_comp_low)
            fail($sformatf("%s: comp_low %b, model %b", when, comp_low, expect_comp_low));
        if (gain_low !== expect_gain_low)
            fail($sformatf("%s: gain_low %b, model %b", when, gain_low, expect_gain_low));
        if (ready !== expect_ready)
            fail($sformatf("%s: ready %b, model %b", when, ready, expect_ready));
    endtask

    // PROPERTIES
    // These read the outputs alone, with no help from the model.
    logic last_tap_high, last_tap_low, last_comp_low, last_ready;
    bit both_closed_at_last_edge = 1'b0;
    int since_switch = 0;  // clock edges since a tap last moved
    int since_release = 0;  // clock edges since rst_n rose
    int breaks_up = 0, breaks_down = 0, aborts_up = 0, aborts_down = 0, restarts = 0;

    bit primed = 1'b0;

    task automatic check_properties(input bit at_edge);
        bit both_closed;
        bit tap_moved;
        if (!primed) begin
            last_tap_high = tap_high;
            last_tap_low = tap_low;
            last_comp_low = comp_low;
            last_ready = ready;
            primed = 1'b1;
            return;
        end
        both_closed = (tap_high === 1'b1) && (tap_low === 1'b1);
        tap_moved = (tap_high !== last_tap_high) || (tap_low !== last_tap_low);
        if (at_edge) begin
            since_switch++;
            since_release = rst_n ? since_release + 1 : 0;
        end else begin
            since_release = 0;
        end
        if (tap_moved) since_switch = 0;

        if (tap_high === 1'b0 && tap_low === 1'b0) fail("both taps open");
        if (at_edge && both_closed && both_closed_at_last_edge)
            fail("both taps closed for more than one clock");
        if ((comp_low ? tap_low : tap_high) !== 1'b1) fail("the connected Cf's tap is open");
        if (comp_low !== last_comp_low) begin
            if (!(last_tap_high === 1'b1 && last_tap_low === 1'b1))
                fail("comp_low moved outside an overlap");
            else if ((last_comp_low ? tap_low : tap_high) !== 1'b0)
                fail("comp_low moved without the old tap opening");
        end
        if (at_edge && last_tap_high === 1'b1 && last_tap_low === 1'b1 && rst_n && !both_closed) begin
            if (comp_low !== last_comp_low && comp_low === 1'b1) breaks_up++;
            if (comp_low !== last_comp_low && comp_low === 1'b0) breaks_down++;
            if (comp_low === last_comp_low && comp_low === 1'b0) aborts_up++;
            if (comp_low === last_comp_low && comp_low === 1'b1) aborts_down++;
        end
        if (at_edge && both_closed && last_ready === 1'b0 && since_release > STARTUP_CYCLES + 2)
            restarts++;

        if (ready === 1'b1) begin
            if (both_closed) fail("ready high with both taps closed");
            if (tap_low !== comp_low || gain_low !== comp_low)
                fail("ready high with the taps, comp_low and gain_low disagreeing");
            if (since_switch < SETTLE_CYCLES)
                fail($sformatf("ready high %0d clocks after a switch change", since_switch));
            if (since_release < STARTUP_CYCLES)
                fail($sformatf("ready high %0d clocks after reset", since_release));
        end else if (at_edge && !both_closed && !tap_moved && since_switch >= SETTLE_CYCLES
                     && since_release >= STARTUP_CYCLES + 2) begin
            fail($sformatf("ready still low %0d clocks after the last switch change", since_switch));
        end

        if (at_edge) both_closed_at_last_edge = both_closed;
        last_tap_high = tap_high;
        last_tap_low = tap_low;
        last_comp_low = comp_low;
        last_ready = ready;
    endtask

    always @(posedge clk) begin
        #1;
        if (comparing) begin
            compare("after the edge");
            check_properties(1'b1);
        end
    end

    always @(negedge rst_n) begin
        #1;
        if (comparing) begin
            compare("at reset");
            if (tap_high !== 1'b1) fail("tap_high not set at once by reset");
            if (ready !== 1'b0) fail("ready not cleared at once by reset");
            check_properties(1'b0);
            note_reset_state();
        end
    end

    // RESETS BY STATE
    // The state in force when reset arrives, taken from the model.
    localparam int STATES = 7;
    int resets_in[STATES];

    function automatic string state_name(input int state);
        case (state)
            0: return "high";
            1: return "low";
            2: return "the overlap to low";
            3: return "the overlap to high";
            4: return "settling in low";
            5: return "settling in high";
            default: return "the start-up count";
        endcase
    endfunction

    task automatic note_reset_state();
        int state;
        if (edge_number - release_edge < STARTUP_CYCLES) state = 6;
        else if (in_overlap) state = gain_in_force ? 3 : 2;
        else if (edge_number - last_break < SETTLE_CYCLES) state = gain_in_force ? 4 : 5;
        else state = gain_in_force ? 1 : 0;
        resets_in[state]++;
    endtask

    // STIMULUS
    task automatic mid_cycle();
        @(posedge clk);
        #(3 + $unsigned($random(seed)) % 40);
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic request(input bit value);
        mid_cycle();
        gain_low_req = value;
    endtask

    task automatic wait_ready();
        int waited = 0;
        @(posedge clk);
        while (ready !== 1'b1 && waited < STARTUP_CYCLES + 100) begin
            @(posedge clk);
            waited++;
        end
        if (ready !== 1'b1) fail("ready never rose");
        edges(2);
    endtask

    task automatic reset_pulse(input int held_edges);
        mid_cycle();
        rst_n = 1'b0;
        edges(held_edges);
        mid_cycle();
        rst_n = 1'b1;
    endtask

    // A reset shorter than a clock, asserted and released between two edges.
    task automatic reset_glitch();
        @(posedge clk);
        #(5);
        rst_n = 1'b0;
        #(10 + $unsigned($random(seed)) % 25);
        rst_n = 1'b1;
    endtask

    task automatic settle_in(input bit value);
        request(value);
        wait_ready();
    endtask

    initial begin
        int k;
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;

        // POWER-UP
        edges(1);
        comparing = 1'b1;
        edges(3);
        mid_cycle();
        rst_n = 1'b1;
        wait_ready();

        // REQUEST ORDERS
        settle_in(1'b1);
        settle_in(1'b0);
        settle_in(1'b0);
        settle_in(1'b1);
        settle_in(1'b1);
        settle_in(1'b0);
        for (k = -6; k <= 1; k++) begin
            request(1'b1);
            edges(SETTLE_CYCLES + 3 + k);
            request(1'b0);
            edges(SETTLE_CYCLES + 3 + k);
            request(1'b1);
            wait_ready();
            settle_in(1'b0);
        end

        // REVERSAL AT EVERY CLOCK OF A CHANGE
        for (k = 0; k <= SETTLE_CYCLES + 4; k++) begin
            request(1'b1);
            edges(k);
            request(1'b0);
            wait_ready();
        end
        settle_in(1'b1);
        for (k = 0; k <= SETTLE_CYCLES + 4; k++) begin
            request(1'b0);
            edges(k);
            request(1'b1);
            wait_ready();
        end
        settle_in(1'b0);

        // REQUESTS FASTER THAN A CHANGE
        for (k = 1; k <= 4; k++) begin
            repeat (24) begin
                request(!gain_low_req);
                edges(k - 1);
            end
            wait_ready();
        end
        settle_in(1'b0);

        // REQUESTS DURING THE START-UP COUNT
        for (k = 0; k <= STARTUP_CYCLES + 4; k++) begin
            if (k < 8 || (k > STARTUP_CYCLES - SETTLE_CYCLES - 5 && k < STARTUP_CYCLES - SETTLE_CYCLES + 5)
                || k > STARTUP_CYCLES - 5) begin
                reset_pulse(2);
                edges(k);
                request(!gain_low_req);
                if (k % 2) begin
                    edges(k % 5);
                    request(!gain_low_req);
                end
                wait_ready();
            end
        end
        settle_in(1'b0);

        // RESET IN EVERY STATE
        for (k = 0; k < 4; k++) begin
            reset_pulse(k);
            wait_ready();
            settle_in(1'b1);
            reset_pulse(k);
            wait_ready();
        end
        for (k = 0; k <= SETTLE_CYCLES + 3; k++) begin
            settle_in(1'b0);
            request(1'b1);
            edges(2 + k);
            reset_pulse(k % 3);
            wait_ready();
            settle_in(1'b1);
            request(1'b0);
            edges(2 + k);
            reset_pulse(k % 3);
            wait_ready();
        end
        for (k = 0; k < 3; k++) begin
            reset_pulse(k);
            edges(k * 150);
            reset_pulse(1);
            wait_ready();
        end
        for (k = 0; k < 6; k++) begin
            settle_in(k % 2);
            request(!(k % 2));
            edges(k);
            reset_glitch();
            wait_ready();
        end
        reset_pulse(3);
        edges(2);
        reset_pulse(1);
        wait_ready();

        // RANDOM REQUESTS AND RESETS, FIXED SEED
        repeat (RANDOM_CYCLES) begin
            @(posedge clk);
            #(3 + $unsigned($random(seed)) % 40);
            if ($unsigned($random(seed)) % 9 == 0) gain_low_req = !gain_low_req;
            if ($unsigned($random(seed)) % 2000 == 0) begin
                rst_n = 1'b0;
                edges($unsigned($random(seed)) % 4);
                mid_cycle();
                rst_n = 1'b1;
            end
            if ($unsigned($random(seed)) % 500 == 0) edges(SETTLE_CYCLES + 5);
        end
        wait_ready();

        // COVERAGE
        for (k = 0; k < STATES; k++) begin
            $display("resets in %s: %0d", state_name(k), resets_in[k]);
            if (resets_in[k] == 0) fail($sformatf("no reset in %s", state_name(k)));
        end
        $display("breaks to low %0d, to high %0d, aborted overlaps to low %0d, to high %0d, restarts %0d",
                 breaks_up, breaks_down, aborts_up, aborts_down, restarts);
        if (breaks_up == 0 || breaks_down == 0 || aborts_up == 0 || aborts_down == 0 || restarts == 0)
            fail("a kind of change was never reached");
        $display("compared %0d samples", compared);
        if (compared < 10000) fail("too few samples compared");

        $display("failures = %0d", failures);
        if (failures != 0 && !$test$plusargs("count_only"))
            $fatal(1, "the gain-select logic differs from its reference model");
        $finish;
    end

endmodule
