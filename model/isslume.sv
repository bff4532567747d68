`timescale 1ns / 1ps

// Parameters are read from a file of "name = value" lines (+params=FILE) and
// then from plusargs of the same names (+gain=1.995). Times are in seconds,
// capacitances in farads, voltages in volts, as the model bench prints them.
// The defaults are the typical figures of the model bench's block runs
// (signoff sim signoff/isslume.toml model --corner typical), extracted
// amplifier, every other block from its schematic.

module isslume_model (
    input  logic       PWRDN,
    input  logic       LASER, RST, AZ, GATE, ISO, HOLD,
    input  logic [4:0] FINE,
    input  real        photocurrent,
    output real        int_node,
    output real        out,
    output real        held
);

    // rails and capacitances
    real vrst = 0.3;
    real vref = 0.3;
    real vcm = 0.6;
    real c_pd = 1.3e-12;
    real c_int = 10.426e-12;
    // OUT's own load (three MIM units and wiring) is taken from the schematic,
    // not from a run
    real c_out = 2.5e-12;
    real c_adc = 1.0e-12;

    // reset switch and timing
    real tau_edge = 253e-12;
    real gate_open = -87.4e-12;
    real deficit_scale = 1.0;
    real steady_lead = -37.8e-12;
    real seq_output = 93.4e-12;
    real insertion = 808e-12;
    real fine_delay [0:31];

    // amplifier
    real ratio = 2.0;
    real gain_error = 0.012298;
    real offset = 2.036e-3;
    real tau_settle = 6.428e-9;

    // ADC pedestal against OUT, a quadratic about 0.5 V
    real pedestal = 2.178e-3;
    real pedestal_slope = 4.99e-3;
    real pedestal_curve = 6.23e-3;

    // read noise at INT, off by default
    real noise = 0.0;
    integer seed = 1;

    int samples = 0;

    real v_pd;
    real q_pd;
    real v_int;
    real v_int_az;
    real i_last;
    real t_last;
    logic rst_delayed;
    logic reset_on;
    logic isolate_on;

    // switch states and AZ as they were since t_last
    // An event handler may run before the continuous assignments of its own
    // time step have settled, so each interval is integrated with the states
    // taken at its start rather than with the present ones.
    logic reset_was = 1'b1;
    logic isolate_was = 1'b1;
    logic az_was = 1'b1;
    logic pwrdn_was = 1'b0;

    function automatic real gain();
        return ratio * (1.0 - gain_error);
    endfunction

    // parameters
    task automatic set_parameter(input string name, input real value);
        int code;
        if (name == "vrst") vrst = value;
        else if (name == "vref") vref = value;
        else if (name == "vcm") vcm = value;
        else if (name == "c_pd") c_pd = value;
        else if (name == "c_int") c_int = value;
        else if (name == "c_out") c_out = value;
        else if (name == "c_adc") c_adc = value;
        else if (name == "tau_edge") tau_edge = value;
        else if (name == "gate_open") gate_open = value;
        else if (name == "deficit_scale") deficit_scale = value;
        else if (name == "steady_lead") steady_lead = value;
        else if (name == "pedestal") pedestal = value;
        else if (name == "pedestal_slope") pedestal_slope = value;
        else if (name == "pedestal_curve") pedestal_curve = value;
        else if (name == "seq_output") seq_output = value;
        else if (name == "insertion") insertion = value;
        else if (name == "ratio") ratio = value;
        else if (name == "gain_error") gain_error = value;
        else if (name == "offset") offset = value;
        else if (name == "tau_settle") tau_settle = value;
        else if (name == "noise") noise = value;
        else if ($sscanf(name, "fine%d", code) == 1 && code >= 0 && code < 32)
            fine_delay[code] = value;
        else begin
            $display("isslume_model: unknown parameter '%s'", name);
            $fatal(1);
        end
    endtask

    task automatic read_parameters();
        string path, name, line;
        string names [$];
        real value;
        integer file, count;
        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("isslume_model: cannot read %s", path);
                $fatal(1);
            end
            while (!$feof(file)) begin
                line = "";
                count = $fgets(line, file);
                if (line.len() > 0 && line[0] != "#") begin
                    count = $sscanf(line, "%s = %f", name, value);
                    if (count == 2)
                        set_parameter(name, value);
                    else if (count > 0) begin
                        $display("isslume_model: unreadable line in %s: %s", path, line);
                        $fatal(1);
                    end
                end
            end
            $fclose(file);
        end
        names = '{"vrst", "vref", "vcm", "c_pd", "c_int", "c_out", "c_adc", "tau_edge",
                  "gate_open", "deficit_scale", "steady_lead", "seq_output", "insertion", "ratio", "gain_error",
                  "offset", "tau_settle", "pedestal", "pedestal_slope", "pedestal_curve", "noise"};
        foreach (names[index])
            if ($value$plusargs({names[index], "=%f"}, value))
                set_parameter(names[index], value);
        for (int code = 0; code < 32; code++)
            if ($value$plusargs($sformatf("fine%0d=%%f", code), value))
                fine_delay[code] = value;
        if ($value$plusargs("seed=%d", seed)) ;
    endtask

    // typical fine delays of codes 0 to 31 over code 0, in picoseconds
    real fine_typical [0:31] = '{
            0.0, 85.8, 171.9, 257.8, 344.1, 430.2, 516.6, 602.7,
            689.2, 775.6, 862.0, 948.4, 1035.1, 1121.5, 1208.1, 1294.6,
            1381.2, 1467.7, 1554.3, 1640.8, 1727.5, 1814.1, 1900.9, 1987.5,
            2074.3, 2160.8, 2247.6, 2334.2, 2421.1, 2507.7, 2594.5, 2681.1};

    initial begin
        for (int code = 0; code < 32; code++)
            fine_delay[code] = fine_typical[code] * 1e-12;
        read_parameters();
        v_pd = vrst;
        v_int = vrst;
        v_int_az = vrst;
        q_pd = 0.0;
        i_last = 0.0;
        t_last = 0.0;
        out = 0.0;
        held = 0.0;
        int_node = vrst;
        rst_delayed = 1'b1;
    end

    // delayed reset: the output buffer, delay line, tap mux and driver carry
    // both edges. The reset switch opens gate_open after RST_G's mid-swing
    // fall, as the edge run found, and the isolate switch closes with it.
    always @(RST)
        if (RST) rst_delayed <= #((seq_output + insertion + fine_delay[FINE]) * 1e9) 1'b1;
        else rst_delayed <= #((seq_output + insertion + fine_delay[FINE] + gate_open) * 1e9) 1'b0;

    assign reset_on = PWRDN || rst_delayed;
    assign isolate_on = PWRDN || ISO || (GATE && !rst_delayed);

    // integration from t_last to now
    task automatic advance();
        real now, dt, current, decay;
        now = $realtime * 1e-9;
        dt = now - t_last;
        current = 0.5 * (i_last + photocurrent);
        if (dt > 0.0) begin
            if (pwrdn_was) begin
                v_pd = vrst;
                v_int = vrst;
                q_pd = 0.0;
            end else if (reset_was) begin
                // the photocurrent's deficit behind the reset switch
                decay = $exp(-dt / tau_edge);
                q_pd = q_pd * decay + current * tau_edge * (1.0 - decay);
                v_pd = vrst - q_pd / c_pd;
                if (isolate_was)
                    v_int = vrst;
            end else if (isolate_was) begin
                v_int = v_int - current * dt / (c_pd + c_int);
                v_pd = v_int;
            end else
                v_pd = v_pd - current * dt / c_pd;
            settle(dt);
        end
        i_last = photocurrent;
        t_last = now;
        int_node = v_int;
        reset_was = reset_on;
        isolate_was = isolate_on;
        az_was = AZ;
        pwrdn_was = PWRDN;
    endtask

    // OUT follows its target with the amplifier's settling time constant
    task automatic settle(input real dt);
        real target;
        if (pwrdn_was)
            out = 0.0;
        else begin
            target = az_was ? vcm : vref + offset + gain() * (v_int_az - v_int);
            out = target + (out - target) * $exp(-dt / tau_settle);
        end
    endtask

    always @(photocurrent) advance();
    always #1 advance();

    // release: PD's charge shares with INT's
    // The switch opens where its current stops in the edge run, and the
    // one-pole deficit left then is scaled by deficit_scale to the one that the
    // edge run's fit gives. A current that still flows while the switch opens
    // leaves a charge that differs from the one-pole switch's by steady_lead
    // times the current, as the edge run measures with the laser on through
    // the release.
    always @(negedge rst_delayed) begin
        advance();
        if (!PWRDN)
            v_pd = v_pd - ((deficit_scale - 1.0) * q_pd + photocurrent * steady_lead) / c_pd;
        if (!PWRDN && (ISO || GATE)) begin
            v_int = (c_pd * v_pd + c_int * v_int) / (c_pd + c_int);
            v_pd = v_int;
            int_node = v_int;
        end
    end

    // every switch change ends an interval, the hold instant among them
    always @(reset_on or isolate_on) advance();

    always @(posedge reset_on) begin
        advance();
        q_pd = 0.0;
        v_pd = vrst;
    end

    // auto-zero stores INT's level against VREF
    always @(AZ) begin
        advance();
        if (!AZ)
            v_int_az = v_int;
    end

    // ADC: its 1 pF still holds the last sample when it rejoins OUT
    always @(posedge HOLD) begin
        advance();
        if (!PWRDN)
            out = (c_out * out + c_adc * held) / (c_out + c_adc);
    end

    function automatic real adc_pedestal(input real level);
        return pedestal + pedestal_slope * (level - 0.5) + pedestal_curve * (level - 0.5) ** 2;
    endfunction

    always @(negedge HOLD) begin
        advance();
        if (!PWRDN) begin
            held = out + adc_pedestal(out);
            if (noise > 0.0)
                held = held + gain() * noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
            samples = samples + 1;
        end
    end

    always @(PWRDN) advance();

endmodule

// the bench's optics: laser driver, fluorescence and photodiode current
module isslume_light (
    input  logic LASER,
    input  logic laser_on, fluor_on,
    output real  photocurrent
);

    real laser_current = 1e-3;
    real fluor_peak = 250e-6;
    real lifetime_ns = 15.0;
    real driver_delay_ns = 1.0;
    real edge_ns = 0.1;

    // sequencer output to the LASER pin, buffer and isolation gate
    real pin_delay_ns = 0.1451;

    real drive = 0.0;
    real fluor = 0.0;
    real target = 0.0;
    real t_last = 0.0;
    logic laser_delayed = 1'b0;

    initial begin
        if ($value$plusargs("fluor_peak=%f", fluor_peak)) ;
        if ($value$plusargs("lifetime_ns=%f", lifetime_ns)) ;
        if ($value$plusargs("laser_pin_ns=%f", pin_delay_ns)) ;
        photocurrent = 0.0;
    end

    always @(LASER)
        laser_delayed <= #(driver_delay_ns + pin_delay_ns) LASER;

    // drive ramps over edge_ns; the dye follows it with its lifetime
    task automatic advance();
        real now, dt, previous;
        now = $realtime;
        dt = now - t_last;
        if (dt > 0.0) begin
            previous = drive;
            if (laser_delayed)
                drive = (drive + dt / edge_ns > 1.0) ? 1.0 : drive + dt / edge_ns;
            else
                drive = (drive - dt / edge_ns < 0.0) ? 0.0 : drive - dt / edge_ns;
            target = 0.5 * (previous + drive);
            fluor = target + (fluor - target) * $exp(-dt / lifetime_ns);
        end
        t_last = now;
        photocurrent = laser_current * drive * laser_on + fluor_peak * fluor * fluor_on;
    endtask

    // fine steps while the drive ramps, coarser ones while the dye glows
    always @(laser_delayed) begin
        advance();
        repeat (10) begin
            #(edge_ns / 10);
            advance();
        end
    end

    always begin
        if (fluor > 1e-4)
            #0.1;
        else
            #1;
        advance();
    end

    always @(laser_on or fluor_on) advance();

endmodule
