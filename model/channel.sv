// Channel model

`timescale 1ns/1ps

module channel_model #(
    // Levels are in volts and times in ns. The defaults are the design's
    // nominal values; the model bench replaces every one from block runs.
    parameter real REFERENCE_LEVEL = 0.45,     // servo reference, centre of every fit

    // Master track-and-hold
    parameter real MASTER_PEDESTAL       = 0.0,  // held minus input at the reference
    parameter real MASTER_PEDESTAL_SLOPE = 0.0,  // its change per volt of input
    parameter real MASTER_PEDESTAL_CURVATURE = 0.0,  // 1/V
    parameter real CAL_PATH_OFFSET       = 0.0,  // extra pedestal through vcal
    parameter real CAL_PATH_SLOPE        = 0.0,

    // Follower pair
    parameter real FOLLOWER_SHIFT     = 0.0,     // output minus held at the reference
    parameter real FOLLOWER_GAIN      = 1.0,
    parameter real FOLLOWER_CURVATURE = 0.0,     // 1/V

    // Slave track-and-hold
    parameter real SLAVE_PEDESTAL       = 0.0,   // held minus follower at the reference
    parameter real SLAVE_PEDESTAL_SLOPE = 0.0,
    parameter real SLAVE_DROOP          = 0.0,   // V/ns at the reference
    parameter real SLAVE_DROOP_SLOPE    = 0.0,   // 1/ns

    // Ramp, from its release at the ramp pin
    parameter real RAMP_START_6     = 0.0,
    parameter real RAMP_SLOPE_6     = 1.1 / 640.0,   // V/ns, four legs
    parameter real RAMP_CURVATURE_6 = 0.0,           // V/ns^2
    parameter real RAMP_START_8     = 0.0,
    parameter real RAMP_SLOPE_8     = 1.1 / 2560.0,  // V/ns, one leg
    parameter real RAMP_CURVATURE_8 = 0.0,

    // Comparator, flipping once the ramp passes level plus offset
    // The ramp's approach pulls the held level up through the input pair
    // (the kick), and the ramp's slope and curvature are fitted through its
    // crossings, where the comparator loads it.
    parameter real COMPARATOR_OFFSET        = 0.0,   // V at the reference
    parameter real COMPARATOR_OFFSET_SLOPE  = 0.0,
    parameter real COMPARATOR_DELAY_6       = 1.0,   // ns at the reference
    parameter real COMPARATOR_DELAY_SLOPE_6 = 0.0,   // ns/V
    parameter real COMPARATOR_DELAY_8       = 1.0,
    parameter real COMPARATOR_DELAY_SLOPE_8 = 0.0,
    parameter real COMPARATOR_KICK_6        = 0.0,   // V at the reference
    parameter real COMPARATOR_KICK_SLOPE_6  = 0.0,
    parameter real COMPARATOR_KICK_8        = 0.0,
    parameter real COMPARATOR_KICK_SLOPE_8  = 0.0,

    // Logic pins and count
    // The pins stand for d_cosim's bridges: 50 ps into the logic, 50 ps out,
    // and half of a 100 ps edge. The clock and comparator_out share the input
    // delay, so only the release carries all three.
    parameter real    PIN_DELAY             = 0.15,
    parameter real    CLOCK_PERIOD          = 10.0,
    parameter integer SYNCHRONISER_LATENCY  = 2
) (
    input  real    in_level,
    input  real    vcal_level,
    input  logic   cal,
    input  logic   clk,
    input  logic   strobe,
    input  logic   hold_request,
    input  logic   slave_track,
    input  logic   ramp_reset,
    input  logic   mode8,
    output logic   comparator_out,
    output real    held_level,
    output real    slave_level,
    output integer predicted_code
);

    real    follower_level;
    real    slave_open_level;
    real    slave_open_time;
    real    count_start_time;
    integer release_number;

    wire master_hold = strobe || hold_request;

    initial begin
        held_level       = 0.0;
        follower_level   = 0.0;
        slave_level      = 0.0;
        slave_open_level = 0.0;
        slave_open_time  = 0.0;
        count_start_time = 0.0;
        release_number   = 0;
        predicted_code   = 0;
        comparator_out   = 1'b0;
    end

    function automatic real source_level();
        return cal ? vcal_level : in_level;
    endfunction

    function automatic real master_pedestal(input real level);
        real x;
        x = level - REFERENCE_LEVEL;
        return MASTER_PEDESTAL + MASTER_PEDESTAL_SLOPE * x + MASTER_PEDESTAL_CURVATURE * x * x
               + (cal ? CAL_PATH_OFFSET + CAL_PATH_SLOPE * x : 0.0);
    endfunction

    function automatic real follower(input real level);
        real x;
        x = level - REFERENCE_LEVEL;
        return level + FOLLOWER_SHIFT + (FOLLOWER_GAIN - 1.0) * x + FOLLOWER_CURVATURE * x * x;
    endfunction

    function automatic real slave_pedestal(input real level);
        return SLAVE_PEDESTAL + SLAVE_PEDESTAL_SLOPE * (level - REFERENCE_LEVEL);
    endfunction

    // Held slave level at a time after it opened
    function automatic real slave_at(input real time_ns);
        return slave_open_level + (SLAVE_DROOP + SLAVE_DROOP_SLOPE
               * (slave_open_level - REFERENCE_LEVEL)) * (time_ns - slave_open_time);
    endfunction

    function automatic real ramp_at(input logic eight_bit, input real elapsed);
        if (eight_bit)
            return RAMP_START_8 + RAMP_SLOPE_8 * elapsed + RAMP_CURVATURE_8 * elapsed * elapsed;
        return RAMP_START_6 + RAMP_SLOPE_6 * elapsed + RAMP_CURVATURE_6 * elapsed * elapsed;
    endfunction

    function automatic real comparator_offset();
        return COMPARATOR_OFFSET + COMPARATOR_OFFSET_SLOPE * (slave_open_level - REFERENCE_LEVEL);
    endfunction

    function automatic real comparator_kick(input logic eight_bit);
        if (eight_bit)
            return COMPARATOR_KICK_8 + COMPARATOR_KICK_SLOPE_8 * (slave_open_level - REFERENCE_LEVEL);
        return COMPARATOR_KICK_6 + COMPARATOR_KICK_SLOPE_6 * (slave_open_level - REFERENCE_LEVEL);
    endfunction

    function automatic real comparator_delay(input logic eight_bit, input real level);
        if (eight_bit)
            return COMPARATOR_DELAY_8 + COMPARATOR_DELAY_SLOPE_8 * (level - REFERENCE_LEVEL);
        return COMPARATOR_DELAY_6 + COMPARATOR_DELAY_SLOPE_6 * (level - REFERENCE_LEVEL);
    endfunction

    // Find when the ramp passes the drooping, kicked slave, by bisection
    // A negative result means that it never does within the longest count.
    function automatic real crossing_after(input logic eight_bit, input real release_time);
        real low;
        real high;
        real middle;
        real threshold;
        threshold = comparator_offset() + comparator_kick(eight_bit);
        low       = 0.0;
        high      = 300.0 * CLOCK_PERIOD;
        if (ramp_at(eight_bit, low) - slave_at(release_time) >= threshold)
            return 0.0;
        if (ramp_at(eight_bit, high) - slave_at(release_time + high) < threshold)
            return -1.0;
        repeat (50) begin
            middle = (low + high) / 2.0;
            if (ramp_at(eight_bit, middle) - slave_at(release_time + middle) >= threshold)
                high = middle;
            else
                low = middle;
        end
        return high;
    endfunction

    // Put the flip on the 1 ps grid, off the clock edges
    // A flip on a rising edge would be seen before or after it depending on
    // which event Icarus scheduled first, so move it 1 ps later, where the
    // count equation puts it too.
    function automatic real flip_on_grid(input real flip_time);
        real on_grid;
        real from_edge;
        on_grid   = $floor(flip_time * 1000.0 + 0.5) / 1000.0;
        from_edge = on_grid - count_start_time
                    - CLOCK_PERIOD * $floor((on_grid - count_start_time) / CLOCK_PERIOD + 0.5);
        if (from_edge < 0.0005 && from_edge > -0.0005)
            on_grid = on_grid + 0.001;
        return on_grid;
    endfunction

    // Count edges from the release to the flip, with latency and saturation
    function automatic integer count_of(input logic eight_bit, input real flip_time);
        integer full;
        integer counted;
        full    = eight_bit ? 255 : 63;
        counted = $rtoi($floor((flip_time - count_start_time) / CLOCK_PERIOD))
                  + SYNCHRONISER_LATENCY;
        if (counted < 0)
            counted = 0;
        if (counted > full)
            counted = full;
        return counted;
    endfunction

    // Track the source unless strobe or hold_request is high
    always @(in_level or vcal_level or cal or master_hold)
        if (!master_hold)
            held_level = source_level();

    always @(posedge master_hold)
        held_level = source_level() + master_pedestal(source_level());

    // Copy the held level through the followers while the slave tracks
    always @(held_level)
        follower_level = follower(held_level);

    always @(follower_level or slave_track)
        if (slave_track)
            slave_level = follower_level;

    always @(negedge slave_track) begin
        slave_open_level = follower_level + slave_pedestal(follower_level);
        slave_open_time  = $realtime;
        slave_level      = slave_open_level;
    end

    // Note the clock edge that starts the count
    always @(posedge clk)
        if (ramp_reset)
            count_start_time = $realtime;

    // Release the ramp and schedule the flip
    task automatic flip_at(input integer number, input real wait_ns);
        #(wait_ns);
        if (number == release_number && !ramp_reset) begin
            slave_level    = slave_at($realtime);
            comparator_out = 1'b1;
        end
    endtask

    always @(negedge ramp_reset) begin
        logic eight_bit;
        real  release_time;
        real  crossing;
        real  flip;
        eight_bit      = mode8;
        release_time   = $realtime + PIN_DELAY;
        release_number = release_number + 1;
        crossing       = crossing_after(eight_bit, release_time);
        if (crossing >= 0.0) begin
            flip = flip_on_grid(release_time + crossing
                   + comparator_delay(eight_bit, slave_at(release_time + crossing)));
            predicted_code = count_of(eight_bit, flip);
            fork
                flip_at(release_number, flip - $realtime);
            join_none
        end else begin
            predicted_code = eight_bit ? 255 : 63;
        end
    end

    // Drop comparator_out once the ramp is back at 0 V
    always @(posedge ramp_reset)
        comparator_out <= #(COMPARATOR_DELAY_6) 1'b0;

endmodule
