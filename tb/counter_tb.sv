// =============================================================================
// counter_tb.sv    self-checking testbench of the period counter
// =============================================================================
`timescale 1ps/1ps

module counter_tb;

    localparam longint CLOCK       = 100_000;
    localparam longint RISE        = CLOCK / 2;
    localparam longint SETTLE      = 200;
    localparam longint PERIODS     = 32;
    localparam longint COUNT_MAX   = 1023;
    localparam int     CYCLE_LIMIT = 3_000_000;
    localparam int     REPORTED    = 25;

    typedef enum int {OSC_LOW, OSC_HIGH, OSC_RANDOM, OSC_ALIGNED} osc_mode_t;
    typedef enum int {IDLE, WAITING, MEASURING, HELD} model_phase_t;

    logic       clk;
    logic       rst_n = 1'b0;
    logic       test  = 1'b0;
    logic       run   = 1'b0;
    logic       osc   = 1'b0;
    logic [9:0] count;
    logic       done;

    int    failures;
    int    checks;
    int    cycle;
    int    measurements;
    int    saturated;
    bit    checking = 1'b0;
    string scenario = "power-up";

    counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .run   (run),
        .osc   (osc),
        .count (count),
        .done  (done)
    );

    // ---- clock ---------------------------------------------------------------

    // rises at 50 ns, 150 ns, ...
    initial begin
        clk = 1'b0;
        forever #(CLOCK / 2) clk = ~clk;
    end

    task automatic tally();
        cycle++;
        if (cycle > CYCLE_LIMIT)
            $fatal(1, "testbench ran past %0d clocks in %s", CYCLE_LIMIT, scenario);
    endtask

    always @(posedge clk) tally();

    // ---- random numbers ------------------------------------------------------

    // The oscillator has its own xorshift stream, so that its draws do not
    // move when a scenario draws more or fewer numbers.
    logic [31:0] scenario_seed = 32'h6d2b_79f5;
    logic [31:0] osc_seed      = 32'h2c1b_3c6d;

    function automatic logic [31:0] shuffle(logic [31:0] state);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic longint draw(longint low, longint high);
        scenario_seed = shuffle(scenario_seed);
        return low + longint'(scenario_seed) % (high - low + 1);
    endfunction

    function automatic longint osc_draw(longint low, longint high);
        osc_seed = shuffle(osc_seed);
        return low + longint'(osc_seed) % (high - low + 1);
    endfunction

    function automatic bit coin();
        return draw(0, 1) == 1;
    endfunction

    // Input changes land 1 ps from a rising edge one time in four. None lands
    // on the falling edge, where the checker reads the outputs.
    function automatic longint offset();
        longint choice = draw(0, 7);
        longint point;
        if (choice == 0)
            return 1;
        if (choice == 1)
            return CLOCK - 1;
        point = draw(1, CLOCK - 1);
        return point == CLOCK / 2 ? point + 1 : point;
    endfunction

    // ---- oscillator ----------------------------------------------------------

    osc_mode_t osc_mode    = OSC_LOW;
    int        osc_setting = 0;
    longint    osc_shortest, osc_longest;
    longint    osc_clocks, osc_skew, osc_drift, osc_high;
    event      osc_changed;

    // A change that would land exactly on a clock edge is moved 1 ps later,
    // because the sampled level would then depend on event order.
    function automatic longint off_edge(longint delay);
        return ($time + delay) % (CLOCK / 2) == 0 ? delay + 1 : delay;
    endfunction

    function automatic longint next_clock_rise(longint after);
        return ((after - RISE) / CLOCK + 1) * CLOCK + RISE;
    endfunction

    // pulses of at least a clock while the period allows, so that every
    // period is sampled high and low
    function automatic longint high_time(longint period);
        longint least = period / 4 > CLOCK + 1 ? period / 4 : CLOCK + 1;
        longint most  = 3 * period / 4 < period - CLOCK - 1 ? 3 * period / 4 : period - CLOCK - 1;
        if (least <= most)
            return osc_draw(least, most);
        return osc_draw(1, period - 1);
    endfunction

    initial begin : oscillator
        longint period, high, rise_at;
        int     setting;
        forever begin
            setting = osc_setting;
            case (osc_mode)
                OSC_LOW, OSC_HIGH: begin
                    osc = osc_mode == OSC_HIGH;
                    @(osc_changed);
                end

                OSC_RANDOM: begin
                    period = osc_draw(osc_shortest, osc_longest);
                    high   = high_time(period);
                    osc = 1'b1;
                    #(off_edge(high));
                    osc = 1'b0;
                    #(off_edge(period - high));
                end

                OSC_ALIGNED: begin
                    osc = 1'b0;
                    rise_at = next_clock_rise($time + CLOCK) + osc_skew;
                    while (osc_mode == OSC_ALIGNED && osc_setting == setting) begin
                        #(off_edge(rise_at - $time));
                        osc = 1'b1;
                        #(off_edge(rise_at + osc_high - $time));
                        osc = 1'b0;
                        rise_at += osc_clocks * CLOCK + osc_drift;
                    end
                end

                default: $fatal(1, "oscillator mode %0d", osc_mode);
            endcase
        end
    end

    task automatic osc_still(logic level);
        if (level)
            osc_mode = OSC_HIGH;
        else
            osc_mode = OSC_LOW;
        osc_setting++;
        -> osc_changed;
    endtask

    task automatic osc_random(longint shortest, longint longest);
        osc_shortest = shortest;
        osc_longest  = longest;
        osc_mode     = OSC_RANDOM;
        osc_setting++;
        -> osc_changed;
    endtask

    // period of whole clocks plus drift, first rise skew after a clock edge
    task automatic osc_aligned(longint clocks, longint skew, longint drift, longint fall_skew);
        osc_clocks = clocks;
        osc_skew   = skew;
        osc_drift  = drift;
        osc_high   = clocks / 2 * CLOCK + fall_skew;
        osc_mode   = OSC_ALIGNED;
        osc_setting++;
        -> osc_changed;
    endtask

    // ---- reference model -----------------------------------------------------

    // TEST and RUN reach the control two clocks after the edge that samples
    // them. An OSC rise is a high sample after a low one, acted on two clocks
    // after the edge that first samples OSC high. The count is the number of
    // clocks between the rise that opens the window and the 32nd rise after it.
    logic [1:0]   test_samples, run_samples;
    logic [2:0]   osc_samples;
    model_phase_t model_phase;
    longint       model_cycle, run_clocks, rises, window_start;
    logic         model_done;
    longint       model_count;

    task automatic model_clear();
        model_phase = IDLE;
        run_clocks  = 0;
        rises       = 0;
        model_done  = 1'b0;
        model_count = 0;
    endtask

    task automatic model_reset();
        test_samples = '0;
        run_samples  = '0;
        osc_samples  = '0;
        model_clear();
    endtask

    task automatic model_clock();
        logic test_seen, run_seen, rise_seen;
        model_cycle++;
        test_seen = test_samples[1];
        run_seen  = run_samples[1];
        rise_seen = osc_samples[1] && !osc_samples[2];

        if (!test_seen) begin
            model_clear();
        end else begin
            case (model_phase)
                IDLE: begin
                    run_clocks = run_seen ? run_clocks + 1 : 0;
                    if (run_clocks == SETTLE)
                        model_phase = WAITING;
                end

                WAITING: if (rise_seen) begin
                    window_start = model_cycle;
                    rises        = 0;
                    model_phase  = MEASURING;
                end

                MEASURING: if (rise_seen) begin
                    rises++;
                    if (rises == PERIODS) begin
                        model_done  = 1'b1;
                        model_count = model_cycle - window_start;
                        if (model_count > COUNT_MAX)
                            model_count = COUNT_MAX;
                        model_phase = HELD;
                    end
                end

                default: ;
            endcase
        end

        test_samples = {test_samples[0], test};
        run_samples  = {run_samples[0], run};
        osc_samples  = {osc_samples[1:0], osc};
    endtask

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            model_reset();
        else
            model_clock();

    // ---- checks --------------------------------------------------------------

    function automatic void report(string what);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL %0t ps  %s  %s", $time, scenario, what);
        else if (failures == REPORTED + 1)
            $display("further failures not shown");
    endfunction

    function automatic void compare(string when);
        logic [9:0] expected;
        if (!checking)
            return;
        checks++;
        expected = model_done ? 10'(model_count) : 10'd0;
        if (done !== model_done || count !== expected)
            report($sformatf("%s: DONE %b COUNT %0d, model DONE %b COUNT %0d",
                             when, done, count, model_done, expected));
    endfunction

    always @(negedge clk) compare("clock");

    always @(negedge rst_n) begin
        #1;
        compare("reset");
    end

    // ---- stimulus helpers ----------------------------------------------------

    // the given number of rising edges, then a random point in the period
    task automatic pass(longint clocks);
        for (longint i = 0; i < clocks; i++)
            @(posedge clk);
        #(offset());
    endtask

    task automatic await_done(longint limit);
        longint waited = 0;
        while (done !== 1'b1 && waited < limit) begin
            pass(1);
            waited++;
        end
    endtask

    // DONE must stay low for the whole wait
    task automatic expect_quiet(longint clocks, string what);
        bit risen = 1'b0;
        for (longint i = 0; i < clocks; i++) begin
            pass(1);
            risen |= done !== 1'b0;
        end
        if (risen)
            report($sformatf("DONE rose %s", what));
    endtask

    // settle, one period to the opening rise, 32 periods, synchronisers
    function automatic longint window(longint longest);
        return SETTLE + 8 + (34 * longest + CLOCK - 1) / CLOCK;
    endfunction

    // With every pulse sampled, the count lies between the floor and the
    // ceiling of 32 periods in clocks, whatever the phase.
    task automatic expect_count(longint shortest, longint longest);
        longint least = PERIODS * shortest / CLOCK;
        longint most  = (PERIODS * longest + CLOCK - 1) / CLOCK;
        least = least > COUNT_MAX ? COUNT_MAX : least;
        most  = most  > COUNT_MAX ? COUNT_MAX : most;
        if (done !== 1'b1) begin
            report("DONE missing at the end of the window");
            return;
        end
        measurements++;
        if (longint'(count) == COUNT_MAX)
            saturated++;
        if (longint'(count) < least || longint'(count) > most)
            report($sformatf("COUNT %0d outside %0d to %0d", count, least, most));
    endtask

    task automatic enter(longint sample);
        test = 1'b1;
        pass(sample);
        run = 1'b1;
    endtask

    task automatic leave();
        test = 1'b0;
        run  = 1'b0;
        osc_still(1'b0);
        pass(draw(4, 12));
    endtask

    task automatic measure(longint shortest, longint longest);
        osc_random(shortest, longest);
        enter(draw(3, 70));
        await_done(window(longest));
        if (shortest >= 2 * CLOCK + 2)
            expect_count(shortest, longest);
        pass(draw(1, 20));
        leave();
    endtask

    // ---- scenarios -----------------------------------------------------------

    // TEST tied high through power-up, RUN after the sample phase
    task automatic power_up();
        scenario = "power-up";
        test = 1'b1;
        pass(2);
        checking = 1'b1;
        rst_n = 1'b1;
        osc_random(10 * CLOCK, 10 * CLOCK);
        pass(draw(3, 70));
        run = 1'b1;
        await_done(window(10 * CLOCK));
        expect_count(10 * CLOCK, 10 * CLOCK);
        leave();
    endtask

    task automatic steady_periods();
        longint period, spread;

        scenario = "trim range";
        repeat (150) begin
            period = draw(7 * CLOCK, 13 * CLOCK);
            measure(period, period);
        end

        scenario = "wide range";
        repeat (60) begin
            period = draw(2 * CLOCK + 2, 31 * CLOCK);
            measure(period, period);
        end

        scenario = "jitter";
        repeat (20) begin
            period = draw(5 * CLOCK, 20 * CLOCK);
            spread = period * draw(1, 5) / 100;
            measure(period - spread, period + spread);
        end

        // pulses shorter than a clock can be missed, so only the model judges
        scenario = "faster than CLK/2";
        repeat (20) begin
            period = draw(CLOCK + 1, 2 * CLOCK + 1);
            measure(period, period);
        end
    endtask

    // OSC edges 1 to 31 ps from rising clock edges. OSC starts once the
    // timer has run, so its first rise opens the window, and with 31 ps of
    // skew and 2 ps of drift a period the rise crosses a clock edge halfway.
    task automatic near_edges();
        longint clocks[7] = '{3, 4, 7, 10, 13, 31, 32};
        longint skews[4]  = '{-1, 1, -31, 31};
        longint drifts[3] = '{0, 2, -2};
        longint period;
        scenario = "near clock edges";
        foreach (clocks[i])
            foreach (skews[j])
                foreach (drifts[k]) begin
                    period = clocks[i] * CLOCK + drifts[k];
                    osc_still(1'b0);
                    enter(draw(3, 70));
                    pass(SETTLE + 4);
                    osc_aligned(clocks[i], skews[j], drifts[k], coin() ? 2 : 4);
                    await_done(window(period));
                    expect_count(period, period);
                    pass(draw(1, 20));
                    leave();
                end
    endtask

    // 32 periods of 1021 to 1025 clocks and beyond
    task automatic saturation();
        longint periods[11] = '{3_190_625, 3_193_750, 3_194_000, 3_196_875, 3_197_000,
                                3_200_000, 3_203_125, 4_000_000, 6_400_000, 12_000_000,
                                3_196_874};
        scenario = "saturation";
        foreach (periods[i])
            measure(periods[i], periods[i]);
    endtask

    task automatic run_held_low();
        longint high, low;

        scenario = "RUN held low";
        osc_random(10 * CLOCK, 10 * CLOCK);
        test = 1'b1;
        expect_quiet(2000, "with RUN low");

        // RUN pulses that each stay under the timer, with low gaps of at
        // least a clock so that the timer sees every gap
        scenario = "RUN pulses";
        repeat (12) begin
            high = draw(1, (SETTLE - 1) * CLOCK - 1);
            low  = draw(CLOCK + 1, 20 * CLOCK);
            run = 1'b1;
            #(off_edge(high));
            run = 1'b0;
            #(off_edge(low));
            expect_quiet(1, "on a RUN pulse shorter than the timer");
        end
        pass(1);

        // 199 edges sample RUN high, then 200
        scenario = "RUN 199 clocks";
        run = 1'b1;
        pass(SETTLE - 1);
        run = 1'b0;
        expect_quiet(window(10 * CLOCK), "after 199 clocks of RUN");

        scenario = "RUN 200 clocks";
        run = 1'b1;
        pass(SETTLE);
        run = 1'b0;
        await_done(window(10 * CLOCK));
        expect_count(10 * CLOCK, 10 * CLOCK);
        leave();
    endtask

    task automatic osc_stopped();
        longint periods;

        scenario = "OSC stuck low";
        osc_still(1'b0);
        enter(draw(3, 70));
        expect_quiet(3000, "with OSC stuck low");
        leave();

        scenario = "OSC stuck high";
        osc_still(1'b1);
        enter(draw(3, 70));
        expect_quiet(3000, "with OSC stuck high");
        leave();

        // stops inside the window, then starts again after the count has run
        // past its end
        scenario = "OSC stops mid-count";
        repeat (4) begin
            periods = draw(2, 25);
            osc_random(10 * CLOCK, 10 * CLOCK);
            enter(draw(3, 70));
            pass(SETTLE + 4 + 10 * periods);
            osc_still(coin());
            expect_quiet(3000, "after OSC stopped");
            osc_random(10 * CLOCK, 10 * CLOCK);
            await_done(window(10 * CLOCK));
            if (done !== 1'b1 || count !== 10'(COUNT_MAX))
                report($sformatf("DONE %b COUNT %0d after the stop, not 1 and %0d",
                                 done, count, COUNT_MAX));
            leave();
        end
    endtask

    // TEST drops at any point of the sequence, for a glitch shorter than a
    // clock or for several clocks. RUN stays high or drops with it.
    task automatic test_dropped();
        longint period, kind;
        bit     run_stays;
        scenario = "TEST dropped";
        repeat (60) begin
            period    = draw(7 * CLOCK, 13 * CLOCK);
            run_stays = coin();
            osc_random(period, period);
            enter(draw(3, 70));
            pass(draw(1, window(period)));

            test = 1'b0;
            if (!run_stays)
                run = 1'b0;
            kind = draw(0, 2);
            if (kind == 0)
                #(off_edge(draw(1, CLOCK - 1)));
            else
                pass(kind == 1 ? draw(1, 3) : draw(4, 80));
            test = 1'b1;
            if (!run_stays) begin
                pass(draw(3, 70));
                run = 1'b1;
            end

            await_done(window(period));
            expect_count(period, period);

            // after DONE, TEST drops briefly and a new count starts
            test = 1'b0;
            pass(draw(1, 3));
            test = 1'b1;
            pass(3);
            await_done(window(period));
            expect_count(period, period);
            leave();
        end
    endtask

    task automatic reset_asserted();
        longint period, kind;
        scenario = "reset mid-count";
        repeat (60) begin
            period = draw(7 * CLOCK, 13 * CLOCK);
            osc_random(period, period);
            enter(draw(3, 70));
            pass(draw(1, window(period) + 20));

            rst_n = 1'b0;
            kind = draw(0, 2);
            if (kind == 0)
                #(off_edge(draw(1, CLOCK - 1)));
            else
                pass(kind == 1 ? draw(1, 3) : draw(4, 40));
            rst_n = 1'b1;

            await_done(window(period));
            expect_count(period, period);
            leave();
        end
    endtask

    // any order of inputs, judged by the model alone
    task automatic soak();
        longint action, shortest, clocks, skew;
        scenario = "random soak";
        repeat (1000) begin
            action = draw(0, 9);
            case (action)
                0: test = !test;
                1: run  = !run;
                2: begin
                    shortest = draw(CLOCK + 1, 5 * CLOCK);
                    osc_random(shortest, draw(5 * CLOCK, 40 * CLOCK));
                end
                3: osc_still(coin());
                4: begin
                    clocks = draw(2, 33);
                    skew   = 2 * draw(0, 20) - 19;
                    osc_aligned(clocks, skew, 2 * draw(0, 2) - 2, 2);
                end
                5: begin
                    rst_n = 1'b0;
                    #(off_edge(draw(1, 3 * CLOCK)));
                    rst_n = 1'b1;
                end
                6: begin
                    test = 1'b1;
                    run  = 1'b1;
                end
                default: ;
            endcase
            pass(draw(1, action >= 6 ? 600 : 40));
        end
        leave();
    endtask

    // ---- run -----------------------------------------------------------------

    initial begin
        power_up();
        steady_periods();
        near_edges();
        saturation();
        run_held_low();
        osc_stopped();
        test_dropped();
        reset_asserted();
        soak();

        $display("checks = %0d over %0d clocks, %0d counts judged, %0d saturated",
                 checks, cycle, measurements, saturated);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
