`timescale 1ns / 1ps

module sequencer (
    input  logic       CLK,
    input  logic       PARK_N,
    input  logic [6:0] COARSE,
    input  logic [4:0] FINE_IN,
    output logic       LASER,
    output logic       RST,
    output logic       AZ,
    output logic       GATE,
    output logic       ISO,
    output logic       HOLD,
    output logic [4:0] FINE,
    output logic       READY
);

    localparam logic [6:0] WINDOW_LAST = 7'd124;
    localparam logic [6:0] WAKE_LAST = 7'd99;
    localparam logic [5:0] PARKED = 6'b010010;
    localparam logic [5:0] WINDOW_START = 6'b111000;
    localparam logic [8:0] ISO_END = 9'd490;
    localparam logic [8:0] WAKE_AZ = 9'd100;
    localparam logic [8:0] WAKE_ISO_END = 9'd390;

    logic armed;
    logic run;
    logic clk_sync;
    logic clk_run;
    logic clk_slow;
    logic clk_upper;
    logic clk_load;
    logic clk_target;
    logic clk_edges;
    logic [1:0] prescale;
    logic [1:0] tick_low;
    logic [4:0] tick_high;
    logic [6:0] tick;
    logic [6:0] tick_next;
    logic last;
    logic [6:0] coarse;
    logic [8:0] skew;
    logic [5:0] target;
    logic [5:0] target_next;
    logic [5:0] level;
    logic moving;
    logic busy;

    // levels {LASER, RST, AZ, GATE, ISO, HOLD} at cycle n of the wake count or window
    // HOLD rises 48 cycles before GATE falls, so OUT has recovered from the
    // charge left on the ADC's capacitor before INT is held. INT's dark reset
    // runs to cycle 490 whatever C, ten cycles before the next laser pulse.
    function automatic logic [5:0] levels(input logic window, input logic [8:0] n,
                                          input logic [8:0] c);
        if (!window)
            return {n >= 9'd400, 1'b1, n >= WAKE_AZ, 1'b0, n < WAKE_ISO_END, 1'b0};
        return {n < 9'd150 || n >= 9'd500,
                n < c + 9'd148 || n >= c + 9'd248,
                n < 9'd144 || n >= c + 9'd301,
                n >= c + 9'd147 && n < c + 9'd248,
                n >= c + 9'd303 && n < ISO_END,
                n >= c + 9'd200 && n < c + 9'd300};
    endfunction

    // prescaler state in the cycle before an edge
    function automatic logic [1:0] phase_before(input logic [8:0] edge_cycle);
        case (edge_cycle % 9'd4)
            9'd0: return 2'b01;
            9'd1: return 2'b11;
            9'd2: return 2'b10;
            default: return 2'b00;
        endcase
    endfunction

    // park and release synchroniser
    // PARK_N joins RST_N and PWRDN in the supply switch, which releases it
    // only once the logic rail is up. Assertion parks every register at once.
    // Release passes two flip-flops, whose clock stops once run is high, so
    // they cost nothing in a window.

    sequencer_clock_gate gate_sync (.clock(CLK), .enable(~run), .gated(clk_sync));

    always_ff @(posedge clk_sync or negedge PARK_N)
        if (!PARK_N) begin
            armed <= 1'b0;
            run <= 1'b0;
        end else begin
            armed <= 1'b1;
            run <= armed;
        end

    // full-rate clock and prescaler
    // The prescaler is a Johnson counter (11, 10, 00, 01 for phases 0 to 3),
    // so each bit toggles every second cycle. The prescaled clock passes the
    // edge that starts phase 0, so a tick spans cycles 4*tick to 4*tick+3.
    sequencer_clock_gate gate_run (.clock(CLK), .enable(run), .gated(clk_run));

    always_ff @(posedge clk_run or negedge run)
        if (!run) prescale <= 2'b11;
        else prescale <= {prescale[0], ~prescale[1]};

    sequencer_clock_gate gate_slow (.clock(CLK), .enable(prescale == 2'b01), .gated(clk_slow));

    // window and wake counter
    // The upper bits are clocked only when the lower bits carry or wrap.
    assign tick = {tick_high, tick_low};
    assign last = tick == (READY ? WINDOW_LAST : WAKE_LAST);
    assign tick_next = last ? 7'd0 : tick + 7'd1;

    always_ff @(posedge clk_slow or negedge run)
        if (!run) tick_low <= 2'd0;
        else tick_low <= tick_next[1:0];

    sequencer_clock_gate gate_upper (.clock(clk_slow), .enable(last | &tick_low),
                                     .gated(clk_upper));

    always_ff @(posedge clk_upper or negedge run)
        if (!run) tick_high <= 5'd0;
        else tick_high <= tick_next[6:2];

    // coarse, fine and ready, loaded at cycle 0 only
    sequencer_clock_gate gate_load (.clock(clk_slow), .enable(last), .gated(clk_load));

    always_ff @(posedge clk_load or negedge run)
        if (!run) begin
            coarse <= 7'd0;
            FINE <= 5'd0;
            READY <= 1'b0;
        end else begin
            coarse <= COARSE;
            FINE <= FINE_IN;
            READY <= 1'b1;
        end

    // output levels at the end of each tick
    // They are registered a tick ahead, so the full-rate logic below sees
    // only settled levels and the prescaler. The next tick ends at cycle
    // 4*tick+8, or at cycle 4 of a new window after the last tick.
    assign skew = {2'b00, coarse};
    assign target_next = last ? WINDOW_START : levels(READY, {tick, 2'b00} + 9'd8, skew);
    assign moving = target_next != target;

    sequencer_clock_gate gate_target (.clock(clk_slow), .enable(moving), .gated(clk_target));

    always_ff @(posedge clk_target or negedge run)
        if (!run) target <= PARKED;
        else target <= target_next;

    // ticks with an edge
    // Every edge completes within its tick, so an output differs from its
    // target only in a tick whose target moved. This flag is registered on
    // the prescaled clock itself, one gate level ahead of the target, since
    // it leads the longest path into the output registers.
    always_ff @(posedge clk_slow or negedge run)
        if (!run) busy <= 1'b0;
        else busy <= moving;

    // registered outputs
    // An output takes its target in the cycle of its edge. Both phase
    // matches of an output are decoded, so the target only steers the last
    // gate.
    assign level = {LASER, RST, AZ, GATE, ISO, HOLD};

    sequencer_clock_gate gate_edges (.clock(CLK), .enable(busy), .gated(clk_edges));

    // The decode sees the prescaler only in ticks with an edge, so it stays
    // still for the rest of the window.
    logic [1:0] phase;
    logic [5:0] rise_now, fall_now;

    assign phase = busy ? prescale : 2'b11;

    always_comb begin
        rise_now[5] = phase == phase_before(9'd0);
        fall_now[5] = phase == phase_before(9'd150);
        rise_now[4] = phase == phase_before(skew + 9'd248);
        fall_now[4] = phase == phase_before(skew + 9'd148);
        rise_now[3] = phase == phase_before(READY ? skew + 9'd301 : WAKE_AZ);
        fall_now[3] = phase == phase_before(9'd144);
        rise_now[2] = phase == phase_before(skew + 9'd147);
        fall_now[2] = phase == phase_before(skew + 9'd248);
        rise_now[1] = phase == phase_before(skew + 9'd303);
        fall_now[1] = phase == phase_before(READY ? ISO_END : WAKE_ISO_END);
        rise_now[0] = phase == phase_before(skew + 9'd200);
        fall_now[0] = phase == phase_before(skew + 9'd300);
    end

    always_ff @(posedge clk_edges or negedge run)
        if (!run) {LASER, RST, AZ, GATE, ISO, HOLD} <= PARKED;
        else {LASER, RST, AZ, GATE, ISO, HOLD} <= target & (level | rise_now)
                                                 | ~target & (level & ~fall_now);

endmodule

// latch-based clock gate
// Synthesis takes the kit's sg13g2_lgcp_1; simulation of the RTL uses the
// same latch and AND.
module sequencer_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 icg (.GCLK(gated), .CLK(clock), .GATE(enable));
`else
    logic enable_latched;

    always_latch
        if (!clock) enable_latched = enable;

    assign gated = clock & enable_latched;
`endif

endmodule
