// Sequencer wrapper for d_cosim

// ngspice time is rounded to this tick
`timescale 1ps/1ps

// ivlng maps the nodes of a d_cosim instance onto each vector MSB first, so
// the first input node drives dig_in[5] (clk) and the first output node is
// dig_out[11] (hold_request). An instance lists its nodes in this order:
//   [clk rst_n strobe mode8 ramp_half comparator_out]
//   [hold_request slave_track ramp_reset done code7 code6 ... code0]
module sequencer_cosim (
    input  wire [5:0]  dig_in,
    output wire [11:0] dig_out
);

    sequencer core (
        .clk            (dig_in[5]),
        .rst_n          (dig_in[4]),
        .strobe         (dig_in[3]),
        .mode8          (dig_in[2]),
        .ramp_half      (dig_in[1]),
        .comparator_out (dig_in[0]),
        .hold_request   (dig_out[11]),
        .slave_track    (dig_out[10]),
        .ramp_reset     (dig_out[9]),
        .done           (dig_out[8]),
        .code           (dig_out[7:0])
    );

endmodule
