// Model conversions

`timescale 1ns/1ps

// Each line of +conversions=FILE is "cal level mode8 ramp_half", and each
// conversion prints one line "code N predicted N slave V". The channel's
// parameters come from channel_parameters.svh on the include path.
module model_convert_tb;

    localparam real    CLOCK_PERIOD   = 10.0;
    localparam real    STROBE_PHASE   = 8.3;    // ns after a rising clock edge, as the decks
    localparam real    STROBE_WIDTH   = 40.0;
    localparam real    LEVEL_SETUP    = 150.0;  // ns from a new level to its strobe
    localparam integer TIMEOUT_CLOCKS = 400;
    localparam integer WAKE_CLOCKS    = 13;     // precharge and track clocks after reset

    logic clk       = 1'b0;
    logic rst_n     = 1'b0;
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

    channel_model #(
`include "channel_parameters.svh"
    ) channel (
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

    integer file;
    integer fields;
    integer select;
    integer eight_bit;
    integer half;
    integer clocks;
    integer number;
    real    level;
    real    slave_open;
    string  path;

    always @(negedge slave_track) slave_open = slave_level;

    initial begin
        if (!$value$plusargs("conversions=%s", path)) begin
            $display("model_convert_tb: no +conversions=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model_convert_tb: cannot open %s", path);
            $finish;
        end

        // Release reset and wait until a strobe may arm
        #(23.0);
        rst_n = 1'b1;
        repeat (WAKE_CLOCKS) @(posedge clk);

        // Convert each line
        number = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %f %d %d\n", select, level, eight_bit, half);
            if (fields != 4) begin
                if (!$feof(file))
                    $display("model_convert_tb: line %0d of %s is not cal level mode8 ramp_half",
                             number + 1, path);
                break;
            end

            // Set the level and pins while the master tracks
            cal        = (select != 0);
            mode8      = (eight_bit != 0);
            ramp_half  = (half != 0);
            in_level   = level;
            vcal_level = level;
            #(LEVEL_SETUP);
            @(posedge clk);
            #(STROBE_PHASE);
            strobe = 1'b1;
            #(STROBE_WIDTH);
            strobe = 1'b0;

            // Wait for done, then let the master reacquire
            clocks = 0;
            while (done !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
                @(posedge clk);
                #(0.001);
                clocks = clocks + 1;
            end
            if (done !== 1'b1) begin
                $display("model_convert_tb: no done for line %0d", number + 1);
                $finish;
            end
            $display("code %0d predicted %0d slave %.6f", code, predicted_code, slave_open);
            number = number + 1;
            repeat (5) @(posedge clk);
        end
        $display("model_convert_tb: %0d conversions", number);
        $finish;
    end

endmodule
