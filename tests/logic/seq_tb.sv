// Clezta sequencer testbench

`timescale 1ns / 1ps

// phase lengths
// tests/logic/run.sh reads the four counts from rtl/seq.sv and passes them as SEQ_*_COUNT, since
// the routed gate netlist keeps no localparams. Icarus reads an undefined macro as empty, so a
// missing one stops the bench here.
`ifndef SEQ_DEFER_COUNT
`define SEQ_LENGTHS_MISSING
`endif
`ifndef SEQ_RESET_COUNT
`define SEQ_LENGTHS_MISSING
`endif
`ifndef SEQ_SETTLE_COUNT
`define SEQ_LENGTHS_MISSING
`endif
`ifndef SEQ_BLANK_COUNT
`define SEQ_LENGTHS_MISSING
`endif

module seq_tb;

`ifdef SEQ_LENGTHS_MISSING
    initial $fatal(1, "phase lengths missing: run the bench through tests/logic/run.sh");
`endif

    localparam real CLOCK_NS       = 10.0;
    localparam int  DEFER_CLOCKS   = `SEQ_DEFER_COUNT + 1;
    localparam int  RESET_CLOCKS   = `SEQ_RESET_COUNT + 1;
    localparam int  SETTLE_CLOCKS  = `SEQ_SETTLE_COUNT + 1;
    localparam int  BLANK_CLOCKS   = `SEQ_BLANK_COUNT + 1;
    localparam int  SEQUENCE_CLOCKS = DEFER_CLOCKS + RESET_CLOCKS + SETTLE_CLOCKS + BLANK_CLOCKS;
    localparam int  RANDOM_CLOCKS  = 100000;
    localparam int  SEED           = 20261223;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic whi   = 1'b0;
    logic wlo   = 1'b0;
    logic disc  = 1'b0;
    logic pol   = 1'b1;
    wire  rst;
    wire  hold;
    wire  hit;
    wire  busy;

    int failures = 0;
    int case_failures = 0;
    bit reset_seen = 1'b0;

    seq dut (
        .clk(clk), .rst_n(rst_n), .whi(whi), .wlo(wlo), .disc(disc), .pol(pol),
        .rst(rst), .hold(hold), .hit(hit), .busy(busy)
    );

    // 100 MHz clock
    // Rising edge n (counted from 1) comes at 10 n - 5 ns; clock_index is the last edge's number,
    // set before the edge so that every output change on it reads the new number.
    int      clock_index = 0;
    realtime last_rise   = -1.0;

    always #(CLOCK_NS / 2) begin
        if (!clk) begin
            clock_index++;
            last_rise = $realtime;
        end
        clk = ~clk;
    end

    function automatic realtime edge_time(input int edge_number);
        return edge_number * CLOCK_NS - CLOCK_NS / 2;
    endfunction

    // ------------------------------------------------------------------
    // reference model
    // Written from the timing rules: it counts clocks spent in each phase upwards and keeps the
    // input history as shift registers, unlike the design's down-counter.
    typedef enum int {MODEL_IDLE, MODEL_DEFER, MODEL_RESET, MODEL_SETTLE, MODEL_BLANK} model_phase_t;

    model_phase_t model_phase;
    int           model_elapsed;
    logic [1:0]   model_release_history;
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

    // rst_n's release takes two clocks to reach the sequence, which stays parked until then
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_release_history <= 2'b00;
            model_phase           <= MODEL_RESET;
            model_elapsed         <= 0;
            model_request_history <= 2'b00;
            model_disc_history    <= 3'b000;
            model_hit             <= 1'b0;
        end else if (!model_release_history[1]) begin
            model_release_history <= {model_release_history[0], 1'b1};
        end else begin
            model_request  = model_request_history[1];
            model_rising   = model_disc_history[1] && !model_disc_history[2];
            model_falling  = !model_disc_history[1] && model_disc_history[2];
            model_counted  = pol ? model_rising : model_falling;
            model_blanking = (model_phase == MODEL_RESET) || (model_phase == MODEL_SETTLE) ||
                             (model_phase == MODEL_BLANK);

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
                        next_phase   = MODEL_RESET;
                        next_elapsed = 0;
                    end
                MODEL_RESET:
                    if (next_elapsed == RESET_CLOCKS) begin
                        next_phase   = MODEL_SETTLE;
                        next_elapsed = 0;
                    end
                MODEL_SETTLE:
                    if (model_request) begin
                        next_phase   = MODEL_RESET;
                        next_elapsed = 0;
                    end else if (next_elapsed == SETTLE_CLOCKS) begin
                        next_phase   = MODEL_BLANK;
                        next_elapsed = 0;
                    end
                MODEL_BLANK:
                    if (model_request) begin
                        next_phase   = MODEL_RESET;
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

    wire model_rst  = (model_phase == MODEL_RESET);
    wire model_hold = (model_phase == MODEL_RESET) || (model_phase == MODEL_SETTLE);
    wire model_busy = (model_phase != MODEL_IDLE);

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
    // A release of rst_n on a clock edge may be seen on either side of it, so the race case turns
    // the comparison off until the next rst_n puts the model and the design in one state again.
    int mismatches = 0;
    bit model_compared = 1'b1;
    always @(negedge clk) begin
        if (reset_seen && model_compared) begin
            if ({rst, hold, hit, busy} !== {model_rst, model_hold, model_hit, model_busy}) begin
                mismatches++;
                check(1'b0, $sformatf("model mismatch: rst %b hold %b hit %b busy %b, model phase %s hit %b",
                                      rst, hold, hit, busy, model_phase.name(), model_hit));
            end
        end
    end

    // Icarus 13 reports a concatenation as unknown, so each output is tested alone.
    function automatic bit outputs_unknown();
        return $isunknown(rst) || $isunknown(hold) || $isunknown(hit) || $isunknown(busy);
    endfunction

    // fail on any unknown output once rst_n has been asserted
    always @(rst, hold, hit, busy, rst_n) begin
        if (reset_seen && outputs_unknown())
            check(1'b0, $sformatf("unknown output: rst %b hold %b hit %b busy %b", rst, hold, hit, busy));
    end

    // hit lasts one clock and never repeats on the next clock
    bit hit_last = 1'b0;
    always @(posedge clk) begin
        #1;
        if (reset_seen && hit && hit_last)
            check(1'b0, "hit high for two clocks");
        hit_last = hit;
    end

    // rst within hold within busy, read 1 ps after any change
    always @(rst, hold, busy) begin
        if (reset_seen) begin
            #0.001;
            check(!(rst === 1'b1 && hold !== 1'b1), "rst high without hold");
            check(!(hold === 1'b1 && busy !== 1'b1), "hold high without busy");
        end
    end

    // rst and hold change once, on a rising clock edge or on rst_n falling
    // In these zero-delay runs a glitch shows as two changes at one instant.
    realtime rst_n_fall_time    = -1.0;
    realtime rst_change_time    = -1.0;
    realtime hold_change_time   = -1.0;

    task automatic drive_rst_n(input logic level);
        if (!level)
            rst_n_fall_time = $realtime;
        rst_n = level;
    endtask

    always @(rst) begin
        if (reset_seen) begin
            check($realtime != rst_change_time, "rst changed twice at one instant");
            check($realtime == last_rise || $realtime == rst_n_fall_time,
                  "rst changed away from a clock edge and rst_n");
            rst_change_time = $realtime;
        end
    end

    always @(hold) begin
        if (reset_seen) begin
            check($realtime != hold_change_time, "hold changed twice at one instant");
            check($realtime == last_rise || $realtime == rst_n_fall_time,
                  "hold changed away from a clock edge and rst_n");
            hold_change_time = $realtime;
        end
    end

    // ------------------------------------------------------------------
    // output event log, by clock edge number (and time, where rst_n acts between edges)

    int      rst_rises[$];
    realtime rst_rise_times[$];
    int      rst_falls[$];
    int      hold_rises[$];
    int      hold_falls[$];
    int      busy_rises[$];
    int      busy_falls[$];
    int      hit_clocks[$];
    realtime hit_times[$];
    realtime hit_fall_time = 0;

    always @(posedge rst) if (reset_seen) begin rst_rises.push_back(clock_index); rst_rise_times.push_back($realtime); end
    always @(negedge rst) if (reset_seen) rst_falls.push_back(clock_index);
    always @(posedge hold) if (reset_seen) hold_rises.push_back(clock_index);
    always @(negedge hold) if (reset_seen) hold_falls.push_back(clock_index);
    always @(posedge busy) if (reset_seen) busy_rises.push_back(clock_index);
    always @(negedge busy) if (reset_seen) busy_falls.push_back(clock_index);
    always @(posedge hit) if (reset_seen) begin hit_clocks.push_back(clock_index); hit_times.push_back($realtime); end
    always @(negedge hit) if (reset_seen) hit_fall_time = $realtime;

    function automatic bit near(input realtime value, input realtime expected);
        return (value > expected - 0.01) && (value < expected + 0.01);
    endfunction

    // ------------------------------------------------------------------
    // stimulus helpers

    // wait until offset_ns after rising edge edge_number
    task automatic at_edge(input int edge_number, input realtime offset_ns = 3.0);
        realtime target;
        target = edge_time(edge_number) + offset_ns;
        if (target < $realtime)
            check(1'b0, $sformatf("stimulus for edge %0d asked for %0.1f ns too late", edge_number,
                                  $realtime - target));
        else
            #(target - $realtime);
    endtask

    // wait for n more rising clock edges, then an offset inside the clock period
    task automatic after_clocks(input int n, input realtime offset_ns = 3.0);
        at_edge(clock_index + n, offset_ns);
    endtask

    // wait for rst to rise, at most max_clocks clocks, then 3 ns past the edge
    task automatic wait_reset(input int max_clocks);
        int waited;
        for (waited = 0; waited < max_clocks && rst !== 1'b1; waited++)
            after_clocks(1, 3.0);
        check(rst === 1'b1, "no reset");
    endtask

    // wait until busy has stayed low for five clocks, at most max_clocks clocks
    task automatic wait_idle(input int max_clocks = 4 * SEQUENCE_CLOCKS);
        int low_clocks;
        int waited;
        low_clocks = 0;
        for (waited = 0; waited < max_clocks && low_clocks < 5; waited++) begin
            after_clocks(1, 3.0);
            low_clocks = (busy === 1'b0) ? low_clocks + 1 : 0;
        end
        check(low_clocks >= 5, "sequencer never returned to idle");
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
        drive_rst_n(1'b0);
        pol  = new_pol;
        disc = ~new_pol;
        #(low_ns);
        drive_rst_n(1'b1);
    endtask

    // a one-clock window request while idle; start is the edge it follows
    // Its synchronised level reaches the phase logic at edge start + 3, which starts the delay.
    task automatic start_sequence(output int start);
        after_clocks(1);
        start = clock_index;
        whi = 1'b1;
        after_clocks(1);
        whi = 1'b0;
    endtask

    function automatic string phase_name(input model_phase_t phase);
        case (phase)
            MODEL_IDLE:   return "IDLE";
            MODEL_DEFER:  return "DEFER";
            MODEL_RESET:  return "RESET";
            MODEL_SETTLE: return "SETTLE";
            default:      return "BLANK";
        endcase
    endfunction

    // edge, after the start of a sequence, at which each phase begins
    function automatic int entry(input model_phase_t phase);
        case (phase)
            MODEL_DEFER:  return 3;
            MODEL_RESET:  return 3 + DEFER_CLOCKS;
            MODEL_SETTLE: return 3 + DEFER_CLOCKS + RESET_CLOCKS;
            MODEL_BLANK:  return 3 + DEFER_CLOCKS + RESET_CLOCKS + SETTLE_CLOCKS;
            MODEL_IDLE:   return 3 + SEQUENCE_CLOCKS;
            default:  return -1000000;
        endcase
    endfunction

    function automatic int length(input model_phase_t phase);
        case (phase)
            MODEL_DEFER:  return DEFER_CLOCKS;
            MODEL_RESET:  return RESET_CLOCKS;
            MODEL_SETTLE: return SETTLE_CLOCKS;
            MODEL_BLANK:  return BLANK_CLOCKS;
            MODEL_IDLE:   return 3;
            default:  return 0;
        endcase
    endfunction

    // clocks 1, 2, the middle one and the last two of a phase, each once
    function automatic int clock_choice(input model_phase_t phase, input int choice);
        int phase_length;
        phase_length = length(phase);
        case (choice)
            0: return 1;
            1: return 2;
            2: return (phase_length + 1) / 2;
            3: return phase_length - 1;
            default: return phase_length;
        endcase
    endfunction

    function automatic bit choice_repeats(input model_phase_t phase, input int choice);
        int k;
        int earlier;
        k = clock_choice(phase, choice);
        if (k < 1 || k > length(phase))
            return 1'b1;
        for (earlier = 0; earlier < choice; earlier++)
            if (clock_choice(phase, earlier) == k)
                return 1'b1;
        return 1'b0;
    endfunction

    // the end of a sequence whose last reset began at edge reset_edge
    task automatic expect_tail(input int reset_edge, input string where);
        check(rst_falls.size() > 0 && rst_falls[$] == reset_edge + RESET_CLOCKS,
              $sformatf("%s: rst fell at edge %0d, expected %0d", where,
                        rst_falls.size() ? rst_falls[$] : -1, reset_edge + RESET_CLOCKS));
        check(hold_falls.size() > 0 && hold_falls[$] == reset_edge + RESET_CLOCKS + SETTLE_CLOCKS,
              $sformatf("%s: hold fell at edge %0d, expected %0d", where,
                        hold_falls.size() ? hold_falls[$] : -1, reset_edge + RESET_CLOCKS + SETTLE_CLOCKS));
        check(busy_falls.size() > 0 &&
              busy_falls[$] == reset_edge + RESET_CLOCKS + SETTLE_CLOCKS + BLANK_CLOCKS,
              $sformatf("%s: busy fell at edge %0d, expected %0d", where,
                        busy_falls.size() ? busy_falls[$] : -1,
                        reset_edge + RESET_CLOCKS + SETTLE_CLOCKS + BLANK_CLOCKS));
    endtask

    // ------------------------------------------------------------------
    // directed cases

    task automatic case_reset_unknowns();
        int release_edge;
        begin_case("reset clears every unknown");
        // run unreset first: the outputs may be unknown until rst_n falls
        after_clocks(3);
        drive_rst_n(1'b0);
        #0.1;
        reset_seen = 1'b1;
        #0.9;
        check(!outputs_unknown(), "unknown output 1 ns after rst_n fell");
        check(rst === 1'b1 && hold === 1'b1 && busy === 1'b1 && hit === 1'b0,
              "rst_n low does not park the sequencer at the start of a reset");
        after_clocks(4);
        check(rst === 1'b1 && hold === 1'b1 && busy === 1'b1, "the sequencer left the reset while rst_n is low");
        drive_rst_n(1'b1);
        // the release reaches the sequence two edges later, which then starts the reset afresh
        release_edge = clock_index + 1;
        wait_idle();
        check(rst_rises.size() == 0, "rst rose again after the release");
        expect_tail(release_edge + 1, "after the release");
        check(hit_clocks.size() == 0, "hit during the first reset");
        end_case("reset clears every unknown");
    endtask

    task automatic case_photon_then_request();
        realtime photon_time;
        realtime request_time;
        int      hits_before;
        int      rises_before;
        int      reset_edge;
        begin_case($sformatf("photon then window request, pol %0d", pol));
        hits_before  = hit_clocks.size();
        rises_before = rst_rises.size();
        after_clocks(2);
        photon_time = $realtime;
        disc = pol;
        #100;
        whi = 1'b1;
        request_time = $realtime;
        // the request stays until the reset clears it
        wait_reset(DEFER_CLOCKS + 10);
        whi = 1'b0;
        disc = ~pol;
        check(rst_rises.size() == rises_before + 1, "no reset after the request");
        check(hit_clocks.size() == hits_before + 1, $sformatf("%0d hits for one photon",
                                                              hit_clocks.size() - hits_before));
        if (hit_clocks.size() > hits_before)
            check(hit_times[hits_before] - photon_time > 20.0 && hit_times[hits_before] - photon_time <= 30.0,
                  $sformatf("hit %0.1f ns after the crossing", hit_times[hits_before] - photon_time));
        if (rst_rises.size() > rises_before) begin
            reset_edge = rst_rises[rises_before];
            check(rst_rise_times[rises_before] - request_time > (DEFER_CLOCKS + 2) * CLOCK_NS &&
                  rst_rise_times[rises_before] - request_time <= (DEFER_CLOCKS + 3) * CLOCK_NS,
                  $sformatf("reset %0.1f ns after the request", rst_rise_times[rises_before] - request_time));
            check(busy_rises[$] == reset_edge - DEFER_CLOCKS,
                  $sformatf("reset delay %0d clocks", reset_edge - busy_rises[$]));
            check(hold_rises[$] == reset_edge, "hold did not rise with rst");
        end else begin
            reset_edge = -1;
        end
        wait_idle();
        expect_tail(reset_edge, "photon then request");
        check(rst_rises.size() == rises_before + 1, "more than one reset");
        check(hit_clocks.size() == hits_before + 1, "hit from the reset steps");
        end_case($sformatf("photon then window request, pol %0d", pol));
    endtask

    // a one-clock request whose synchronised level shows in clock k of a phase
    // Ignored in DEFER and RESET; in SETTLE and BLANK a reset at once; after BLANK a new delay.
    task automatic request_in_phase(input model_phase_t phase, input int k);
        string where;
        int    start;
        int    first_reset;
        int    second_reset;
        int    rises_before;
        int    falls_before;
        int    hold_falls_before;
        int    busy_falls_before;
        int    expected_hold_falls;
        int    expected_busy_falls;
        where = $sformatf("request in %s clock %0d", phase_name(phase), k);
        rises_before      = rst_rises.size();
        falls_before      = rst_falls.size();
        hold_falls_before = hold_falls.size();
        busy_falls_before = busy_falls.size();
        start_sequence(start);
        first_reset = start + entry(MODEL_RESET);
        // set after edge entry + k - 3, so the phase logic sees it at edge entry + k
        at_edge(start + entry(phase) + k - 3);
        wlo = 1'b1;
        after_clocks(1);
        wlo = 1'b0;
        case (phase)
            MODEL_SETTLE, MODEL_BLANK: second_reset = start + entry(phase) + k;
            MODEL_IDLE:            second_reset = start + entry(phase) + k + DEFER_CLOCKS;
            default:           second_reset = -1;
        endcase
        wait_idle();
        check(rst_rises.size() == rises_before + (second_reset < 0 ? 1 : 2),
              $sformatf("%s: %0d resets", where, rst_rises.size() - rises_before));
        if (rst_rises.size() > rises_before) begin
            check(rst_rises[rises_before] == first_reset,
                  $sformatf("%s: first reset at edge %0d, expected %0d", where, rst_rises[rises_before], first_reset));
            check(rst_falls.size() > falls_before && rst_falls[falls_before] == first_reset + RESET_CLOCKS,
                  $sformatf("%s: first reset not %0d clocks", where, RESET_CLOCKS));
        end
        if (second_reset < 0) begin
            expect_tail(first_reset, where);
        end else begin
            check(rst_rises.size() > rises_before + 1 && rst_rises[rises_before + 1] == second_reset,
                  $sformatf("%s: second reset at edge %0d, expected %0d", where,
                            rst_rises.size() > rises_before + 1 ? rst_rises[rises_before + 1] : -1, second_reset));
            expect_tail(second_reset, where);
        end
        // hold stays high from SETTLE into the new reset; busy stays high unless idle came first
        expected_hold_falls = (phase == MODEL_BLANK || phase == MODEL_IDLE) ? 2 : 1;
        expected_busy_falls = (phase == MODEL_IDLE) ? 2 : 1;
        check(hold_falls.size() - hold_falls_before == expected_hold_falls,
              $sformatf("%s: hold fell %0d times", where, hold_falls.size() - hold_falls_before));
        check(busy_falls.size() - busy_falls_before == expected_busy_falls,
              $sformatf("%s: busy fell %0d times", where, busy_falls.size() - busy_falls_before));
    endtask

    task automatic case_request_in_each_phase();
        model_phase_t phases[5] = '{MODEL_DEFER, MODEL_RESET, MODEL_SETTLE, MODEL_BLANK, MODEL_IDLE};
        int    phase;
        int    choice;
        begin_case("request in each phase");
        for (phase = 0; phase < 5; phase++) begin
            for (choice = 0; choice < 5; choice++) begin
                if (!choice_repeats(phases[phase], choice))
                    request_in_phase(phases[phase], clock_choice(phases[phase], choice));
            end
        end
        end_case("request in each phase");
    endtask

    // a request that stays set through several resets, each one clock of SETTLE after the last
    localparam int HELD_PULSES = 6;

    task automatic case_request_stays_set();
        int start;
        int last_fall;
        int rises_before;
        int falls_before;
        int hold_falls_before;
        int busy_falls_before;
        int pulse;
        begin_case("request that stays set");
        rises_before      = rst_rises.size();
        falls_before      = rst_falls.size();
        hold_falls_before = hold_falls.size();
        busy_falls_before = busy_falls.size();
        after_clocks(1);
        start = clock_index;
        whi = 1'b1;
        // dropped just after the end of reset number HELD_PULSES, it still starts one more
        last_fall = start + entry(MODEL_RESET) + (HELD_PULSES - 1) * (RESET_CLOCKS + 1) + RESET_CLOCKS;
        at_edge(last_fall);
        check(busy === 1'b1 && hold === 1'b1 && busy_falls.size() == busy_falls_before &&
              hold_falls.size() == hold_falls_before, "hold or busy fell while the request stayed set");
        whi = 1'b0;
        wait_idle();
        check(rst_rises.size() - rises_before == HELD_PULSES + 1,
              $sformatf("%0d resets for a request held through %0d", rst_rises.size() - rises_before, HELD_PULSES));
        for (pulse = 0; pulse < HELD_PULSES + 1 && rises_before + pulse < rst_rises.size(); pulse++) begin
            check(rst_rises[rises_before + pulse] == start + entry(MODEL_RESET) + pulse * (RESET_CLOCKS + 1),
                  $sformatf("repeated reset %0d at edge %0d, expected %0d", pulse + 1, rst_rises[rises_before + pulse],
                            start + entry(MODEL_RESET) + pulse * (RESET_CLOCKS + 1)));
            check(rst_falls.size() > falls_before + pulse &&
                  rst_falls[falls_before + pulse] == rst_rises[rises_before + pulse] + RESET_CLOCKS,
                  $sformatf("repeated reset %0d not %0d clocks", pulse + 1, RESET_CLOCKS));
        end
        expect_tail(start + entry(MODEL_RESET) + HELD_PULSES * (RESET_CLOCKS + 1), "request that stays set");
        check(hold_falls.size() - hold_falls_before == 1, "hold fell between repeated resets");
        check(busy_falls.size() - busy_falls_before == 1, "busy fell between repeated resets");
        end_case("request that stays set");
    endtask

    // crossings while idle: each counted once, hit one clock long
    task automatic case_idle_crossings();
        realtime photon_time;
        int      hits_before;
        int      photons;
        int      counted;
        int      start;
        begin_case($sformatf("crossings while idle, pol %0d", pol));
        start_sequence(start);
        wait_idle();
        hits_before = hit_clocks.size();
        // crossings of growing width and spacing
        counted = 0;
        for (photons = 0; photons < 8; photons++) begin
            photon_time = $realtime;
            photon(30.0 + 10.0 * photons);
            after_clocks(3 + photons);
            if (hit_clocks.size() == hits_before + photons + 1) begin
                counted++;
                check(hit_times[$] - photon_time > 20.0 && hit_times[$] - photon_time <= 30.0,
                      $sformatf("idle hit %0.1f ns after the crossing", hit_times[$] - photon_time));
                check(near(hit_fall_time - hit_times[$], CLOCK_NS),
                      $sformatf("idle hit lasts %0.1f ns", hit_fall_time - hit_times[$]));
            end
        end
        check(counted == 8, $sformatf("%0d of 8 idle crossings counted", counted));
        check(hit_clocks.size() == hits_before + 8,
              $sformatf("%0d hits for 8 idle crossings", hit_clocks.size() - hits_before));
        check(busy === 1'b0 && hold === 1'b0 && rst === 1'b0, "idle crossings moved the sequencer");
        end_case($sformatf("crossings while idle, pol %0d", pol));
    endtask

    // each sense of crossing counted only under its own pol
    task automatic case_pol_sense();
        int      hits_before;
        int      sense;
        int      edge_number;
        begin_case("crossings of each sense under each pol");
        for (sense = 0; sense < 2; sense++) begin
            restart(sense[0], 30.0);
            wait_idle();
            hits_before = hit_clocks.size();
            // the counting sense
            after_clocks(1);
            edge_number = clock_index;
            disc = pol;
            after_clocks(6);
            check(hit_clocks.size() == hits_before + 1,
                  $sformatf("pol %0d: %0d hits for a %s crossing", pol, hit_clocks.size() - hits_before,
                            pol ? "rising" : "falling"));
            if (hit_clocks.size() > hits_before)
                check(hit_clocks[$] == edge_number + 3,
                      $sformatf("pol %0d: hit at edge %0d, expected %0d", pol, hit_clocks[$], edge_number + 3));
            // the other sense
            disc = ~pol;
            after_clocks(6);
            check(hit_clocks.size() == hits_before + 1,
                  $sformatf("pol %0d: a %s crossing was counted", pol, pol ? "falling" : "rising"));
        end
        end_case("crossings of each sense under each pol");
    endtask

    // a crossing whose synchronised edge reaches the hit register in clock k of a phase
    task automatic crossing_in_phase(input model_phase_t phase, input int k, input bit counted);
        string where;
        int    start;
        int    hits_before;
        int    counted_edge;
        where = $sformatf("pol %0d crossing in %s clock %0d", pol, phase_name(phase), k);
        hits_before = hit_clocks.size();
        start_sequence(start);
        counted_edge = start + entry(phase) + k;
        at_edge(counted_edge - 3);
        disc = pol;
        at_edge(counted_edge);
        disc = ~pol;
        wait_idle();
        if (counted) begin
            check(hit_clocks.size() == hits_before + 1,
                  $sformatf("%s: %0d hits, expected 1", where, hit_clocks.size() - hits_before));
            if (hit_clocks.size() > hits_before)
                check(hit_clocks[$] == counted_edge,
                      $sformatf("%s: hit at edge %0d, expected %0d", where, hit_clocks[$], counted_edge));
        end else begin
            check(hit_clocks.size() == hits_before,
                  $sformatf("%s: counted in blanking", where));
        end
    endtask

    task automatic case_crossings_in_blanking();
        model_phase_t phases[3] = '{MODEL_RESET, MODEL_SETTLE, MODEL_BLANK};
        int    phase;
        int    choice;
        begin_case($sformatf("crossings during blanking, pol %0d", pol));
        // the delay is not blanked up to its last clock, nor idle from its first
        crossing_in_phase(MODEL_DEFER, DEFER_CLOCKS, 1'b1);
        for (phase = 0; phase < 3; phase++)
            for (choice = 0; choice < 5; choice++)
                if (!choice_repeats(phases[phase], choice))
                    crossing_in_phase(phases[phase], clock_choice(phases[phase], choice), 1'b0);
        crossing_in_phase(MODEL_IDLE, 1, 1'b1);
        end_case($sformatf("crossings during blanking, pol %0d", pol));
    endtask

    // a level active when blanking ends is not counted until it has returned
    task automatic case_level_across_blanking_end();
        realtime photon_time;
        int      start;
        int      hits_before;
        begin_case($sformatf("level across the end of blanking, pol %0d", pol));
        hits_before = hit_clocks.size();
        start_sequence(start);
        // its edge reaches the hit register in the last clock of blanking
        at_edge(start + entry(MODEL_IDLE) - 3);
        disc = pol;
        wait_idle();
        after_clocks(20);
        disc = ~pol;
        after_clocks(10);
        check(hit_clocks.size() == hits_before,
              $sformatf("%0d hits from a level that began in blanking", hit_clocks.size() - hits_before));
        // re-armed once the level has returned
        photon_time = $realtime;
        photon(100.0);
        after_clocks(10);
        check(hit_clocks.size() == hits_before + 1, "no hit after re-arming");
        if (hit_clocks.size() > hits_before)
            check(hit_times[$] - photon_time > 20.0 && hit_times[$] - photon_time <= 30.0,
                  $sformatf("hit %0.1f ns after the crossing", hit_times[$] - photon_time));
        end_case($sformatf("level across the end of blanking, pol %0d", pol));
    endtask

    // rst_n low for one clock period from inside clock k of a phase, released 2 ns after an edge
    task automatic rst_n_in_phase(input model_phase_t phase, input int k);
        string   where;
        int      start;
        int      rises_before;
        int      release_edge;
        bit      was_resetting;
        realtime fall_time;
        where = $sformatf("rst_n in %s clock %0d", phase_name(phase), k);
        if (phase == MODEL_IDLE) begin
            after_clocks(k, 2.0);
        end else begin
            start_sequence(start);
            at_edge(start + entry(phase) + k - 1, 2.0);
        end
        rises_before  = rst_rises.size();
        was_resetting = (rst === 1'b1);
        fall_time     = $realtime;
        drive_rst_n(1'b0);
        #0.5;
        check(rst === 1'b1 && hold === 1'b1 && busy === 1'b1 && hit === 1'b0,
              $sformatf("%s did not park the sequencer in reset", where));
        #(CLOCK_NS - 0.5);
        drive_rst_n(1'b1);
        release_edge = clock_index + 1;
        wait_idle();
        if (was_resetting) begin
            check(rst_rises.size() == rises_before, $sformatf("%s: rst rose again", where));
        end else begin
            check(rst_rises.size() == rises_before + 1 && near(rst_rise_times[rises_before], fall_time),
                  $sformatf("%s: rst did not rise with rst_n", where));
        end
        expect_tail(release_edge + 1, where);
    endtask

    task automatic case_rst_n_in_each_phase();
        model_phase_t phases[5] = '{MODEL_IDLE, MODEL_DEFER, MODEL_RESET, MODEL_SETTLE, MODEL_BLANK};
        int    phase;
        begin_case("rst_n low in each phase");
        for (phase = 0; phase < 5; phase++) begin
            rst_n_in_phase(phases[phase], 1);
            if (length(phases[phase]) > 1)
                rst_n_in_phase(phases[phase], length(phases[phase]));
        end
        end_case("rst_n low in each phase");
    endtask

    // a 3 ns rst_n pulse between clock edges
    task automatic case_short_reset();
        int release_edge;
        begin_case("rst_n pulse between clock edges");
        after_clocks(1, 4.0);
        drive_rst_n(1'b0);
        #3;
        drive_rst_n(1'b1);
        release_edge = clock_index + 1;
        wait_idle();
        expect_tail(release_edge + 1, "short rst_n");
        end_case("rst_n pulse between clock edges");
    endtask

    // a release of rst_n at the instant of a clock edge, seen on either side of it
    task automatic case_release_on_edge();
        int      release_edge;
        int      reset_edge;
        begin_case("rst_n released on a clock edge");
        after_clocks(1, 2.0);
        drive_rst_n(1'b0);
        model_compared = 1'b0;
        release_edge = clock_index + 2;
        at_edge(release_edge, 0.0);
        drive_rst_n(1'b1);
        wait_idle();
        reset_edge = rst_falls.size() ? rst_falls[$] - RESET_CLOCKS : -1;
        check(reset_edge == release_edge + 1 || reset_edge == release_edge + 2,
              $sformatf("reset from edge %0d after a release on edge %0d", reset_edge, release_edge));
        expect_tail(reset_edge, "release on an edge");
        // one ordinary rst_n pulse puts the model and the design in one state again
        after_clocks(1, 2.0);
        drive_rst_n(1'b0);
        #0.5;
        model_compared = 1'b1;
        #5;
        drive_rst_n(1'b1);
        wait_idle();
        end_case("rst_n released on a clock edge");
    endtask

    // fixed-seed random numbers
    int random_state = SEED;

    function automatic int random_below(input int limit);
        return {$random(random_state)} % limit;
    endfunction

    // random asynchronous stimulus, judged by the model alone
    task automatic case_random();
        int clock;
        int mismatches_before;
        int rises_before;
        int hits_before;
        begin_case("random stimulus against the model");
        mismatches_before = mismatches;
        rises_before      = rst_rises.size();
        hits_before       = hit_clocks.size();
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
                drive_rst_n(1'b0);
                if (random_below(2))
                    pol = ~pol;
                #(1.0 + random_below(30));
                drive_rst_n(1'b1);
            end
        end
        whi  = 1'b0;
        wlo  = 1'b0;
        disc = ~pol;
        wait_idle();
        $display("  random stimulus: %0d clocks, %0d resets, %0d hits", RANDOM_CLOCKS,
                 rst_rises.size() - rises_before, hit_clocks.size() - hits_before);
        check(mismatches == mismatches_before, "random stimulus disagrees with the model");
        end_case("random stimulus against the model");
    endtask

    // ------------------------------------------------------------------
    // sequence of cases

    initial begin
        $display("phase lengths: delay %0d, reset %0d, settle %0d, blanking %0d clocks",
                 DEFER_CLOCKS, RESET_CLOCKS, SETTLE_CLOCKS, BLANK_CLOCKS);
        case_reset_unknowns();

        case_photon_then_request();
        case_request_in_each_phase();
        case_request_stays_set();
        case_idle_crossings();
        case_crossings_in_blanking();
        case_level_across_blanking_end();

        restart(1'b0, 30.0);
        wait_idle();
        case_photon_then_request();
        case_idle_crossings();
        case_crossings_in_blanking();
        case_level_across_blanking_end();

        case_pol_sense();
        case_rst_n_in_each_phase();
        case_short_reset();
        case_release_on_edge();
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
