`timescale 1ns / 1ps

module seq_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pwrdn = 1'b0;
    logic [6:0] coarse_in = 7'd12;
    logic [4:0] fine_in = 5'd21;
    logic laser, rst, az, gate, iso, hold, ready;
    logic [4:0] fine;
    logic [11:0] outputs;
    int unknown = 0;
    int samples = 0;
    bit checking = 0;

    sequencer dut (
        .CLK(clk), .PARK_N(rst_n & ~pwrdn), .COARSE(coarse_in), .FINE_IN(fine_in),
        .LASER(laser), .RST(rst), .AZ(az), .GATE(gate), .ISO(iso), .HOLD(hold),
        .FINE(fine), .READY(ready)
    );

    assign outputs = {laser, rst, az, gate, iso, hold, fine, ready};

    // The clock starts only once reset holds, so no edge at time zero can
    // load a register that lacks its reset.
    initial begin
        #10;
        forever #1 clk = ~clk;
    end

    // every output bit, in the middle of every cycle
    always @(negedge clk)
        if (checking) begin
            samples++;
            for (int i = 0; i < 12; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                    if (unknown < 20)
                        $display("unknown output bit %0d at %.1f ns: %b", i, $realtime, outputs);
                    unknown++;
                end
        end

    initial begin
        // reset asserted just after time zero, so that every register sees its edge
        #0.5;
        rst_n = 1'b0;
        #1;
        checking = 1;
        repeat (50) @(posedge clk);

        // release and run through the wake count into three windows
        #0.3;
        rst_n = 1'b1;
        repeat (1900) @(posedge clk);

        // power-down and reset once more, with the clock running
        #0.5;
        pwrdn = 1'b1;
        repeat (20) @(posedge clk);
        #0.5;
        rst_n = 1'b0;
        repeat (20) @(posedge clk);
        #0.5;
        pwrdn = 1'b0;
        rst_n = 1'b1;
        repeat (1000) @(posedge clk);

        $display("checked %0d cycles", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
