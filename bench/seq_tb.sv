`timescale 1ns / 1ps

module seq_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pwrdn = 1'b0;
    logic [6:0] coarse_in = 7'd0;
    logic [4:0] fine_in = 5'd0;
    logic laser, rst, az, gate, iso, hold, ready;
    logic [4:0] fine;

    sequencer dut (
        .CLK(clk), .PARK_N(rst_n & ~pwrdn), .COARSE(coarse_in), .FINE_IN(fine_in),
        .LASER(laser), .RST(rst), .AZ(az), .GATE(gate), .ISO(iso), .HOLD(hold),
        .FINE(fine), .READY(ready)
    );

    always #1 clk = ~clk;

    // channel model and light
    logic laser_on = 1'b0;
    logic fluor_on = 1'b0;
    real photocurrent, int_node, out, held;

    isslume_light light (
        .LASER(laser), .laser_on(laser_on), .fluor_on(fluor_on), .photocurrent(photocurrent)
    );

    isslume_model channel (
        .PWRDN(pwrdn), .LASER(laser), .RST(rst), .AZ(az), .GATE(gate), .ISO(iso), .HOLD(hold),
        .FINE(fine), .photocurrent(photocurrent), .int_node(int_node), .out(out), .held(held)
    );

    // reference model
    // Count 0 is the second clock edge after release, once both synchroniser
    // flip-flops have taken it. Window cycle 0 is count 400.
    int edges_since_release = 0;
    int count;
    int window_cycle;
    int window_coarse = 0;
    int window_fine = 0;
    bit window_lit = 0;
    int windows = 0;
    int failures = 0;
    int printed = 0;
    int gated_edges = 0;
    int checked_edges = 0;
    int checked_cycles = 0;
    logic [5:0] previous_want = 6'b010010;
    bit checking_gate = 0;
    real release_time = 0.0;

    wire parked = !rst_n || pwrdn;

    always @(posedge clk) begin
        if (parked) edges_since_release = 0;
        else edges_since_release++;
        count = edges_since_release - 2;
        if (count >= 400) begin
            window_cycle = (count - 400) % 500;
            if (window_cycle == 0) begin
                window_coarse = coarse_in;
                window_fine = fine_in;
                window_lit = laser_on;
                windows++;
                $display("window at %.1f ns: COARSE %0d, FINE %0d, light %0d", $realtime,
                         window_coarse, window_fine, window_lit);
            end
        end
    end

    // light pattern
    // Every third window is dark. The light changes at cycle 495, after the
    // last HOLD fall and before the next laser pulse.
    always @(negedge clk)
        if (!parked && count >= 400 && window_cycle == 495) begin
            laser_on = (windows + 1) % 3 != 0;
            fluor_on = laser_on;
        end

    function automatic logic [5:0] expected_phases(input int k, input int c);
        int n;
        if (k < 400)
            return {1'b0, 1'b1, k >= 100, 1'b0, k < 390, 1'b0};
        n = (k - 400) % 500;
        return {n < 150,
                !(n >= 148 + c && n < 248 + c),
                n < 144 || n >= 301 + c,
                n >= 147 + c && n < 248 + c,
                n >= 303 + c && n < 490,
                n >= 200 + c && n < 300 + c};
    endfunction

    task automatic mismatch(input string name, input logic [31:0] expected,
                            input logic [31:0] got);
        failures++;
        if (printed < 40) begin
            $display("mismatch at %.1f ns, count %0d: %s expected %0d, got %0d",
                     $realtime, count, name, expected, got);
            printed++;
        end
    endtask

    // comparison at mid-cycle
    function automatic string output_name(input int i);
        case (i)
            0: return "LASER";
            1: return "RST";
            2: return "AZ";
            3: return "GATE";
            4: return "ISO";
            default: return "HOLD";
        endcase
    endfunction

    always @(negedge clk) begin
        logic [5:0] want;
        logic [5:0] got;
        got = {laser, rst, az, gate, iso, hold};
        if (parked || count < 0) begin
            want = 6'b010010;
            if (ready !== 1'b0) mismatch("READY", 0, ready);
            if ($isunknown(fine)) mismatch("FINE", 0, fine);
        end else begin
            want = expected_phases(count, window_coarse);
            if (ready !== (count >= 400)) mismatch("READY", count >= 400, ready);
            if (count >= 400 && fine !== window_fine[4:0]) mismatch("FINE", window_fine, fine);
            if (count < 400 && $isunknown(fine)) mismatch("FINE", 0, fine);
        end
        for (int i = 0; i < 6; i++)
            if (got[5 - i] !== want[5 - i]) mismatch(output_name(i), want[5 - i], got[5 - i]);
        checked_cycles++;
        for (int i = 0; i < 6; i++)
            if (want[i] != previous_want[i]) checked_edges++;
        previous_want = want;
    end

    // held samples
    // Dark samples must agree within 0.1 % of the 400 mV full scale at OUT.
    // A lit sample must lie within 0.25 % of full scale (1 mV) of the first
    // lit one's signal moved to its own skew (2 ns a COARSE step and the fine
    // delay of the loaded code) by exp(-skew / lifetime). One COARSE step
    // moves a compared sample by 13 % of its signal, 1.7 mV or more. The
    // channel's own departure from that proportion, about 0.3 mV with the
    // model's typical figures, stays well inside the band. Lit windows with
    // COARSE under 6 (laser edge still in the gate) or over 30 are counted,
    // not compared.
    localparam real FULL_SCALE = 0.4;
    localparam real LIFETIME = 15e-9;
    real dark_level;
    real lit_reference;
    bit have_dark = 0;
    bit have_lit = 0;
    int dark_samples = 0;
    int lit_samples = 0;
    int compared_lit = 0;
    int parked_samples = 0;

    always @(channel.samples) begin
        real skew, scaled, expected;
        if (parked) begin
            // a park in HOLD's high phase ends it, and the ADC takes that sample
            parked_samples++;
        end else if (count < 400) begin
            failures++;
            $display("mismatch at %.1f ns: a sample in the wake count", $realtime);
        end else if (!window_lit) begin
            dark_samples++;
            if (!have_dark) begin
                dark_level = held;
                have_dark = 1;
            end else if (held - dark_level > 0.001 * FULL_SCALE
                         || dark_level - held > 0.001 * FULL_SCALE)
                held_mismatch("dark", dark_level, held);
        end else begin
            lit_samples++;
            if (window_coarse >= 6 && window_coarse <= 30 && have_dark) begin
                skew = 2e-9 * window_coarse + channel.fine_delay[window_fine];
                scaled = (held - dark_level) * $exp(skew / LIFETIME);
                compared_lit++;
                if (!have_lit) begin
                    lit_reference = scaled;
                    have_lit = 1;
                    if (held - dark_level < 0.01 * FULL_SCALE)
                        held_mismatch("lit, at least 1 % FS over dark", dark_level, held);
                end else begin
                    expected = dark_level + lit_reference * $exp(-skew / LIFETIME);
                    if (held - expected > 0.0025 * FULL_SCALE
                        || expected - held > 0.0025 * FULL_SCALE)
                        held_mismatch("lit", expected, held);
                end
            end
        end
    end

    task automatic held_mismatch(input string kind, input real expected, input real got);
        failures++;
        if (printed < 40) begin
            $display("mismatch at %.1f ns, COARSE %0d, FINE %0d: %s sample expected %.5f V, got %.5f V",
                     $realtime, window_coarse, window_fine, kind, expected, got);
            printed++;
        end
    endtask

    // powered-down model
    always @(negedge clk)
        if (pwrdn && (out > 0.01 || out < -0.01)) begin
            failures++;
            if (printed < 40) begin
                $display("mismatch at %.1f ns: OUT at %.3f V in power-down", $realtime, out);
                printed++;
            end
        end

    // clock gating
    // The gated clocks must stay still once power-down has passed the synchroniser.
    always @(posedge dut.clk_run or posedge dut.clk_slow or posedge dut.clk_edges)
        if (checking_gate) gated_edges++;

    // the first sample after each release
    always @(negedge hold)
        if (count >= 400 && count < 900)
            $display("first sample %.1f ns after release, COARSE %0d", $realtime - release_time,
                     window_coarse);

    // stimulus helpers
    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // returns in the middle of the given window cycle
    task automatic to_window_cycle(input int n);
        do @(negedge clk); while (!(count >= 400 && window_cycle == n));
    endtask

    task automatic release_park(input bit by_reset);
        @(posedge clk);
        #0.3;
        if (by_reset) rst_n = 1'b1;
        else pwrdn = 1'b0;
        release_time = $realtime;
    endtask

    string vcd_file;

    initial begin
        // power-on reset, asserted after time zero so that every register sees its edge
        coarse_in = 7'd12;
        fine_in = 5'd9;
        #0.5;
        rst_n = 1'b0;
        cycles(10);

        // wake after RST_N, then COARSE 12 for three windows
        release_park(1);
        to_window_cycle(499);

        // the second and third windows, recorded from mid-cycle to mid-cycle for power
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, dut);
            repeat (1000) @(negedge clk);
            $display("recorded windows 2 and 3 to %s", vcd_file);
            $display("failures = %0d", failures);
            $finish;
        end
        repeat (1000) @(negedge clk);

        // COARSE 0
        @(negedge clk);
        coarse_in = 7'd0;
        fine_in = 5'd31;
        to_window_cycle(200);
        to_window_cycle(200);

        // COARSE 1, 12 and 127, changed in mid-window
        @(negedge clk);
        coarse_in = 7'd1;
        fine_in = 5'd5;
        to_window_cycle(200);
        @(negedge clk);
        coarse_in = 7'd12;
        fine_in = 5'd18;
        to_window_cycle(200);
        @(negedge clk);
        coarse_in = 7'd127;
        fine_in = 5'd0;
        to_window_cycle(499);
        to_window_cycle(499);

        // COARSE and FINE_IN change on every cycle of two windows
        repeat (1000) begin
            @(negedge clk);
            coarse_in = $urandom % 128;
            fine_in = $urandom % 32;
        end
        @(negedge clk);
        coarse_in = 7'd12;
        fine_in = 5'd9;
        to_window_cycle(499);
        cycles(501);

        // power-down in mid-integration, taken between clock edges
        to_window_cycle(200);
        #0.7;
        pwrdn = 1'b1;
        cycles(4);
        checking_gate = 1;
        cycles(300);
        checking_gate = 0;
        if (gated_edges != 0) mismatch("gated clock edges in power-down", 0, gated_edges);

        // wake after PWRDN
        coarse_in = 7'd20;
        fine_in = 5'd22;
        release_park(0);
        to_window_cycle(499);
        cycles(501);

        // reset in mid-window, then a full wake after RST_N
        to_window_cycle(330);
        #0.4;
        rst_n = 1'b0;
        cycles(20);
        coarse_in = 7'd1;
        release_park(1);
        to_window_cycle(499);
        cycles(501);

        // power-down again within a wake count, then a full wake
        #0.6;
        pwrdn = 1'b1;
        cycles(50);
        release_park(0);
        cycles(150);
        #0.3;
        pwrdn = 1'b1;
        cycles(30);
        release_park(0);
        to_window_cycle(499);
        cycles(501);

        $display("checked %0d cycles and %0d edges", checked_cycles, checked_edges);
        $display("held samples: %0d dark, %0d lit (%0d compared), %0d at a park", dark_samples,
                 lit_samples, compared_lit, parked_samples);
        if (dark_samples < 5 || compared_lit < 5) begin
            failures++;
            $display("too few held samples were compared");
        end
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #100000;
        $display("watchdog expired");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
