// Sequencer logic bench

`timescale 1ns/1ps

module sequencer_tb;

    // Defaults of the channel model
    localparam real    CLOCK_PERIOD     = 10.0;  // ns
    localparam real    FULL_SCALE       = 1.1;   // V
    localparam real    RAMP_START       = 0.0;   // V
    localparam real    COMPARATOR_DELAY = 1.0;   // ns
    localparam real    PIN_DELAY        = 0.15;  // ns

    localparam real    TOLERANCE        = 0.01;  // ns
    localparam integer TIMEOUT_CLOCKS   = 400;

    // Edges still counted after the comparator flips, one a synchroniser stage
    localparam integer LATENCY = 2;

    // Clocks after reset with hold_request high, then clocks of tracking
    // before a strobe may arm
    localparam integer PRECHARGE_CLOCKS = 8;
    localparam integer TRACK_CLOCKS     = 5;

    logic clk       = 1'b0;
    logic rst_n     = 1'b0;
    logic strobe    = 1'b0;
    logic mode8     = 1'b0;
    logic ramp_half = 1'b0;
    logic cal       = 1'b0;
    real  in_level   = 0.0;
    real  vcal_level = 0.45;

    wire       comparator_out;
    wire       hold_request;
    wire       slave_track;
    wire       ramp_reset;
    wire       done;
    wire [7:0] code;
    real       held_level;
    real       slave_level;
    integer    predicted_code;

    integer checks   = 0;
    integer failures = 0;

    always #(CLOCK_PERIOD / 2.0) clk = !clk;

    sequencer dut (
        .clk            (clk),
        .rst_n          (rst_n),
        .strobe         (strobe),
        .mode8          (mode8),
        .ramp_half      (ramp_half),
        .comparator_out (comparator_out),
        .hold_request   (hold_request),
        .slave_track    (slave_track),
        .ramp_reset     (ramp_reset),
        .code           (code),
        .done           (done)
    );

    channel_model channel (
        .in_level       (in_level),
        .vcal_level     (vcal_level),
        .cal            (cal),
        .clk            (clk),
        .strobe         (strobe),
        .hold_request   (hold_request),
        .slave_track    (slave_track),
        .ramp_reset     (ramp_reset),
        .mode8          (mode8),
        .comparator_out (comparator_out),
        .held_level     (held_level),
        .slave_level    (slave_level),
        .predicted_code (predicted_code)
    );

    task automatic check(input logic pass, input string what);
        checks = checks + 1;
        if (pass !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    function automatic logic near(input real value, input real target);
        return (value - target <= TOLERANCE) && (target - value <= TOLERANCE);
    endfunction

    function automatic integer full_count(input logic eight_bit);
        return eight_bit ? 256 : 64;
    endfunction

    // Count the edges from the release until the synchronised comparator is high
    function automatic integer expected_code(input real level, input logic eight_bit,
                                             input logic half);
        real    crossing;
        integer value;
        crossing = (level - RAMP_START) * full_count(eight_bit) / FULL_SCALE
                   + (COMPARATOR_DELAY + PIN_DELAY) / CLOCK_PERIOD + (half ? 0.5 : 0.0);
        if (crossing < 0.0)
            crossing = 0.0;
        value = $rtoi(crossing) + LATENCY;
        if (value > full_count(eight_bit) - 1)
            value = full_count(eight_bit) - 1;
        return value;
    endfunction

    // Record the edges of every sequencer signal
    real    clock_rise_time  = 0.0;
    real    strobe_rise_time = 0.0;
    real    hold_rise_time   = 0.0;
    real    hold_fall_time   = 0.0;
    real    slave_fall_time  = 0.0;
    real    slave_rise_time  = 0.0;
    real    ramp_fall_time   = 0.0;
    real    ramp_rise_time   = 0.0;
    real    done_rise_time   = 0.0;
    integer done_pulses      = 0;
    integer hold_pulses      = 0;
    integer hold_rise_edge    = 0;
    integer edges_after_reset = 0;
    integer ramp_releases    = 0;
    integer releases_at_done = 0;
    integer model_checks     = 0;
    logic   running          = 1'b0;
    logic   overlap_expected = 1'b1;
    logic   unknown_seen     = 1'b0;

    always @(posedge clk)          clock_rise_time  = $realtime;
    always @(posedge strobe)       strobe_rise_time = $realtime;
    always @(negedge hold_request) hold_fall_time   = $realtime;
    always @(negedge slave_track)  slave_fall_time  = $realtime;
    always @(posedge slave_track)  slave_rise_time  = $realtime;
    always @(posedge ramp_reset)   ramp_rise_time   = $realtime;

    always @(negedge ramp_reset) begin
        ramp_fall_time = $realtime;
        ramp_releases  = ramp_releases + 1;
    end

    // Count the rising clock edges since reset was released
    always @(posedge rst_n) edges_after_reset = 0;

    always @(posedge clk)
        if (rst_n)
            edges_after_reset = edges_after_reset + 1;

    // Raise hold_request on the second clock edge after the strobe
    always @(posedge hold_request) begin
        hold_rise_time = $realtime;
        hold_rise_edge = edges_after_reset;
        hold_pulses    = hold_pulses + 1;
        if (running)
            check($realtime - strobe_rise_time > CLOCK_PERIOD
                  && $realtime - strobe_rise_time <= 2.0 * CLOCK_PERIOD + TOLERANCE,
                  $sformatf("hold_request rose %0.2f ns after strobe, not on the second edge",
                            $realtime - strobe_rise_time));
    end

    // Hold the master before any strobe ends
    always @(negedge strobe)
        if (running && overlap_expected)
            check(hold_rise_time >= strobe_rise_time && hold_rise_time < $realtime,
                  "strobe fell before hold_request rose");

    // Pulse done for exactly one clock
    always @(posedge done) begin
        done_rise_time = $realtime;
        done_pulses    = done_pulses + 1;
    end

    // Match every code to the model's count for its own release
    // Wait a tenth of a clock first, because code and done are written on the same edge.
    always @(posedge done) begin
        integer releases;
        releases         = ramp_releases - releases_at_done;
        releases_at_done = ramp_releases;
        #(CLOCK_PERIOD / 10.0);
        if (running) begin
            model_checks = model_checks + 1;
            check(releases == 1,
                  $sformatf("%0d ramp releases before this done", releases));
            check(code === predicted_code[7:0] && predicted_code >= 0 && predicted_code <= 255,
                  $sformatf("code %0d, model predicted %0d", code, predicted_code));
        end
    end

    always @(negedge done)
        if (running)
            check(near($realtime - done_rise_time, CLOCK_PERIOD),
                  $sformatf("done lasted %0.2f ns", $realtime - done_rise_time));

    // Change code only on the edge that raises done
    always @(posedge clk) begin
        logic [7:0] previous;
        previous = code;
        #(CLOCK_PERIOD / 10.0);
        if (running && code !== previous)
            check(done === 1'b1 && near(done_rise_time, clock_rise_time),
                  $sformatf("code moved from %0d to %0d without done", previous, code));
        if (running && ^{hold_request, slave_track, ramp_reset, done, code} === 1'bx)
            unknown_seen = 1'b1;
    end

    // Wait for the next done pulse, within a bound
    // Poll just after each clock edge, so that code has settled with done.
    task automatic wait_done(input integer pulses_before, output logic seen);
        integer clocks;
        clocks = 0;
        while (done_pulses == pulses_before && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            #(0.001);
            clocks = clocks + 1;
        end
        seen = (done_pulses > pulses_before);
    endtask

    // Drop the strobe after its width
    real  strobe_width = 40.0;
    event strobe_raised;

    always @(strobe_raised) begin
        #(strobe_width);
        strobe = 1'b0;
    end

    // Run one conversion and check its sequence
    //   phase: ns from a rising clock edge to the strobe edge
    task automatic convert(input real level, input logic eight_bit, input logic half,
                           input real width, input real phase,
                           output integer result);
        integer pulses_before;
        integer releases_before;
        integer counts;
        logic   seen;
        real    release_delay;

        in_level  = level;
        mode8     = eight_bit;
        ramp_half = half;
        counts    = full_count(eight_bit);

        @(posedge clk);
        #(phase);
        pulses_before   = done_pulses;
        releases_before = ramp_releases;
        strobe_width    = width;
        strobe          = 1'b1;
        -> strobe_raised;

        wait_done(pulses_before, seen);
        check(seen, $sformatf("no done for %0.3f V", level));
        result = code;

        // Check the steps against the conversion table
        release_delay = half ? 1.5 * CLOCK_PERIOD : CLOCK_PERIOD;
        check(near(slave_fall_time - hold_rise_time, 13.0 * CLOCK_PERIOD),
              "slave opened after a settle other than 13 clocks");
        check(near(hold_fall_time, done_rise_time),
              "hold_request did not drop with done");
        check(near(ramp_fall_time - slave_fall_time, release_delay),
              $sformatf("ramp released %0.2f ns after the slave opened",
                        ramp_fall_time - slave_fall_time));
        check(near(done_rise_time - slave_fall_time, (counts + 1) * CLOCK_PERIOD),
              $sformatf("count lasted %0.2f ns", done_rise_time - slave_fall_time - CLOCK_PERIOD));
        check(near(slave_rise_time, done_rise_time) && near(ramp_rise_time, done_rise_time),
              "slave_track or ramp_reset did not return with done");
        check(ramp_releases - releases_before == 1,
              $sformatf("ramp_reset fell %0d times in one conversion",
                        ramp_releases - releases_before));
        check(done_rise_time - strobe_rise_time <= (counts + 17) * CLOCK_PERIOD + TOLERANCE,
              "conversion longer than its clock budget");
        if (!eight_bit)
            check(code[7:6] == 2'b00, "code[7:6] set in 6-bit mode");
    endtask

    // Check a code against the ramp with the fixed latency, within one count
    task automatic check_code(input integer result, input real level, input logic eight_bit,
                              input logic half);
        integer expected;
        expected = expected_code(level, eight_bit, half);
        check(result - expected <= 1 && expected - result <= 1,
              $sformatf("code %0d for %0.3f V in %0s mode, expected %0d within one count",
                        result, level, eight_bit ? "8-bit" : "6-bit", expected));
    endtask

    // Pull comparator_out low for a while after its first rise
    // Force the net between the model and the sequencer, not the model's own
    // variable, so that the release hands the net back to the model's driver.
    logic chatter_low;
    logic chatter_back;

    task automatic chatter_after_rise(input real delay, input real width);
        @(posedge comparator_out);
        #(delay);
        force comparator_out = 1'b0;
        #(width / 2.0);
        chatter_low = (comparator_out === 1'b0) && (ramp_reset === 1'b0);
        #(width / 2.0);
        release comparator_out;
        #(0.001);
        chatter_back = (comparator_out === 1'b1) && (ramp_reset === 1'b0);
    endtask

    // Wait for a rising clock edge counted from the last reset release
    task automatic after_edge(input integer edge_number, input real delay);
        wait (edges_after_reset == edge_number);
        #(delay);
    endtask

    // Reset the sequencer and check hold_request through the precharge
    // hold_request must be high during reset and stay high until the
    // PRECHARGE_CLOCKS-th rising edge after rst_n rises, where it falls. The
    // task returns just after that edge.
    task automatic reset_and_precharge(input real low_time);
        if (rst_n !== 1'b0) begin
            rst_n = 1'b0;
            #(0.001);
            check(hold_request === 1'b1, "hold_request did not rise with the reset");
        end
        #(low_time);
        check(hold_request === 1'b1, "hold_request low during reset");
        rst_n = 1'b1;
        for (int clock = 1; clock <= PRECHARGE_CLOCKS; clock++) begin
            @(posedge clk);
            #(CLOCK_PERIOD / 10.0);
            check(hold_request === (clock < PRECHARGE_CLOCKS),
                  $sformatf("hold_request %b %0d clocks after reset", hold_request, clock));
            check(slave_track === 1'b1 && ramp_reset === 1'b1 && done === 1'b0,
                  $sformatf("slave, ramp or done moved %0d clocks after reset", clock));
        end
    endtask

    // Raise strobes that must not start a conversion after reset
    // One rises and falls in the precharge, one rises in it and falls after
    // it, and one rises 1 ns before the last track clock ends and stays high
    // into the first clock that may take a strobe.
    task automatic early_strobes();
        @(posedge rst_n);
        after_edge(1, 3.0);
        strobe = 1'b1;
        after_edge(5, 3.0);
        strobe = 1'b0;
        after_edge(6, 3.0);
        strobe = 1'b1;
        after_edge(PRECHARGE_CLOCKS + 1, 3.0);
        strobe = 1'b0;
        after_edge(PRECHARGE_CLOCKS + TRACK_CLOCKS - 1, CLOCK_PERIOD - 1.0);
        strobe = 1'b1;
        after_edge(PRECHARGE_CLOCKS + TRACK_CLOCKS + 3, 3.0);
        strobe = 1'b0;
    endtask

    // Check that the model still has the defaults that expected_code assumes
    function automatic logic same(input real value, input real target);
        return (value - target <= 1.0e-12) && (target - value <= 1.0e-12);
    endfunction

    task automatic check_model_defaults();
        check(same(channel.CLOCK_PERIOD, CLOCK_PERIOD) && same(channel.PIN_DELAY, PIN_DELAY)
              && channel.SYNCHRONISER_LATENCY == LATENCY,
              "model clock period, pin delay or latency differs from the bench");
        check(same(channel.RAMP_START_6, RAMP_START) && same(channel.RAMP_START_8, RAMP_START)
              && same(channel.RAMP_SLOPE_6, FULL_SCALE / (64.0 * CLOCK_PERIOD))
              && same(channel.RAMP_SLOPE_8, FULL_SCALE / (256.0 * CLOCK_PERIOD))
              && same(channel.RAMP_CURVATURE_6, 0.0) && same(channel.RAMP_CURVATURE_8, 0.0),
              "model ramp differs from the bench full scale");
        check(same(channel.COMPARATOR_DELAY_6, COMPARATOR_DELAY)
              && same(channel.COMPARATOR_DELAY_8, COMPARATOR_DELAY)
              && same(channel.COMPARATOR_DELAY_SLOPE_6, 0.0)
              && same(channel.COMPARATOR_DELAY_SLOPE_8, 0.0)
              && same(channel.COMPARATOR_OFFSET, 0.0)
              && same(channel.COMPARATOR_OFFSET_SLOPE, 0.0),
              "model comparator differs from the bench delay");
        check(same(channel.MASTER_PEDESTAL, 0.0) && same(channel.MASTER_PEDESTAL_SLOPE, 0.0)
              && same(channel.FOLLOWER_SHIFT, 0.0) && same(channel.FOLLOWER_GAIN, 1.0)
              && same(channel.FOLLOWER_CURVATURE, 0.0) && same(channel.SLAVE_PEDESTAL, 0.0)
              && same(channel.SLAVE_PEDESTAL_SLOPE, 0.0) && same(channel.SLAVE_DROOP, 0.0)
              && same(channel.SLAVE_DROOP_SLOPE, 0.0),
              "model level path is not ideal");
    endtask

    // Cover the ends and the middle of the input range
    function automatic real range_level(input integer index);
        case (index)
            0:       return 0.2;
            1:       return 0.475;
            default: return 0.75;
        endcase
    endfunction

    integer result;
    integer result_half;
    real    first_done_time;
    integer pulses_before;
    integer holds_before;
    logic   seen;

    initial begin
        $display("sequencer_tb: channel model defaults");
        check_model_defaults();

        $display("sequencer_tb: reset, precharge and strobes before the first track clocks end");
        fork
            early_strobes();
        join_none
        reset_and_precharge(23.0);
        pulses_before = done_pulses;
        holds_before  = hold_pulses;
        after_edge(PRECHARGE_CLOCKS + TRACK_CLOCKS + 3, 3.0);
        repeat (100) @(posedge clk);
        check(done_pulses == pulses_before && hold_pulses == holds_before,
              $sformatf("%0d conversions for strobes in the precharge and track clocks",
                        hold_pulses - holds_before));
        running = 1'b1;

        $display("sequencer_tb: codes across the input range");
        for (int i = 0; i < 3; i++) begin
            convert(range_level(i), 1'b0, 1'b0, 40.0, 5.0, result);
            check_code(result, range_level(i), 1'b0, 1'b0);
            repeat (5) @(posedge clk);
            convert(range_level(i), 1'b1, 1'b0, 40.0, 5.0, result);
            check_code(result, range_level(i), 1'b1, 1'b0);
            repeat (5) @(posedge clk);
        end

        $display("sequencer_tb: saturation above full scale");
        convert(1.3, 1'b0, 1'b0, 40.0, 5.0, result);
        check(result == 63, $sformatf("6-bit code %0d above full scale, expected 63", result));
        repeat (5) @(posedge clk);
        convert(1.08, 1'b0, 1'b0, 40.0, 5.0, result);
        check(result == 63, $sformatf("6-bit code %0d near full scale, expected 63", result));
        repeat (5) @(posedge clk);
        convert(1.3, 1'b1, 1'b0, 40.0, 5.0, result);
        check(result == 255, $sformatf("8-bit code %0d above full scale, expected 255", result));
        repeat (5) @(posedge clk);

        $display("sequencer_tb: worst strobe phase with a step after the strobe");
        in_level  = 0.3;
        mode8     = 1'b0;
        ramp_half = 1'b0;
        @(posedge clk);
        #(0.1);
        pulses_before = done_pulses;
        strobe = 1'b1;
        #(40.0);
        strobe = 1'b0;
        #(0.1);
        in_level = 0.7;
        wait_done(pulses_before, seen);
        check(seen, "no done after the worst-phase strobe");
        check_code(code, 0.3, 1'b0, 1'b0);
        repeat (5) @(posedge clk);
        convert(0.3, 1'b0, 1'b0, 40.0, CLOCK_PERIOD - 0.1, result);
        check_code(result, 0.3, 1'b0, 1'b0);
        repeat (5) @(posedge clk);

        $display("sequencer_tb: ramp released half a clock later");
        convert(0.45, 1'b0, 1'b0, 40.0, 5.0, result);
        check(near(ramp_fall_time - slave_fall_time, CLOCK_PERIOD),
              "ramp not released on the rising edge");
        repeat (5) @(posedge clk);
        convert(0.45, 1'b0, 1'b1, 40.0, 5.0, result_half);
        check(near(ramp_fall_time - slave_fall_time, 1.5 * CLOCK_PERIOD),
              "ramp not released on the falling edge");
        check(result == expected_code(0.45, 1'b0, 1'b0)
              && result_half == expected_code(0.45, 1'b0, 1'b1),
              $sformatf("codes %0d and %0d at 0.45 V for the two release edges", result,
                        result_half));
        repeat (5) @(posedge clk);
        convert(0.46, 1'b0, 1'b0, 40.0, 5.0, result);
        repeat (5) @(posedge clk);
        convert(0.46, 1'b0, 1'b1, 40.0, 5.0, result_half);
        check(result_half == result + 1
              && result_half == expected_code(0.46, 1'b0, 1'b1),
              $sformatf("codes %0d and %0d at 0.46 V for the two release edges", result,
                        result_half));
        repeat (5) @(posedge clk);
        convert(0.6, 1'b1, 1'b1, 40.0, 5.0, result_half);
        check(result_half == expected_code(0.6, 1'b1, 1'b1),
              $sformatf("8-bit code %0d with the late release", result_half));
        repeat (5) @(posedge clk);

        $display("sequencer_tb: next strobe 5 clocks after done");
        convert(0.25, 1'b0, 1'b0, 40.0, 0.1, result);
        check_code(result, 0.25, 1'b0, 1'b0);
        first_done_time = done_rise_time;
        repeat (4) @(posedge clk);
        convert(0.65, 1'b0, 1'b0, 40.0, 0.1, result);
        check_code(result, 0.65, 1'b0, 1'b0);
        check(near(strobe_rise_time - first_done_time, 5.0 * CLOCK_PERIOD + 0.1),
              $sformatf("second strobe %0.2f ns after done, not 5 clocks",
                        strobe_rise_time - first_done_time));
        repeat (5) @(posedge clk);

        $display("sequencer_tb: one done per strobe");
        in_level      = 0.45;
        mode8         = 1'b0;
        ramp_half     = 1'b0;
        pulses_before = done_pulses;
        holds_before  = hold_pulses;
        #(3.0);
        repeat (4) begin
            strobe = 1'b1;
            #(1000.0);
            check_code(code, 0.45, 1'b0, 1'b0);
            strobe = 1'b0;
            #(1000.0);
        end
        check(done_pulses - pulses_before == 4 && hold_pulses - holds_before == 4,
              $sformatf("%0d done pulses and %0d conversions for 4 strobes of 1 us",
                        done_pulses - pulses_before, hold_pulses - holds_before));
        pulses_before = done_pulses;
        convert(0.7, 1'b1, 1'b0, 3000.0, 5.0, result);
        check_code(result, 0.7, 1'b1, 1'b0);
        wait (strobe == 1'b0);
        repeat (5) @(posedge clk);
        check(done_pulses - pulses_before == 1,
              "8-bit strobe held past done converted more than once");

        $display("sequencer_tb: strobe edges that must not start a conversion");
        overlap_expected = 1'b0;
        pulses_before    = done_pulses;
        holds_before     = hold_pulses;
        fork
            // Raise a second strobe during the count and hold it past done
            begin
                #(400.0);
                strobe = 1'b1;
            end
        join_none
        convert(0.45, 1'b0, 1'b0, 300.0, 5.0, result);
        check_code(result, 0.45, 1'b0, 1'b0);
        repeat (100) @(posedge clk);
        check(done_pulses - pulses_before == 1 && hold_pulses - holds_before == 1,
              $sformatf("%0d conversions for a strobe that rose during the count",
                        hold_pulses - holds_before));
        strobe = 1'b0;
        repeat (5) @(posedge clk);

        // Hold the strobe past done, then drop it across a single clock edge
        pulses_before = done_pulses;
        holds_before  = hold_pulses;
        convert(0.45, 1'b0, 1'b0, 1002.0, 5.0, result);
        wait (strobe == 1'b0);
        #(CLOCK_PERIOD / 2.0);
        strobe = 1'b1;
        repeat (100) @(posedge clk);
        check(done_pulses - pulses_before == 1 && hold_pulses - holds_before == 1,
              $sformatf("%0d conversions for a held strobe with a %0.1f ns gap",
                        hold_pulses - holds_before, CLOCK_PERIOD / 2.0));
        strobe = 1'b0;
        repeat (5) @(posedge clk);
        overlap_expected = 1'b1;

        $display("sequencer_tb: mode pins moved during a count");
        fork
            // Move them inside the half clock after the release
            begin
                @(negedge ramp_reset);
                #(2.0);
                mode8     = 1'b1;
                ramp_half = 1'b1;
            end
        join_none
        convert(0.45, 1'b0, 1'b0, 40.0, 5.0, result);
        check(result == expected_code(0.45, 1'b0, 1'b0),
              $sformatf("code %0d after the mode pins moved, expected %0d", result,
                        expected_code(0.45, 1'b0, 1'b0)));
        repeat (5) @(posedge clk);

        $display("sequencer_tb: comparator chatter at the crossing");
        chatter_low  = 1'b0;
        chatter_back = 1'b0;
        fork
            chatter_after_rise(1.5 * CLOCK_PERIOD, 2.5 * CLOCK_PERIOD);
        join_none
        convert(0.45, 1'b0, 1'b0, 40.0, 5.0, result);
        disable chatter_after_rise;
        release comparator_out;
        check(chatter_low && chatter_back,
              "comparator_out was not pulled low and handed back during the count");
        check(result == expected_code(0.45, 1'b0, 1'b0),
              $sformatf("code %0d with comparator chatter, expected %0d", result,
                        expected_code(0.45, 1'b0, 1'b0)));
        repeat (5) @(posedge clk);

        $display("sequencer_tb: strobe high through reset starts nothing");
        running = 1'b0;
        #(3.0);
        strobe  = 1'b1;
        reset_and_precharge(25.0);
        pulses_before = done_pulses;
        holds_before  = hold_pulses;
        repeat (300) @(posedge clk);
        check(done_pulses == pulses_before && hold_pulses == holds_before,
              "a strobe already high at reset release started a conversion");
        strobe = 1'b0;
        repeat (5) @(posedge clk);
        running = 1'b1;
        convert(0.5, 1'b0, 1'b0, 40.0, 5.0, result);
        check_code(result, 0.5, 1'b0, 1'b0);
        repeat (5) @(posedge clk);

        $display("sequencer_tb: reset during a count, then the first strobe that may arm");
        in_level  = 0.3;
        mode8     = 1'b0;
        ramp_half = 1'b0;
        @(posedge clk);
        #(5.0);
        strobe = 1'b1;
        #(40.0);
        strobe = 1'b0;
        @(negedge ramp_reset);
        repeat (10) @(posedge clk);
        running = 1'b0;
        #(2.0);
        reset_and_precharge(13.0);

        // The aborted count released the ramp without a done
        releases_at_done = ramp_releases;
        repeat (TRACK_CLOCKS - 1) @(posedge clk);
        running = 1'b1;
        convert(0.6, 1'b0, 1'b0, 40.0, 0.1, result);
        check_code(result, 0.6, 1'b0, 1'b0);
        check(hold_rise_edge == PRECHARGE_CLOCKS + TRACK_CLOCKS + 2,
              $sformatf("hold_request rose on edge %0d after reset for a strobe in clock %0d",
                        hold_rise_edge, PRECHARGE_CLOCKS + TRACK_CLOCKS + 1));

        // Let the model check of the last conversion run
        repeat (2) @(posedge clk);
        check(model_checks == done_pulses,
              $sformatf("%0d codes matched to the model for %0d conversions",
                        model_checks, done_pulses));
        check(!unknown_seen, "an output was unknown after reset");
        $display("sequencer_tb: %0d checks, %0d codes against the model, %0d failed",
                 checks, model_checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs without printing a result
    initial begin
        #(1_000_000.0);
        $display("sequencer_tb: watchdog expired");
        $finish;
    end

endmodule


module sequencer_reset_tb;

    localparam real CLOCK_PERIOD = 10.0;  // ns

    logic clk       = 1'b0;
    logic rst_n     = 1'b1;
    logic strobe    = 1'b0;
    logic mode8     = 1'b0;
    logic ramp_half = 1'b0;
    logic cal       = 1'b0;
    real  in_level   = 0.45;
    real  vcal_level = 0.45;

    wire       comparator_out;
    wire       hold_request;
    wire       slave_track;
    wire       ramp_reset;
    wire       done;
    wire [7:0] code;
    real       held_level;
    real       slave_level;
    integer    predicted_code;

    // Precharge and track clocks after reset, before a strobe may arm
    localparam integer WAKE_CLOCKS = 13;

    logic [11:0] unknown_bits = 12'b0;
    logic        watching     = 1'b0;
    integer      done_pulses  = 0;

    always #(CLOCK_PERIOD / 2.0) clk = !clk;

    sequencer dut (
        .clk            (clk),
        .rst_n          (rst_n),
        .strobe         (strobe),
        .mode8          (mode8),
        .ramp_half      (ramp_half),
        .comparator_out (comparator_out),
        .hold_request   (hold_request),
        .slave_track    (slave_track),
        .ramp_reset     (ramp_reset),
        .code           (code),
        .done           (done)
    );

    channel_model channel (
        .in_level       (in_level),
        .vcal_level     (vcal_level),
        .cal            (cal),
        .clk            (clk),
        .strobe         (strobe),
        .hold_request   (hold_request),
        .slave_track    (slave_track),
        .ramp_reset     (ramp_reset),
        .mode8          (mode8),
        .comparator_out (comparator_out),
        .held_level     (held_level),
        .slave_level    (slave_level),
        .predicted_code (predicted_code)
    );

    wire [11:0] outputs = {hold_request, slave_track, ramp_reset, done, code};

    // Flag every output bit that is ever X or Z
    always @(outputs or clk)
        if (watching)
            for (int i = 0; i < 12; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown_bits[i] = 1'b1;

    always @(posedge done) done_pulses = done_pulses + 1;

    task automatic pulse_strobe(input real width);
        @(posedge clk);
        #(3.0);
        strobe = 1'b1;
        #(width);
        strobe = 1'b0;
    endtask

    initial begin
        $display("sequencer_reset_tb: reset with known inputs");
        #(3.0);
        rst_n = 1'b0;
        #(0.001);
        watching = 1'b1;
        #(24.0);
        rst_n = 1'b1;

        // Convert in both modes, then reset in the middle of a count
        // The strobe must be seen low after the precharge and track clocks
        // before it arms.
        $display("sequencer_reset_tb: conversions and a reset during a count");
        repeat (WAKE_CLOCKS) @(posedge clk);
        pulse_strobe(40.0);
        repeat (80) @(posedge clk);
        mode8     = 1'b1;
        ramp_half = 1'b1;
        pulse_strobe(40.0);
        repeat (270) @(posedge clk);
        mode8     = 1'b0;
        ramp_half = 1'b0;
        pulse_strobe(40.0);
        repeat (30) @(posedge clk);
        #(2.0);
        rst_n = 1'b0;
        #(13.0);
        rst_n = 1'b1;
        repeat (WAKE_CLOCKS) @(posedge clk);
        pulse_strobe(40.0);
        repeat (80) @(posedge clk);

        if (done_pulses != 3) begin
            $display("sequencer_reset_tb: %0d conversions finished instead of 3, no result",
                     done_pulses);
            $finish;
        end
        $display("sequencer_reset_tb: %0d conversions finished", done_pulses);
        $display("reset_unknown_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
