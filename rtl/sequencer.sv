// Conversion sequencer

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic       mode8,
    input  logic       ramp_half,
    input  logic       comparator_out,
    output logic       hold_request,
    output logic       slave_track,
    output logic       ramp_reset,
    output logic [7:0] code,
    output logic       done
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] OPEN   = 3'd2;
    localparam logic [2:0] COUNT  = 3'd3;
    localparam logic [2:0] LATCH  = 3'd4;
    localparam logic [2:0] WAKE   = 3'd5;

    // The slave opens 13 clocks after hold_request rises. A full-range fall
    // onto the 1 pF slave is slowest at ff, 1.62 V and 125 C, where the
    // servo holds the follower sink lowest.
    localparam logic [7:0] SETTLE_LAST = 8'd11;

    // hold_request stays high through reset and for 8 clocks after it. The
    // boost capacitors of the master and mux switches charge while the master
    // holds and the mux is open.
    localparam logic [7:0] PRECHARGE_CLOCKS = 8'd8;

    // The master then tracks for 5 clocks before a strobe can arm.
    localparam logic [7:0] TRACK_CLOCKS = 8'd5;
    localparam logic [7:0] WAKE_LAST    = PRECHARGE_CLOCKS + TRACK_CLOCKS - 8'd1;

    logic       strobe_meta;
    logic       strobe_sync;
    logic       armed;
    logic       comparator_meta;
    logic       comparator_sync;
    logic [2:0] state;
    logic [2:0] state_next;
    logic [7:0] ticks;
    logic [7:0] ticks_next;
    logic       mode8_held;
    logic       ramp_half_held;
    logic [7:0] count;
    logic [7:0] count_next;
    logic       crossed;
    logic       start;
    logic       count_end;
    logic [7:0] count_full;
    logic       ramp_reset_rise;
    logic       ramp_reset_fall;

    // Synchronise strobe and comparator_out
    // The strobe stages reset high, so that only a strobe really seen low
    // after reset can arm a conversion.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strobe_meta     <= 1'b1;
            strobe_sync     <= 1'b1;
            comparator_meta <= 1'b0;
            comparator_sync <= 1'b0;
        end else begin
            strobe_meta     <= strobe;
            strobe_sync     <= strobe_meta;
            comparator_meta <= comparator_out;
            comparator_sync <= comparator_meta;
        end
    end

    // Arm once the strobe has been seen low since the last conversion
    // After reset the strobe must be seen low once the track clocks have
    // passed, so a strobe that rose before then cannot start a conversion.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            armed <= 1'b0;
        else if (hold_request)
            armed <= 1'b0;
        else if (state != WAKE && !strobe_sync)
            armed <= 1'b1;
    end

    // hold_request is the gated second synchroniser stage, so it rises with
    // strobe_sync at most 20 ns after the strobe edge. The master holds on
    // strobe OR hold_request, and a 40 ns strobe must overlap hold_request
    // with margin for its driver. Only hold_request and strobe_sync sample
    // strobe_meta, and the state machine follows hold_request.
    assign start = (state == IDLE) && !hold_request && armed
                   && strobe_meta && !strobe_sync;

    assign count_full = mode8_held ? 8'd255 : 8'd63;
    assign count_end  = (ticks == count_full);

    // Step the conversion
    always_comb begin
        state_next = state;
        ticks_next = ticks;
        case (state)
            WAKE: begin
                if (ticks == WAKE_LAST) begin
                    state_next = IDLE;
                    ticks_next = 8'd0;
                end else begin
                    ticks_next = ticks + 8'd1;
                end
            end
            IDLE: begin
                if (hold_request) begin
                    state_next = SETTLE;
                    ticks_next = 8'd0;
                end
            end
            SETTLE: begin
                if (ticks == SETTLE_LAST) begin
                    state_next = OPEN;
                    ticks_next = 8'd0;
                end else begin
                    ticks_next = ticks + 8'd1;
                end
            end
            OPEN: begin
                state_next = COUNT;
                ticks_next = 8'd0;
            end
            COUNT: begin
                if (count_end) begin
                    state_next = LATCH;
                    ticks_next = 8'd0;
                end else begin
                    ticks_next = ticks + 8'd1;
                end
            end
            LATCH: begin
                state_next = IDLE;
            end
            default: begin
                state_next = IDLE;
                ticks_next = 8'd0;
            end
        endcase
    end

    // Count edges until the comparator is seen high, saturating
    always_comb begin
        count_next = count;
        if (state == OPEN)
            count_next = 8'd0;
        else if (state == COUNT && !crossed && !comparator_sync
                 && count != count_full)
            count_next = count + 8'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= WAKE;
            ticks          <= 8'd0;
            mode8_held     <= 1'b0;
            ramp_half_held <= 1'b0;
            count          <= 8'd0;
            crossed        <= 1'b0;
            code           <= 8'd0;
        end else begin
            state <= state_next;
            ticks <= ticks_next;
            count <= count_next;

            // Hold the mode pins for the whole conversion
            if (state == IDLE && hold_request) begin
                mode8_held     <= mode8;
                ramp_half_held <= ramp_half;
            end

            if (state == OPEN)
                crossed <= 1'b0;
            else if (state == COUNT && comparator_sync)
                crossed <= 1'b1;

            if (state == COUNT && count_end)
                code <= count_next;
        end
    end

    // Register every output that drives an analog block
    // The master holds until done, so the follower output stays still while
    // the slave holds. A probed node that keeps switching would otherwise
    // reach the slave through the 2 fF across its transmission gate.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_request    <= 1'b1;
            slave_track     <= 1'b1;
            ramp_reset_rise <= 1'b1;
            done            <= 1'b0;
        end else begin
            hold_request    <= (state_next == WAKE && ticks_next < PRECHARGE_CLOCKS) || start
                               || state_next == SETTLE || state_next == OPEN
                               || state_next == COUNT;
            slave_track     <= !(state_next == OPEN || state_next == COUNT);
            ramp_reset_rise <= !(state_next == COUNT);
            done            <= (state_next == LATCH);
        end
    end

    // Delay the ramp release by half a clock
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            ramp_reset_fall <= 1'b1;
        else
            ramp_reset_fall <= ramp_reset_rise;
    end

    // Only one input of the OR moves at a time, and ramp_half_held changes
    // while ramp_reset_rise is high, so ramp_reset cannot glitch.
    assign ramp_reset = ramp_reset_rise || (ramp_half_held && ramp_reset_fall);

endmodule
