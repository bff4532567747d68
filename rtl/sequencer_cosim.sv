`timescale 1ns / 1ps

// d_cosim wrapper
// in_bits: CLK, PARK_N, COARSE[6:0], FINE_IN[4:0] from bit 13 down
// out_bits: LASER, RST, AZ, GATE, ISO, HOLD, FINE[4:0], READY from bit 11 down
module sequencer_cosim (
    input  wire [13:0] in_bits,
    output wire [11:0] out_bits
);

    sequencer core (
        .CLK(in_bits[13]),
        .PARK_N(in_bits[12]),
        .COARSE(in_bits[11:5]),
        .FINE_IN(in_bits[4:0]),
        .LASER(out_bits[11]),
        .RST(out_bits[10]),
        .AZ(out_bits[9]),
        .GATE(out_bits[8]),
        .ISO(out_bits[7]),
        .HOLD(out_bits[6]),
        .FINE(out_bits[5:1]),
        .READY(out_bits[0])
    );

endmodule
