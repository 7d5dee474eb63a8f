// Clezta sequencer testbench

`timescale 1ns / 1ps

module seq_tb;

    localparam real     CLOCK_NS     = 10.0;
    localparam int      DEFER_CLOCKS = 40;    // t_defer 400 ns
    localparam int      PULSE_CLOCKS = 60;    // t_rst 600 ns
    localparam int      BLANK_CLOCKS = 150;   // t_blank 1.5 us
    localparam int      RANDOM_CLOCKS = 100000;
    localparam int      SEED = 20261223;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic whi   = 1'b0;
    logic wlo   = 1'b0;
    logic disc  = 1'b0;
    logic pol   = 1'b1;
    wire  rst;
    wire  hit;
    wire  busy;

    int failures = 0;
    int case_failures = 0;
    bit reset_seen = 1'b0;

    seq dut (
        .clk(clk), .rst_n(rst_n), .whi(whi), .wlo(wlo), .disc(disc), .pol(pol),
        .rst(rst), .hit(hit), .busy(busy)
    );

    // 100 MHz clock, rising edges at 5 ns + k * 10 ns
    always #(CLOCK_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // reference model
    // Written from the timing rules: it counts clocks spent in each phase upwards and keeps
    // the input history as shift registers, unlike the design's down-counter.
    typedef enum int {MODEL_IDLE, MODEL_DEFER, MODEL_PULSE, MODEL_BLANK} model_phase_t;

    model_phase_t model_phase;
    int           model_elapsed;
    logic [1:0]   model_request_history;
    logic [2:0]   model_disc_history;
    logic         model_hit;

    model_phase_t next_phase;
    int           next_elapsed;
    bit           model_request;
    bit           model_rising;
    bit           model_falling;
    bit           model_counted;
    bit           model_blanking;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_phase           <= MODEL_PULSE;
            model_elapsed         <= 0;
            model_request_history <= 2'b00;
            model_disc_history    <= 3'b000;
            model_hit             <= 1'b0;
        end else begin
            model_request  = model_request_history[1];
            model_rising   = model_disc_history[1] && !model_disc_history[2];
            model_falling  = !model_disc_history[1] && model_disc_history[2];
            model_counted  = pol ? model_rising : model_falling;
            model_blanking = (model_phase == MODEL_PULSE) || (model_phase == MODEL_BLANK);

            next_phase   = model_phase;
            next_elapsed = model_elapsed + 1;
            case (model_phase)
                MODEL_IDLE:
                    if (model_request) begin
                        next_phase   = MODEL_DEFER;
                        next_elapsed = 0;
                    end
                MODEL_DEFER:
                    if (next_elapsed == DEFER_CLOCKS) begin
                        next_phase   = MODEL_PULSE;
                        next_elapsed = 0;
                    end
                MODEL_PULSE:
                    if (next_elapsed == PULSE_CLOCKS) begin
                        next_phase   = MODEL_BLANK;
                        next_elapsed = 0;
                    end
                MODEL_BLANK:
                    if (model_request) begin
                        next_phase   = MODEL_PULSE;
                        next_elapsed = 0;
                    end else if (next_elapsed == BLANK_CLOCKS) begin
                        next_phase   = MODEL_IDLE;
                        next_elapsed = 0;
                    end
            endcase

            model_phase           <= next_phase;
            model_elapsed         <= next_elapsed;
            model_hit             <= model_counted && !model_blanking;
            model_request_history <= {model_request_history[0], whi || wlo};
            model_disc_history    <= {model_disc_history[1:0], disc};
        end
    end

    // ------------------------------------------------------------------
    // checks

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_failures++;
            if (failures <= 40)
                $display("  FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // compare with the model in the middle of every clock
    int mismatches = 0;
    always @(negedge clk) begin
        if (reset_seen) begin
            if ({rst, hit, busy} !== {model_phase == MODEL_PULSE, model_hit,
                                       model_phase != MODEL_IDLE}) begin
                mismatches++;
                check(1'b0, $sformatf("model mismatch: rst %b hit %b busy %b, model phase %s hit %b",
                                      rst, hit, busy, model_phase.name(), model_hit));
            end
        end
    end

    // Icarus 13 reports a concatenation as unknown, so each output is tested alone.
    function automatic bit outputs_unknown();
        return $isunknown(rst) || $isunknown(hit) || $isunknown(busy);
    endfunction

    // fail on any unknown output once rst_n has been asserted
    always @(rst, hit, busy, rst_n) begin
        if (reset_seen && outputs_unknown())
            check(1'b0, $sformatf("unknown output: rst %b hit %b busy %b", rst, hit, busy));
    end

    // hit lasts one clock and never repeats on the next clock
    bit hit_last = 1'b0;
    always @(posedge clk) begin
        #1;
        if (reset_seen && hit && hit_last)
            check(1'b0, "hit high for two clocks");
        hit_last = hit;
    end

    // ------------------------------------------------------------------
    // output event log

    realtime rst_rise_time = 0;
    realtime rst_fall_time = 0;
    realtime busy_rise_time = 0;
    realtime busy_fall_time = 0;
    realtime hit_time = 0;
    realtime hit_fall_time = 0;
    int      rst_pulses = 0;
    int      busy_falls = 0;
    int      hits = 0;

    always @(posedge rst) if (reset_seen) begin rst_rise_time = $realtime; rst_pulses++; end
    always @(negedge rst) if (reset_seen) rst_fall_time = $realtime;
    always @(posedge busy) if (reset_seen) busy_rise_time = $realtime;
    always @(negedge busy) if (reset_seen) begin busy_fall_time = $realtime; busy_falls++; end
    always @(posedge hit) if (reset_seen) begin hit_time = $realtime; hits++; end
    always @(negedge hit) if (reset_seen) hit_fall_time = $realtime;

    function automatic bit near(input realtime value, input realtime expected);
        return (value > expected - 0.01) && (value < expected + 0.01);
    endfunction

    // ------------------------------------------------------------------
    // stimulus helpers

    // wait for n rising clock edges, then an offset inside the clock period
    task automatic after_clocks(input int n, input realtime offset_ns = 3.0);
        repeat (n) @(posedge clk);
        #(offset_ns);
    endtask

    // wait for an output to reach a level, at most max_clocks clocks
    task automatic wait_output(input string name, input logic level, input int max_clocks,
                               output bit seen);
        int polls;
        seen = 1'b0;
        for (polls = 0; polls < max_clocks * 10; polls++) begin
            if ((name == "rst" && rst === level) || (name == "busy" && busy === level)) begin
                seen = 1'b1;
                break;
            end
            #1;
        end
    endtask

    task automatic wait_idle();
        bit seen;
        wait_output("busy", 1'b0, 20000, seen);
        check(seen, "sequencer never returned to idle");
        after_clocks(3);
    endtask

    task automatic begin_case(input string name);
        case_failures = 0;
        $display("case %s", name);
    endtask

    task automatic end_case(input string name);
        $display("  %s: %0d failed checks", name, case_failures);
    endtask

    // crossing of the counting sense, then its return
    task automatic photon(input realtime width_ns);
        disc = pol;
        #(width_ns);
        disc = ~pol;
    endtask

    // rst_n low for a time, pol set while it is low
    task automatic restart(input logic new_pol, input realtime low_ns);
        rst_n = 1'b0;
        pol   = new_pol;
        disc  = ~new_pol;
        #(low_ns);
        rst_n = 1'b1;
    endtask

    // one reset cycle from a window request that the reset clears
    task automatic serve_request(input bit use_high);
        bit seen;
        if (use_high) whi = 1'b1; else wlo = 1'b1;
        wait_output("rst", 1'b1, DEFER_CLOCKS + 10, seen);
        check(seen, "request gave no reset pulse");
        #40;
        whi = 1'b0;
        wlo = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // directed cases

    task automatic case_reset_unknowns();
        bit seen;
        realtime release_time;
        begin_case("reset clears every unknown");
        // run unreset first: the outputs may be unknown until rst_n falls
        after_clocks(3);
        rst_n = 1'b0;
        #0.1;
        reset_seen = 1'b1;
        #0.9;
        check(!outputs_unknown(), "unknown output 1 ns after rst_n fell");
        check(rst === 1'b1 && busy === 1'b1 && hit === 1'b0, "rst_n low does not hold the switch closed");
        after_clocks(4);
        check(rst === 1'b1, "rst fell while rst_n is low");
        rst_n = 1'b1;
        release_time = $realtime;
        wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
        check(seen, "no end of the first reset pulse");
        check(near(rst_fall_time - release_time, PULSE_CLOCKS * CLOCK_NS - 3.0),
              $sformatf("pulse after release %0.1f ns", rst_fall_time - release_time));
        wait_idle();
        check(near(busy_fall_time - rst_fall_time, BLANK_CLOCKS * CLOCK_NS),
              $sformatf("blanking after release %0.1f ns", busy_fall_time - rst_fall_time));
        check(hits == 0, "hit during the first reset");
        end_case("reset clears every unknown");
    endtask

    task automatic case_photon_then_request();
        realtime photon_time;
        realtime request_time;
        int      hits_before;
        int      pulses_before;
        bit      seen;
        begin_case($sformatf("photon then window request, pol %0d", pol));
        hits_before   = hits;
        pulses_before = rst_pulses;
        after_clocks(2);
        photon_time = $realtime;
        disc = pol;
        #100;
        whi = 1'b1;
        request_time = $realtime;
        #150;
        disc = ~pol;
        wait_output("rst", 1'b1, DEFER_CLOCKS + 10, seen);
        check(seen, "no reset after the request");
        check(hits == hits_before + 1, $sformatf("%0d hits for one photon", hits - hits_before));
        check(hit_time - photon_time > 20.0 && hit_time - photon_time <= 30.0,
              $sformatf("hit %0.1f ns after the crossing", hit_time - photon_time));
        check(rst_rise_time - request_time > 420.0 && rst_rise_time - request_time <= 430.0,
              $sformatf("reset %0.1f ns after the request", rst_rise_time - request_time));
        check(near(rst_rise_time - busy_rise_time, DEFER_CLOCKS * CLOCK_NS),
              $sformatf("reset delay %0.1f ns", rst_rise_time - busy_rise_time));
        #40;
        whi = 1'b0;
        wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
        check(near(rst_fall_time - rst_rise_time, PULSE_CLOCKS * CLOCK_NS),
              $sformatf("reset pulse %0.1f ns", rst_fall_time - rst_rise_time));
        wait_idle();
        check(near(busy_fall_time - rst_fall_time, BLANK_CLOCKS * CLOCK_NS),
              $sformatf("blanking %0.1f ns", busy_fall_time - rst_fall_time));
        check(rst_pulses == pulses_before + 1, "more than one reset pulse");
        check(hits == hits_before + 1, "hit from the reset steps");
        end_case($sformatf("photon then window request, pol %0d", pol));
    endtask

    task automatic case_request_in_pulse();
        int pulses_before;
        int falls_before;
        bit seen;
        begin_case("request during the pulse is ignored");
        pulses_before = rst_pulses;
        falls_before  = busy_falls;
        after_clocks(1);
        serve_request(1'b0);
        after_clocks(20);
        whi = 1'b1;
        after_clocks(10);
        whi = 1'b0;
        wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
        check(near(rst_fall_time - rst_rise_time, PULSE_CLOCKS * CLOCK_NS),
              $sformatf("reset pulse %0.1f ns", rst_fall_time - rst_rise_time));
        wait_idle();
        check(rst_pulses == pulses_before + 1, "request during the pulse gave a second pulse");
        check(busy_falls == falls_before + 1, "busy fell during the sequence");
        check(near(busy_fall_time - rst_fall_time, BLANK_CLOCKS * CLOCK_NS),
              $sformatf("blanking %0.1f ns", busy_fall_time - rst_fall_time));
        end_case("request during the pulse is ignored");
    endtask

    task automatic case_request_in_blanking();
        realtime request_time;
        int      falls_before;
        bit      seen;
        begin_case("request during blanking resets at once");
        falls_before = busy_falls;
        after_clocks(1);
        serve_request(1'b1);
        wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
        after_clocks(70);
        wlo = 1'b1;
        request_time = $realtime;
        wait_output("rst", 1'b1, 10, seen);
        check(seen, "no pulse for a request during blanking");
        check(rst_rise_time - request_time > 20.0 && rst_rise_time - request_time <= 30.0,
              $sformatf("reset %0.1f ns after a request in blanking", rst_rise_time - request_time));
        #40;
        wlo = 1'b0;
        wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
        check(near(rst_fall_time - rst_rise_time, PULSE_CLOCKS * CLOCK_NS),
              $sformatf("reset pulse %0.1f ns", rst_fall_time - rst_rise_time));
        wait_idle();
        check(busy_falls == falls_before + 1, "busy fell between the two pulses");
        check(near(busy_fall_time - rst_fall_time, BLANK_CLOCKS * CLOCK_NS),
              $sformatf("blanking %0.1f ns", busy_fall_time - rst_fall_time));
        end_case("request during blanking resets at once");
    endtask

    // the synchronised request is first seen on the last clock of blanking, then one clock late
    task automatic case_request_at_blanking_end();
        int falls_before;
        bit seen;
        begin_case("request at the end of blanking");
        falls_before = busy_falls;
        after_clocks(1);
        serve_request(1'b1);
        wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
        #(BLANK_CLOCKS * CLOCK_NS - 25.0);
        wlo = 1'b1;
        wait_output("rst", 1'b1, 10, seen);
        check(seen, "no pulse for a request at the end of blanking");
        check(near(rst_rise_time - rst_fall_time, BLANK_CLOCKS * CLOCK_NS),
              $sformatf("new pulse %0.1f ns after the last", rst_rise_time - rst_fall_time));
        check(busy_falls == falls_before, "busy fell at the end of blanking");
        #40;
        wlo = 1'b0;
        wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
        #(BLANK_CLOCKS * CLOCK_NS - 15.0);
        whi = 1'b1;
        wait_output("rst", 1'b1, DEFER_CLOCKS + 10, seen);
        check(seen, "no pulse for a request after blanking");
        check(busy_falls == falls_before + 1, "no idle clock before a late request");
        check(near(rst_rise_time - busy_fall_time, (DEFER_CLOCKS + 1) * CLOCK_NS),
              $sformatf("late request reset %0.1f ns after idle", rst_rise_time - busy_fall_time));
        #40;
        whi = 1'b0;
        wait_idle();
        end_case("request at the end of blanking");
    endtask

    task automatic case_request_stays_set();
        realtime request_time;
        realtime last_fall;
        int      pulses_before;
        int      falls_before;
        int      long_gaps;
        int      pulse;
        bit      seen;
        begin_case("request that stays set");
        pulses_before = rst_pulses;
        falls_before  = busy_falls;
        long_gaps     = 0;
        after_clocks(1);
        whi = 1'b1;
        request_time = $realtime;
        for (pulse = 0; pulse < 12; pulse++) begin
            wait_output("rst", 1'b1, DEFER_CLOCKS + 10, seen);
            check(seen, $sformatf("no pulse %0d for a request that stays set", pulse));
            if (pulse > 0 && !near(rst_rise_time - last_fall, CLOCK_NS))
                long_gaps++;
            wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
            check(near(rst_fall_time - rst_rise_time, PULSE_CLOCKS * CLOCK_NS),
                  $sformatf("repeated pulse %0.1f ns", rst_fall_time - rst_rise_time));
            last_fall = rst_fall_time;
        end
        check(long_gaps == 0, $sformatf("%0d repeats waited longer than one clock", long_gaps));
        check(busy === 1'b1 && busy_falls == falls_before, "busy fell while the request stayed set");
        whi = 1'b0;
        wait_idle();
        // the request drops in the first clock of blanking, where it still starts pulse 13
        check(rst_pulses - pulses_before == 13, $sformatf("%0d pulses", rst_pulses - pulses_before));
        check(near(busy_fall_time - rst_fall_time, BLANK_CLOCKS * CLOCK_NS),
              "no recovery after the request went away");
        end_case("request that stays set");
    endtask

    // A request whose synchronised level first shows on the last clocks of blanking, or on the
    // first clocks after it, still starts a reset: in blanking at once, idle after the delay.
    task automatic case_request_around_blanking_end();
        int arrival;
        int expected_clocks;
        bit seen;
        begin_case("request around the end of blanking");
        for (arrival = BLANK_CLOCKS - 4; arrival <= BLANK_CLOCKS + 2; arrival++) begin
            after_clocks(1);
            serve_request(1'b1);
            wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
            // the request is set inside the clock that follows edge number arrival of blanking
            after_clocks(arrival, 3.0);
            wlo = 1'b1;
            if (arrival + 3 <= BLANK_CLOCKS)
                expected_clocks = arrival + 3;
            else
                expected_clocks = arrival + 3 + DEFER_CLOCKS;
            wait_output("rst", 1'b1, DEFER_CLOCKS + 10, seen);
            check(seen, $sformatf("no reset for a request after blanking clock %0d", arrival));
            check(near(rst_rise_time - rst_fall_time, expected_clocks * CLOCK_NS),
                  $sformatf("request after blanking clock %0d: reset %0.1f ns after the last, expected %0.1f",
                            arrival, rst_rise_time - rst_fall_time, expected_clocks * CLOCK_NS));
            #40;
            wlo = 1'b0;
            wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
            check(near(rst_fall_time - rst_rise_time, PULSE_CLOCKS * CLOCK_NS),
                  $sformatf("reset pulse %0.1f ns", rst_fall_time - rst_rise_time));
            wait_idle();
        end
        end_case("request around the end of blanking");
    endtask

    // crossings while idle: each counted once, hit one clock long
    task automatic case_idle_crossings();
        realtime photon_time;
        int      hits_before;
        int      photons;
        int      counted;
        begin_case($sformatf("crossings while idle, pol %0d", pol));
        hits_before = hits;
        after_clocks(1);
        serve_request(1'b0);
        wait_idle();
        // crossings of growing width and spacing, the first three clocks after busy fell
        counted = 0;
        for (photons = 0; photons < 8; photons++) begin
            photon_time = $realtime;
            photon(30.0 + 10.0 * photons);
            after_clocks(3 + photons);
            if (hits == hits_before + photons + 1) begin
                counted++;
                check(hit_time - photon_time > 20.0 && hit_time - photon_time <= 30.0,
                      $sformatf("idle hit %0.1f ns after the crossing", hit_time - photon_time));
                check(near(hit_fall_time - hit_time, CLOCK_NS),
                      $sformatf("idle hit lasts %0.1f ns", hit_fall_time - hit_time));
            end
        end
        check(counted == 8, $sformatf("%0d of 8 idle crossings counted", counted));
        check(hits == hits_before + 8, $sformatf("%0d hits for 8 idle crossings", hits - hits_before));
        check(busy === 1'b0 && rst === 1'b0, "idle crossings moved the sequencer");
        end_case($sformatf("crossings while idle, pol %0d", pol));
    endtask

    task automatic case_crossings_in_blanking();
        realtime photon_time;
        int      hits_before;
        bit      seen;
        begin_case($sformatf("crossings during blanking, pol %0d", pol));
        hits_before = hits;
        after_clocks(1);
        serve_request(1'b1);

        // crossing inside the pulse
        after_clocks(10);
        photon(200.0);
        wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);

        // crossing inside blanking
        after_clocks(30);
        photon(200.0);

        // level active when blanking ends
        after_clocks(60);
        disc = pol;
        wait_idle();
        after_clocks(50);
        disc = ~pol;
        after_clocks(10);
        check(hits == hits_before, $sformatf("%0d hits from crossings in blanking", hits - hits_before));

        // re-armed once the level has returned
        photon_time = $realtime;
        photon(100.0);
        after_clocks(10);
        check(hits == hits_before + 1, "no hit after re-arming");

        check(hit_time - photon_time > 20.0 && hit_time - photon_time <= 30.0,
              $sformatf("hit %0.1f ns after the crossing", hit_time - photon_time));
        end_case($sformatf("crossings during blanking, pol %0d", pol));
    endtask

    // rst_n low for exactly one clock period, a number of clocks after a short request
    task automatic one_clock_reset(input string where, input int clocks_after_request);
        realtime release_time;
        realtime fall_time;
        bit      seen;
        if (clocks_after_request >= 0) begin
            whi = 1'b1;
            after_clocks(5);
            whi = 1'b0;
            after_clocks(clocks_after_request - 5);
        end
        after_clocks(1, 2.0);
        fall_time = $realtime;
        rst_n = 1'b0;
        #0.5;
        check(rst === 1'b1 && busy === 1'b1, $sformatf("rst_n in %s did not close the switch", where));
        #(CLOCK_NS - 0.5);
        rst_n = 1'b1;
        release_time = $realtime;
        wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
        check(seen, "no end of the pulse after rst_n");
        check(near(rst_fall_time - release_time, PULSE_CLOCKS * CLOCK_NS - 2.0),
              $sformatf("pulse after rst_n in %s: %0.1f ns", where, rst_fall_time - release_time));
        check(rst_fall_time - fall_time >= PULSE_CLOCKS * CLOCK_NS,
              $sformatf("switch closed %0.1f ns in all", rst_fall_time - fall_time));
        wait_idle();
        check(near(busy_fall_time - rst_fall_time, BLANK_CLOCKS * CLOCK_NS),
              $sformatf("blanking after rst_n in %s: %0.1f ns", where, busy_fall_time - rst_fall_time));
    endtask

    task automatic case_one_clock_reset();
        begin_case("one-clock rst_n pulse");
        one_clock_reset("idle", -1);
        one_clock_reset("the delay", 20);
        one_clock_reset("the pulse", 70);
        one_clock_reset("blanking", 150);
        end_case("one-clock rst_n pulse");
    endtask

    // a 3 ns rst_n pulse between clock edges
    task automatic case_short_reset();
        realtime release_time;
        bit      seen;
        begin_case("rst_n pulse between clock edges");
        after_clocks(1, 4.0);
        rst_n = 1'b0;
        #3;
        rst_n = 1'b1;
        release_time = $realtime;
        wait_output("rst", 1'b0, PULSE_CLOCKS + 5, seen);
        check(near(rst_fall_time - release_time, PULSE_CLOCKS * CLOCK_NS - 7.0),
              $sformatf("pulse after a short rst_n %0.1f ns", rst_fall_time - release_time));
        wait_idle();
        check(near(busy_fall_time - rst_fall_time, BLANK_CLOCKS * CLOCK_NS), "blanking after a short rst_n");
        end_case("rst_n pulse between clock edges");
    endtask

    // fixed-seed random numbers
    int random_state = SEED;

    function automatic int random_below(input int limit);
        return {$random(random_state)} % limit;
    endfunction

    // random asynchronous stimulus, judged by the model alone
    task automatic case_random();
        int      clock;
        int      mismatches_before;
        begin_case("random stimulus against the model");
        mismatches_before = mismatches;
        for (clock = 0; clock < RANDOM_CLOCKS; clock++) begin
            // inputs move on a half-nanosecond grid, never on a clock edge
            after_clocks(1, 0.5 + random_below(9));
            // requests: rare, each lasting about 40 clocks, some through several resets
            if (whi || wlo) begin
                if (random_below(40) == 0) begin
                    whi = 1'b0;
                    wlo = 1'b0;
                end
            end else begin
                case (random_below(1600))
                    0: whi = 1'b1;
                    1: wlo = 1'b1;
                    default: ;
                endcase
            end

            // discriminator: frequent crossings of either sense
            if (random_below(100) < 3)
                disc = ~disc;

            // rare rst_n pulses of 1 to 30 ns, pol changed under some of them
            if (random_below(5000) == 0) begin
                rst_n = 1'b0;
                if (random_below(2))
                    pol = ~pol;
                #(1.0 + random_below(30));
                rst_n = 1'b1;
            end
        end
        whi  = 1'b0;
        wlo  = 1'b0;
        disc = ~pol;
        wait_idle();
        $display("  random stimulus: %0d clocks, %0d pulses, %0d hits so far", RANDOM_CLOCKS,
                 rst_pulses, hits);
        check(mismatches == mismatches_before, "random stimulus disagrees with the model");
        end_case("random stimulus against the model");
    endtask

    // ------------------------------------------------------------------
    // sequence of cases

    initial begin
        case_reset_unknowns();

        case_photon_then_request();
        case_request_in_pulse();
        case_request_in_blanking();
        case_request_at_blanking_end();
        case_request_around_blanking_end();
        case_idle_crossings();
        case_request_stays_set();
        case_crossings_in_blanking();

        restart(1'b0, 30.0);
        wait_idle();
        case_photon_then_request();
        case_idle_crossings();
        case_crossings_in_blanking();

        case_one_clock_reset();
        case_short_reset();
        case_random();

        $display("model mismatches: %0d", mismatches);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a bench that hangs
    initial begin
        #20ms;
        $fatal(1, "bench did not finish");
    end

endmodule
