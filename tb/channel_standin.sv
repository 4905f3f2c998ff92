// Behavioural channel for the logic bench

`timescale 1ns/1ps

module channel_standin #(
    parameter real FULL_SCALE       = 1.1,   // V at the last count
    parameter real CLOCK_PERIOD     = 10.0,  // ns
    parameter real COMPARATOR_DELAY = 1.0    // ns
) (
    input  real  input_level,
    input  real  chatter,       // ns low after the first rise, 0 for none
    input  logic strobe,
    input  logic hold_request,
    input  logic slave_track,
    input  logic ramp_reset,
    input  logic mode8,
    output logic comparator_out
);

    real    master_level;
    real    slave_level;
    real    ramp_slope;     // V/ns
    integer release_number;

    wire master_hold = strobe || hold_request;

    initial begin
        master_level   = 0.0;
        slave_level    = 0.0;
        ramp_slope     = 0.0;
        release_number = 0;
        comparator_out = 1'b0;
    end

    // Track the input unless strobe or hold_request is high
    always @(input_level or master_hold)
        if (!master_hold)
            master_level = input_level;

    // Copy the master while the slave tracks
    always @(master_level or slave_track)
        if (slave_track)
            slave_level = master_level;

    // Raise comparator_out once the ramp passes the slave
    task automatic flip_after(input integer number, input real wait_ns);
        #(wait_ns);
        if (number == release_number && !ramp_reset)
            comparator_out = 1'b1;

        // Drop back once for a noisy crossing, after the high has been sampled
        if (chatter > 0.0) begin
            #(1.5 * CLOCK_PERIOD);
            if (number == release_number && !ramp_reset)
                comparator_out = 1'b0;
            #(chatter);
            if (number == release_number && !ramp_reset)
                comparator_out = 1'b1;
        end
    endtask

    // Start the ramp from 0 V, reaching full scale after 64 or 256 clocks
    always @(negedge ramp_reset) begin
        ramp_slope     = FULL_SCALE / ((mode8 ? 256.0 : 64.0) * CLOCK_PERIOD);
        release_number = release_number + 1;
        fork
            flip_after(release_number,
                       (slave_level > 0.0 ? slave_level / ramp_slope : 0.0)
                       + COMPARATOR_DELAY);
        join_none
    end

    // Drop comparator_out once the ramp is back at 0 V
    always @(posedge ramp_reset)
        comparator_out <= #(COMPARATOR_DELAY) 1'b0;

endmodule
