`timescale 1ns / 1ps

// d_cosim wrapper with its own 500 MHz clock
// in_bits: PARK_N, COARSE[6:0], FINE_IN[4:0] from bit 12 down
// out_bits: LASER, RST, AZ, GATE, ISO, HOLD, FINE[4:0], READY from bit 11 down
// The clock is made here rather than passed in from the event domain, so no
// clock edge crosses d_cosim. d_cosim cannot take back a step that ngspice
// rejects, and a clock edge passed in again after a rejected step was taken
// as one more cycle. The clock rises at 1 ns and every 2 ns after.
module sequencer_cosim (
    input  wire [12:0] in_bits,
    output wire [11:0] out_bits
);

    logic clock = 1'b0;

    always #1 clock = ~clock;

    sequencer core (
        .CLK(clock),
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
