`timescale 1ns / 1ps

// Skew sweep on the model under the sequencer's RTL: one lit window for each
// line "coarse fine" of +sweep=FILE, in order, after the wake count. Each held
// sample is printed as "sample INDEX coarse C fine F held VOLTS".

module isslume_sweep;

    logic clk = 1'b0;
    logic park_n = 1'b0;
    logic [6:0] coarse = 7'd0;
    logic [4:0] fine_in = 5'd0;
    logic laser, rst, az, gate, iso, hold, ready;
    logic [4:0] fine;
    logic pwrdn = 1'b0;
    logic laser_on = 1'b1;
    logic fluor_on = 1'b1;
    real photocurrent, int_node, out, held;

    int coarse_list [$];
    int fine_list [$];
    int count;
    int index;
    int window_coarse, window_fine;

    always #1 clk = ~clk;

    sequencer logic_part (
        .CLK(clk), .PARK_N(park_n), .COARSE(coarse), .FINE_IN(fine_in),
        .LASER(laser), .RST(rst), .AZ(az), .GATE(gate), .ISO(iso), .HOLD(hold),
        .FINE(fine), .READY(ready));

    isslume_light light (
        .LASER(laser), .laser_on(laser_on), .fluor_on(fluor_on),
        .photocurrent(photocurrent));

    isslume_model channel (
        .PWRDN(pwrdn), .LASER(laser), .RST(rst), .AZ(az), .GATE(gate), .ISO(iso),
        .HOLD(hold), .FINE(fine), .photocurrent(photocurrent),
        .int_node(int_node), .out(out), .held(held));

    task automatic read_sweep();
        string path;
        integer file, items, c, f;
        if (!$value$plusargs("sweep=%s", path)) begin
            $display("isslume_sweep: no +sweep=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("isslume_sweep: cannot read %s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            items = $fscanf(file, "%d %d\n", c, f);
            if (items == 2)
                begin
                coarse_list.push_back(c);
                fine_list.push_back(f);
            end
            else if (items != -1) begin
                $display("isslume_sweep: unreadable line in %s", path);
                $fatal(1);
            end
        end
        $fclose(file);
        if (coarse_list.size() == 0) begin
            $display("isslume_sweep: %s lists no point", path);
            $fatal(1);
        end
    endtask

    initial begin
        read_sweep();
        coarse = coarse_list[0];
        fine_in = fine_list[0];
        #20 park_n = 1'b1;

        // codes change after each sample, in the second half of its window
        for (index = 0; index < coarse_list.size(); index++) begin
            count = channel.samples;
            wait (channel.samples == count + 1);
            window_coarse = logic_part.coarse;
            window_fine = fine;
            if (index + 1 < coarse_list.size()) begin
                #1;
                coarse = coarse_list[index + 1];
                fine_in = fine_list[index + 1];
            end
            $display("sample %0d coarse %0d fine %0d held %.9f", index, window_coarse,
                     window_fine, held);
        end
        $finish;
    end

    // a run that stops producing samples is an error
    initial begin
        #(1000.0 + 1000.0 * 10000);
        $display("isslume_sweep: time-out");
        $fatal(1);
    end

endmodule
