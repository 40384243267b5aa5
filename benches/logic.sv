`timescale 1ns / 1ps

module logic_tb;

    // The counts are read from the instance, so the bench follows the RTL's values.
    int SETTLE_CYCLES = dut.SETTLE_CYCLES;
    int STARTUP_CYCLES = dut.STARTUP_CYCLES;
    localparam int HALF_PERIOD_NS = 25;  // 20 MHz housekeeping clock
    localparam int RANDOM_CYCLES = 80000;
    localparam int REPORT_LIMIT = 40;

    logic clk = 1'b0;
    logic rst_n;
    logic gain_low_req = 1'b0;
    logic enable_req = 1'b0;
    logic supply_good = 1'b1;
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

    int failures = 0;
    int reported = 0;
    int seed = 1;

    task automatic fail(input string what);
        failures++;
        if (reported < REPORT_LIMIT) $display("FAIL at %0t: %s", $time, what);
        reported++;
    endtask

    // STATES
    // Resets and the logic's view of enable_req and supply_good are counted in each state of
    // the model.
    localparam int STATES = 11;
    localparam int HIGH = 0, LOW = 1, OVERLAP_TO_LOW = 2, OVERLAP_TO_HIGH = 3, SETTLING_LOW = 4,
                   SETTLING_HIGH = 5, STARTING = 6, STOPPING = 7, POWERED_DOWN = 8,
                   CHANGING_POWERED_DOWN = 9, SUPPLY_LOST = 10;

    function automatic string state_name(input int state);
        case (state)
            HIGH: return "high";
            LOW: return "low";
            OVERLAP_TO_LOW: return "the overlap to low";
            OVERLAP_TO_HIGH: return "the overlap to high";
            SETTLING_LOW: return "settling in low";
            SETTLING_HIGH: return "settling in high";
            STARTING: return "the start-up count";
            STOPPING: return "the shut-down clock";
            POWERED_DOWN: return "power-down";
            CHANGING_POWERED_DOWN: return "a gain change in power-down";
            default: return "the clock after a loss of supply_good";
        endcase
    endfunction

    // REFERENCE MODEL
    // The model holds the gain in force, whether a change is in its overlap clock, the power
    // state, and the numbers of the clock edges of the last break and of the last power-up.
    // Its outputs follow from those alone. The reset, both requests and supply_good reach the
    // sequence through two flip-flops. A request to power down lowers ready one clock before
    // power_on, while a loss of supply_good lowers both at once and holds power_on low for
    // the next clock.
    localparam int OFF = 0, ON = 1, SHUTTING_DOWN = 2, HELD = 3;
    int edge_number = 0;
    int edges_released = 0;
    int power_up_edge = 0;
    int last_break = 0;
    int power = OFF;
    bit in_overlap = 1'b0;
    bit gain_in_force = 1'b0;
    bit requested = 1'b0;
    bit supplied = 1'b0;
    bit enabled;
    bit [1:0] seen_request = 2'b00;
    bit [1:0] seen_enable = 2'b00;
    bit [1:0] seen_supply = 2'b00;
    bit wanted;
    bit was_requested;
    bit was_supplied;
    int state_before;
    int rises_in[STATES];
    int falls_in[STATES];
    int supply_rises_in[STATES][2];  // by enable_req as the sequence sees it in that clock
    int supply_falls_in[STATES][2];
    int supply_run = 0;  // samples since the sequence last saw supply_good change
    int supply_lows_of_one = 0, supply_highs_of_one = 0;
    logic expect_tap_high, expect_tap_low, expect_comp_low, expect_gain_low, expect_power_on;
    logic expect_ready;

    function automatic int model_state();
        if (power == HELD) return SUPPLY_LOST;
        if (power == SHUTTING_DOWN) return STOPPING;
        if (power == OFF)
            return (in_overlap || edge_number - last_break < SETTLE_CYCLES) ? CHANGING_POWERED_DOWN
                                                                            : POWERED_DOWN;
        if (edge_number - power_up_edge < STARTUP_CYCLES) return STARTING;
        if (in_overlap) return gain_in_force ? OVERLAP_TO_HIGH : OVERLAP_TO_LOW;
        if (edge_number - last_break < SETTLE_CYCLES) return gain_in_force ? SETTLING_LOW : SETTLING_HIGH;
        return gain_in_force ? LOW : HIGH;
    endfunction

    always @(negedge rst_n) begin
        edges_released = 0;
        expect_tap_high = 1'b1;
        expect_power_on = 1'b0;
        expect_ready = 1'b0;
    end

    always @(posedge clk) begin
        state_before = model_state();
        edge_number++;
        if (!rst_n || edges_released < 2) begin
            if (rst_n) edges_released++;
            power_up_edge = edge_number - STARTUP_CYCLES;
            last_break = edge_number - SETTLE_CYCLES;
            power = OFF;
            in_overlap = 1'b0;
            gain_in_force = 1'b0;
            requested = 1'b0;
            supplied = 1'b0;
            seen_request = 2'b00;
            seen_enable = 2'b00;
            seen_supply = 2'b00;
            supply_run = 0;
        end else begin
            wanted = seen_request[1];
            seen_request = {seen_request[0], gain_low_req};
            was_requested = requested;
            requested = seen_enable[1];
            seen_enable = {seen_enable[0], enable_req};
            was_supplied = supplied;
            supplied = seen_supply[1];
            seen_supply = {seen_supply[0], supply_good};
            enabled = requested && supplied;
            if (requested && !was_requested) rises_in[state_before]++;
            if (!requested && was_requested) falls_in[state_before]++;
            if (supplied != was_supplied) begin
                if (supplied) supply_rises_in[state_before][requested]++;
                else supply_falls_in[state_before][requested]++;
                if (supply_run == 1 && supplied) supply_lows_of_one++;
                if (supply_run == 1 && !supplied) supply_highs_of_one++;
                supply_run = 0;
            end
            supply_run++;

            if (in_overlap) begin
                in_overlap = 1'b0;
                gain_in_force = wanted;
                last_break = edge_number;
            end else if (wanted != gain_in_force) begin
                in_overlap = 1'b1;
            end

            // A shut-down, once begun, takes power_on low even if the request returns.
            case (power)
                OFF: if (enabled) begin
                    power = ON;
                    power_up_edge = edge_number;
                end
                ON: if (!enabled) power = supplied ? SHUTTING_DOWN : HELD;
                default: power = OFF;
            endcase
        end
        expect_tap_high = in_overlap || !gain_in_force;
        expect_tap_low = in_overlap || gain_in_force;
        expect_comp_low = gain_in_force;
        expect_gain_low = gain_in_force;
        expect_power_on = power == ON || power == SHUTTING_DOWN;
        expect_ready = power == ON && !in_overlap && (edge_number - last_break >= SETTLE_CYCLES)
                       && (edge_number - power_up_edge >= STARTUP_CYCLES);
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
        if (power_on !== expect_power_on)
            fail($sformatf("%s: power_on %b, model %b", when, power_on, expect_power_on));
        if (ready !== expect_ready)
            fail($sformatf("%s: ready %b, model %b", when, ready, expect_ready));
    endtask

    // PROPERTIES
    // These read the outputs and the inputs alone, with no help from the model. A request
    // is sampled into the first flip-flop at edge k, so the sequence acts on it at edge k + 2.
    localparam int SUPPLY_FALL_CLOCKS = 3;  // ready is low this long after supply_good falls
    logic last_tap_high, last_tap_low, last_comp_low, last_power_on, last_ready;
    bit [3:0] enable_samples = 4'b0000;  // enable_req at the last four edges, the latest in bit 0
    bit [3:0] supply_samples = 4'b0000;  // the same for supply_good
    realtime supply_fell = -1.0;  // time of the last fall of supply_good, negative while high
    bit supply_cut = 1'b0;  // power_on was lost to supply_good since ready last rose
    bit cut_in_count = 1'b0;  // and the loss came during a start-up count
    int supply_restarts = 0, restarts_after_cut_in_count = 0;
    bit both_closed_at_last_edge = 1'b0;
    int since_switch = 0;  // clock edges since a tap last moved
    int since_release = 0;  // clock edges since rst_n rose
    int since_power_on = 0;  // clock edges since power_on rose
    int breaks_up = 0, breaks_down = 0, aborts_up = 0, aborts_down = 0, restarts = 0;

    bit primed = 1'b0;

    task automatic check_properties(input bit at_edge);
        bit both_closed;
        bit tap_moved;
        bit power_rose;
        bit power_fell;
        if (!primed) begin
            last_tap_high = tap_high;
            last_tap_low = tap_low;
            last_comp_low = comp_low;
            last_power_on = power_on;
            last_ready = ready;
            primed = 1'b1;
            return;
        end
        both_closed = (tap_high === 1'b1) && (tap_low === 1'b1);
        tap_moved = (tap_high !== last_tap_high) || (tap_low !== last_tap_low);
        power_rose = (power_on === 1'b1) && (last_power_on !== 1'b1);
        power_fell = (power_on === 1'b0) && (last_power_on === 1'b1);
        if (at_edge) begin
            since_switch++;
            since_release = rst_n ? since_release + 1 : 0;
            since_power_on++;
            enable_samples = {enable_samples[2:0], enable_req};
            supply_samples = {supply_samples[2:0], supply_good};
        end else begin
            since_release = 0;
        end
        if (tap_moved) since_switch = 0;
        if (power_rose) since_power_on = 0;

        // TAPS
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
        if (at_edge && both_closed && last_ready === 1'b0 && power_on === 1'b1
            && since_power_on > STARTUP_CYCLES + 2 && enable_samples == 4'b1111)
            restarts++;

        // POWER
        if (power_on !== 1'b0 && power_on !== 1'b1) fail("power_on unknown");
        if (!rst_n && power_on !== 1'b0) fail("power_on high while reset is held");
        if (at_edge && power_rose) begin
            if (since_release < 5) fail($sformatf("power_on rose %0d clocks after reset", since_release));
            if (!enable_samples[2]) fail("power_on rose with enable_req low two clocks before");
        end
        if (at_edge && power_fell && supply_samples[2]) begin
            if (enable_samples[3]) fail("power_on fell with enable_req and supply_good high");
            if (last_ready !== 1'b0) fail("power_on fell in the same clock as ready");
        end
        if (at_edge && since_release >= 6) begin
            if (!enable_samples[3] && last_power_on === 1'b1 && power_on !== 1'b0)
                fail("power_on still high three clocks after enable_req fell");
            if (enable_samples[3:2] == 2'b11 && supply_samples[3:2] == 2'b11 && power_on !== 1'b1)
                fail("power_on still low three clocks after enable_req and supply_good rose");
        end

        // SUPPLY GOOD
        // The synchronised supply_good is the sample that the sequence acts on.
        if (at_edge && since_release >= 3 && !supply_samples[2]) begin
            if (power_on !== 1'b0) fail("power_on high with the synchronised supply_good low");
            if (ready !== 1'b0) fail("ready high with the synchronised supply_good low");
        end
        if (ready !== 1'b0 && supply_fell >= 0.0
            && $realtime - supply_fell >= SUPPLY_FALL_CLOCKS * 2 * HALF_PERIOD_NS)
            fail($sformatf("ready high %0t after supply_good fell", $realtime - supply_fell));
        if (at_edge && power_fell && !supply_samples[2]) begin
            supply_cut = 1'b1;
            if (since_power_on < STARTUP_CYCLES) cut_in_count = 1'b1;
        end

        // READY
        // Each rise comes exactly STARTUP_CYCLES after power_on or SETTLE_CYCLES after the
        // last switch change, whichever is later.
        if (at_edge && ready === 1'b1 && last_ready !== 1'b1) begin
            if (!(since_power_on == STARTUP_CYCLES && since_switch >= SETTLE_CYCLES)
                && !(since_switch == SETTLE_CYCLES && since_power_on >= STARTUP_CYCLES))
                fail($sformatf("ready rose %0d clocks after power_on and %0d after a switch change",
                               since_power_on, since_switch));
            if (supply_cut) begin
                supply_restarts++;
                if (cut_in_count) restarts_after_cut_in_count++;
            end
            supply_cut = 1'b0;
            cut_in_count = 1'b0;
        end
        if (ready === 1'b1) begin
            if (both_closed) fail("ready high with both taps closed");
            if (tap_low !== comp_low || gain_low !== comp_low)
                fail("ready high with the taps, comp_low and gain_low disagreeing");
            if (since_switch < SETTLE_CYCLES)
                fail($sformatf("ready high %0d clocks after a switch change", since_switch));
            if (power_on !== 1'b1) fail("ready high with power_on low");
            else if (since_power_on < STARTUP_CYCLES)
                fail($sformatf("ready high %0d clocks after power_on rose", since_power_on));
            if (at_edge && !enable_samples[2]) fail("ready high two clocks after enable_req fell");
        end else if (at_edge && !both_closed && !tap_moved && since_switch >= SETTLE_CYCLES
                     && power_on === 1'b1 && since_power_on >= STARTUP_CYCLES
                     && enable_samples[3:2] == 2'b11 && supply_samples[3:2] == 2'b11
                     && since_release >= 6) begin
            fail($sformatf("ready still low %0d clocks after the last switch change", since_switch));
        end

        if (at_edge) both_closed_at_last_edge = both_closed;
        last_tap_high = tap_high;
        last_tap_low = tap_low;
        last_comp_low = comp_low;
        last_power_on = power_on;
        last_ready = ready;
    endtask

    always @(posedge clk) begin
        #1;
        if (comparing) begin
            compare("after the edge");
            check_properties(1'b1);
        end
    end

    always @(supply_good) supply_fell = supply_good ? -1.0 : $realtime;

    int resets_in[STATES];
    int resets_with_supply[2];  // by supply_good as the sequence saw it

    always @(negedge rst_n) begin
        #1;
        if (comparing) begin
            compare("at reset");
            if (tap_high !== 1'b1) fail("tap_high not set at once by reset");
            if (power_on !== 1'b0) fail("power_on not cleared at once by reset");
            if (ready !== 1'b0) fail("ready not cleared at once by reset");
            check_properties(1'b0);
            resets_in[model_state()]++;
            resets_with_supply[supplied]++;
        end
    end

    // REQUESTS IN ONE CLOCK
    // Two inputs changed between the same two edges, counted by which moved first.
    realtime gain_moved = 0.0;
    realtime enable_moved = 0.0;
    realtime supply_moved = 0.0;
    realtime last_edge = 0.0;
    int enable_first = 0, gain_first = 0;
    int supply_before_enable = 0, enable_before_supply = 0;
    int supply_before_gain = 0, gain_before_supply = 0;
    int supply_pulses_between_edges = 0;

    always @(gain_low_req) gain_moved = $realtime;
    always @(enable_req) enable_moved = $realtime;
    always @(supply_good) begin
        if (supply_moved > last_edge && supply_good === supply_samples[0]) supply_pulses_between_edges++;
        supply_moved = $realtime;
    end

    always @(posedge clk) begin
        if (gain_moved > last_edge && enable_moved > last_edge) begin
            if (enable_moved < gain_moved) enable_first++;
            if (gain_moved < enable_moved) gain_first++;
        end
        if (supply_moved > last_edge && enable_moved > last_edge) begin
            if (supply_moved < enable_moved) supply_before_enable++;
            if (enable_moved < supply_moved) enable_before_supply++;
        end
        if (supply_moved > last_edge && gain_moved > last_edge) begin
            if (supply_moved < gain_moved) supply_before_gain++;
            if (gain_moved < supply_moved) gain_before_supply++;
        end
        last_edge = $realtime;
    end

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

    task automatic enable(input bit value);
        mid_cycle();
        enable_req = value;
    endtask

    typedef enum {GAIN_LOW_REQ, ENABLE_REQ, SUPPLY_GOOD} bench_input;

    task automatic drive(input bench_input which, input bit value);
        case (which)
            GAIN_LOW_REQ: gain_low_req = value;
            ENABLE_REQ: enable_req = value;
            SUPPLY_GOOD: supply_good = value;
        endcase
    endtask

    // Two inputs between two edges, in the order given, a few nanoseconds apart.
    task automatic in_order(input bench_input first, input bit first_value,
                            input bench_input second, input bit second_value);
        @(posedge clk);
        #(3 + $unsigned($random(seed)) % 20);
        drive(first, first_value);
        #(1 + $unsigned($random(seed)) % 20);
        drive(second, second_value);
    endtask

    task automatic both_requests(input bit gain, input bit power, input bit power_first);
        if (power_first) in_order(ENABLE_REQ, power, GAIN_LOW_REQ, gain);
        else in_order(GAIN_LOW_REQ, gain, ENABLE_REQ, power);
    endtask

    task automatic supply(input bit value);
        mid_cycle();
        supply_good = value;
    endtask

    task automatic supply_with_enable(input bit good, input bit power, input bit supply_first);
        if (supply_first) in_order(SUPPLY_GOOD, good, ENABLE_REQ, power);
        else in_order(ENABLE_REQ, power, SUPPLY_GOOD, good);
    endtask

    task automatic supply_with_gain(input bit good, input bit gain, input bit supply_first);
        if (supply_first) in_order(SUPPLY_GOOD, good, GAIN_LOW_REQ, gain);
        else in_order(GAIN_LOW_REQ, gain, SUPPLY_GOOD, good);
    endtask

    // A pulse of enable_req shorter than a clock, between two edges, which no flip-flop samples.
    task automatic enable_glitch();
        @(posedge clk);
        #(5);
        enable_req = !enable_req;
        #(10 + $unsigned($random(seed)) % 25);
        enable_req = !enable_req;
    endtask

    task automatic supply_glitch();
        @(posedge clk);
        #(5);
        supply_good = !supply_good;
        #(10 + $unsigned($random(seed)) % 25);
        supply_good = !supply_good;
    endtask

    // The last request reaches the sequence within four edges, so ready is looked at after them.
    task automatic wait_ready();
        int waited = 0;
        edges(4);
        while (ready !== 1'b1 && waited < STARTUP_CYCLES + 100) begin
            @(posedge clk);
            waited++;
        end
        if (ready !== 1'b1) fail("ready never rose");
        edges(2);
    endtask

    task automatic wait_power_down();
        int waited = 0;
        @(posedge clk);
        while (power_on !== 1'b0 && waited < 10) begin
            @(posedge clk);
            waited++;
        end
        if (power_on !== 1'b0) fail("power_on never fell");
        edges(2);
    endtask

    // One gain request k clocks into a start-up count, and on odd k its reversal a few clocks
    // later, then the wait for ready.
    task automatic requests_in_count(input int k);
        edges(k);
        request(!gain_low_req);
        if (k % 2) begin
            edges(k % 5);
            request(!gain_low_req);
        end
        wait_ready();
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

    task automatic power_down();
        enable(1'b0);
        wait_power_down();
    endtask

    task automatic wake();
        enable(1'b1);
        wait_ready();
    endtask

    // Where the sequence can see each input move, by the state before that clock and by the
    // synchronised enable_req. supply_good can only fall while it is seen high, and power is
    // on in every state but the last three.
    function automatic bit enable_fall_reachable(input int state);
        return state <= STARTING || state == SUPPLY_LOST;
    endfunction

    function automatic bit enable_rise_reachable(input int state);
        return state >= STOPPING;
    endfunction

    function automatic bit supply_fall_reachable(input int state, input bit enable_seen);
        return state <= STOPPING
               || (!enable_seen && (state == POWERED_DOWN || state == CHANGING_POWERED_DOWN));
    endfunction

    function automatic bit supply_rise_reachable(input int state);
        return state >= POWERED_DOWN;
    endfunction

    function automatic bit near_start_up_edges(input int count);
        return count < 8 || (count > STARTUP_CYCLES - SETTLE_CYCLES - 5
                             && count < STARTUP_CYCLES - SETTLE_CYCLES + 5)
               || count > STARTUP_CYCLES - 5;
    endfunction

    initial begin
        int k;
        int order;
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;

        // RESET RELEASE AND THE FIRST WAKE
        edges(1);
        comparing = 1'b1;
        edges(3);
        mid_cycle();
        rst_n = 1'b1;
        edges(40);
        wake();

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

        // POWER-DOWN AND WAKE IN EACH GAIN
        for (k = 0; k < 4; k++) begin
            settle_in(k % 2);
            power_down();
            edges(10 * k);
            wake();
        end
        settle_in(1'b0);

        // ENABLE_REQ LOW FOR A FEW SAMPLES
        // Lows of one sample or more end a shut-down in each of its clocks, and a glitch between
        // two edges is never seen.
        for (k = 0; k < 8; k++) begin
            enable(1'b0);
            edges(k);
            enable(1'b1);
            wait_ready();
        end
        for (k = 0; k < 4; k++) begin
            enable_glitch();
            edges(3);
        end
        power_down();
        for (k = 0; k < 4; k++) begin
            enable_glitch();
            edges(3);
        end
        wake();

        // REQUESTS DURING THE START-UP COUNT
        // The count starts once from a reset with enable_req held high and once from a wake.
        for (k = 0; k <= STARTUP_CYCLES + 4; k++) begin
            if (near_start_up_edges(k)) begin
                reset_pulse(2);
                requests_in_count(k);
                power_down();
                enable(1'b1);
                requests_in_count(k);
            end
        end
        settle_in(1'b0);

        // ENABLE_REQ FALLING DURING THE START-UP COUNT
        for (k = 0; k <= STARTUP_CYCLES + 4; k++) begin
            if (near_start_up_edges(k) || k % 23 == 0) begin
                power_down();
                enable(1'b1);
                edges(k);
                enable(1'b0);
                edges(k % 5);
                wake();
            end
        end

        // ENABLE_REQ AT EVERY CLOCK OF A CHANGE
        for (k = 0; k <= SETTLE_CYCLES + 4; k++) begin
            settle_in(1'b0);
            request(1'b1);
            edges(k);
            enable(1'b0);
            edges(k % 4);
            wake();
            request(1'b0);
            edges(k);
            power_down();
            wake();
        end

        // GAIN CHANGES IN POWER-DOWN
        // The wake comes at every clock of the change, and the change at every clock of the
        // shut-down.
        for (k = 0; k <= SETTLE_CYCLES + 4; k++) begin
            settle_in(k % 2);
            power_down();
            request(!(k % 2));
            edges(k);
            wake();
        end
        for (k = 0; k < 6; k++) begin
            settle_in(k % 2);
            enable(1'b0);
            edges(k);
            request(!(k % 2));
            wait_power_down();
            edges(SETTLE_CYCLES);
            wake();
        end

        // BOTH REQUESTS IN ONE CLOCK
        for (k = 0; k < 16; k++) begin
            order = k % 2;
            settle_in(k / 8);
            if (k / 2 % 2) begin
                // power-up with a gain change
                power_down();
                both_requests(!(k / 8), 1'b1, order);
                wait_ready();
            end else begin
                // power-down with a gain change
                both_requests(!(k / 8), 1'b0, order);
                wait_power_down();
                edges(k / 4 % 2 ? 1 : SETTLE_CYCLES);
                wake();
            end
        end

        // SUPPLY_GOOD LOW FOR A FEW SAMPLES
        // Lows of one sample or more each restart the power-up, and pulses between two edges
        // are never seen, whether supply_good is high or low.
        for (k = 0; k < 8; k++) begin
            settle_in(k % 2);
            supply(1'b0);
            edges(k);
            supply(1'b1);
            wait_ready();
        end
        for (k = 0; k < 4; k++) begin
            supply_glitch();
            edges(3);
        end
        power_down();
        for (k = 0; k < 4; k++) begin
            supply_glitch();
            edges(3);
        end
        supply(1'b0);
        for (k = 0; k < 4; k++) begin
            supply_glitch();
            edges(3);
        end
        enable(1'b1);
        for (k = 0; k < 4; k++) begin
            supply_glitch();
            edges(3);
        end
        supply(1'b1);
        wait_ready();

        // SUPPLY_GOOD HIGH FOR A FEW SAMPLES
        for (k = 0; k < 6; k++) begin
            supply(1'b0);
            edges(4);
            supply(1'b1);
            edges(k);
            supply(1'b0);
            edges(4);
            supply(1'b1);
            wait_ready();
        end

        // SUPPLY_GOOD AT EVERY CLOCK OF A CHANGE
        // It falls alone, or with enable_req between the same two edges in either order.
        for (k = 0; k <= SETTLE_CYCLES + 4; k++) begin
            for (order = 0; order < 6; order++) begin
                settle_in(order % 2);
                request(!(order % 2));
                edges(k);
                if (order < 2) supply(1'b0);
                else supply_with_enable(1'b0, 1'b0, order < 4);
                edges(k % 4);
                if (order < 2) supply(1'b1);
                else supply_with_enable(1'b1, 1'b1, order >= 4);
                wait_ready();
            end
        end

        // SUPPLY_GOOD DURING THE START-UP COUNT
        // The count starts once from a reset with enable_req held high and once from a wake.
        for (k = 0; k < 4; k++) begin
            reset_pulse(2);
            edges(40 * k);
            supply(1'b0);
            edges(k);
            supply(1'b1);
            wait_ready();
        end
        for (k = 0; k <= STARTUP_CYCLES + 4; k++) begin
            if (near_start_up_edges(k) || k % 23 == 0) begin
                order = k % 3;
                power_down();
                enable(1'b1);
                edges(k);
                if (order == 0) supply(1'b0);
                else supply_with_enable(1'b0, 1'b0, order == 1);
                edges(k % 5);
                if (order == 0) supply(1'b1);
                else supply_with_enable(1'b1, 1'b1, order == 2);
                wait_ready();
            end
        end

        // SUPPLY_GOOD IN THE SHUT-DOWN CLOCK
        // enable_req stays low, or returns between the same two edges as supply_good falls.
        for (k = 0; k < 6; k++) begin
            settle_in(k / 3);
            enable(1'b0);
            if (k % 3 == 0) supply(1'b0);
            else supply_with_enable(1'b0, 1'b1, k % 3 == 1);
            edges(4);
            supply(1'b1);
            enable(1'b1);
            wait_ready();
        end

        // THE CLOCK AFTER A LOSS OF SUPPLY_GOOD
        // enable_req returns or falls, supply_good returns, or reset comes in that clock.
        for (k = 0; k < 8; k++) begin
            settle_in(k / 4);
            case (k % 4)
                0: begin
                    supply_with_enable(1'b0, 1'b0, k / 4);
                    enable(1'b1);
                end
                1: begin
                    supply(1'b0);
                    enable(1'b0);
                end
                2: begin
                    supply_with_enable(1'b0, 1'b0, k / 4);
                    supply(1'b1);
                end
                default: begin
                    supply(1'b0);
                    edges(3);
                    #(5);
                    rst_n = 1'b0;
                    edges(k / 4);
                    mid_cycle();
                    rst_n = 1'b1;
                end
            endcase
            edges(6);
            supply(1'b1);
            enable(1'b1);
            wait_ready();
        end

        // SUPPLY_GOOD IN POWER-DOWN
        // It falls at every clock of a gain change in power-down, and returns at every clock of
        // one with enable_req low and high.
        for (k = 0; k <= SETTLE_CYCLES + 4; k++) begin
            settle_in(k % 2);
            power_down();
            request(!(k % 2));
            edges(k);
            supply(1'b0);
            edges(4);
            enable(1'b1);
            edges(k % 3);
            enable(1'b0);
            edges(2);
            supply(1'b1);
            wake();
        end
        for (k = 0; k <= 2 * SETTLE_CYCLES + 9; k++) begin
            settle_in(k % 2);
            power_down();
            supply(1'b0);
            if (k % 4 >= 2) enable(1'b1);
            edges(4);
            request(!(k % 2));
            edges(k / 2);
            supply(1'b1);
            edges(4);
            wake();
        end

        // SUPPLY_GOOD AND GAIN_LOW_REQ IN ONE CLOCK
        for (k = 0; k < 8; k++) begin
            settle_in(k / 4);
            supply_with_gain(1'b0, !(k / 4), k % 2);
            edges(k % 4);
            supply_with_gain(1'b1, k / 4, !(k % 2));
            wait_ready();
        end

        // RESET WITH SUPPLY_GOOD LOW
        // supply_good is low or high when reset comes, and moves while it is held.
        for (k = 0; k < 4; k++) begin
            supply(k % 2);
            edges(4);
            mid_cycle();
            rst_n = 1'b0;
            edges(1 + k);
            supply(!(k % 2));
            mid_cycle();
            rst_n = 1'b1;
            edges(10);
            supply(1'b1);
            wait_ready();
        end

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
        for (k = 0; k < 6; k++) begin
            settle_in(k % 2);
            enable(1'b0);
            edges(k);
            reset_pulse(k % 3);
            edges(20);
            wake();
        end
        for (k = 0; k < 4; k++) begin
            power_down();
            request(!gain_low_req);
            edges(k);
            reset_pulse(k % 2);
            wake();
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
            #($unsigned($random(seed)) % 5);
            if ($unsigned($random(seed)) % 700 == 0) enable_req = !enable_req;
            if ($unsigned($random(seed)) % (supply_good ? 1500 : 200) == 0) supply_good = !supply_good;
            if ($unsigned($random(seed)) % 2000 == 0) begin
                rst_n = 1'b0;
                edges($unsigned($random(seed)) % 4);
                mid_cycle();
                rst_n = 1'b1;
            end
            if ($unsigned($random(seed)) % 500 == 0) edges(SETTLE_CYCLES + 5);
            if ($unsigned($random(seed)) % 3000 == 0) edges(STARTUP_CYCLES + 5);
        end
        supply(1'b1);
        wake();

        // COVERAGE
        for (k = 0; k < STATES; k++) begin
            $display("resets in %s: %0d, enable_req seen rising %0d, falling %0d", state_name(k),
                     resets_in[k], rises_in[k], falls_in[k]);
            $display("  supply_good seen falling with enable_req low %0d, high %0d, rising with enable_req low %0d, high %0d",
                     supply_falls_in[k][0], supply_falls_in[k][1], supply_rises_in[k][0],
                     supply_rises_in[k][1]);
            if (resets_in[k] == 0) fail($sformatf("no reset in %s", state_name(k)));
            if (enable_fall_reachable(k) && falls_in[k] == 0)
                fail($sformatf("enable_req never seen falling in %s", state_name(k)));
            if (enable_rise_reachable(k) && rises_in[k] == 0)
                fail($sformatf("enable_req never seen rising in %s", state_name(k)));
            for (int enable_seen = 0; enable_seen < 2; enable_seen++) begin
                if (supply_fall_reachable(k, enable_seen) && supply_falls_in[k][enable_seen] == 0)
                    fail($sformatf("supply_good never seen falling in %s with enable_req %0d",
                                   state_name(k), enable_seen));
                if (supply_rise_reachable(k) && supply_rises_in[k][enable_seen] == 0)
                    fail($sformatf("supply_good never seen rising in %s with enable_req %0d",
                                   state_name(k), enable_seen));
            end
        end
        $display("supply_good low for one sample %0d, high for one sample %0d, pulses between two edges %0d",
                 supply_lows_of_one, supply_highs_of_one, supply_pulses_between_edges);
        $display("supply_good in one clock with enable_req: first %0d, second %0d; with gain_low_req: first %0d, second %0d",
                 supply_before_enable, enable_before_supply, supply_before_gain, gain_before_supply);
        $display("resets with supply_good seen low %0d, high %0d", resets_with_supply[0],
                 resets_with_supply[1]);
        $display("power-ups restarted by supply_good %0d, of them after a loss in the start-up count %0d",
                 supply_restarts, restarts_after_cut_in_count);
        if (supply_lows_of_one == 0 || supply_highs_of_one == 0 || supply_pulses_between_edges == 0)
            fail("supply_good never reversed within a clock or pulsed between two edges");
        if (supply_before_enable == 0 || enable_before_supply == 0 || supply_before_gain == 0
            || gain_before_supply == 0)
            fail("supply_good never moved in one clock with each request in each order");
        if (resets_with_supply[0] == 0 || resets_with_supply[1] == 0)
            fail("no reset with supply_good seen low and high");
        if (supply_restarts == 0 || restarts_after_cut_in_count == 0)
            fail("no power-up restarted by supply_good");
        $display("breaks to low %0d, to high %0d, aborted overlaps to low %0d, to high %0d, restarts %0d",
                 breaks_up, breaks_down, aborts_up, aborts_down, restarts);
        if (breaks_up == 0 || breaks_down == 0 || aborts_up == 0 || aborts_down == 0 || restarts == 0)
            fail("a kind of change was never reached");
        $display("both requests in one clock: enable_req first %0d, gain_low_req first %0d",
                 enable_first, gain_first);
        if (enable_first == 0 || gain_first == 0) fail("both requests never moved in one clock in each order");
        $display("compared %0d samples", compared);
        if (compared < 10000) fail("too few samples compared");

        $display("failures = %0d", failures);
        if (failures != 0 && !$test$plusargs("count_only"))
            $fatal(1, "the gain-select logic differs from its reference model");
        $finish;
    end

endmodule
