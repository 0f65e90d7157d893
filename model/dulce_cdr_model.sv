// DULCE real-number loop model

`timescale 1s / 1fs

module dulce_model_switch #(
    parameter bit START = 1'b0
) (
    input  logic [1:0] drive,
    input  real        on_rising,
    input  real        on_falling,
    input  real        off_rising,
    input  real        off_falling,
    output logic       y = START
);
    real due = 0.0;
    int  serial = 0, dropped = -1;

    task automatic follow(input logic value, input real wait_time, input int mine);
        #(wait_time) if (mine != dropped) y = value;
    endtask

    // drive[0] is the input and drive[1] the direction of the edge that set it. An edge that would reach
    // the output at or before the edge still pending cancels both, because a pulse narrower than the
    // difference of the two delays does not pass a real gate.
    always @(drive[0]) begin : schedule
        real at;
        if (drive[0]) at = $realtime + (drive[1] ? on_rising : on_falling);
        else at = $realtime + (drive[1] ? off_rising : off_falling);
        if (at <= due) begin
            dropped = serial;
            due = $realtime;
        end else begin
            serial++;
            due = at;
            fork
                follow(drive[0], at - $realtime, serial);
            join_none
        end
    end
endmodule

module dulce_model_delay #(
    parameter bit START = 1'b0
) (
    input  logic a,
    input  real  rise,
    input  real  fall,
    output logic y
);
    dulce_model_switch #(.START(START)) edge_delay (.drive({1'b0, a}), .on_rising(rise), .on_falling(rise), .off_rising(fall),
                                                    .off_falling(fall), .y(y));
endmodule

module dulce_model_flop (
    input  logic clock,
    input  logic d,
    input  real  rise,
    input  real  fall,
    output logic q = 1'b0
);
    always @(posedge clock) q <= #(d ? rise : fall) d;
endmodule

module dulce_model_xor (
    input  logic       a,
    input  logic       b,
    input  real        a_rise,
    input  real        a_fall,
    input  real        b_rise,
    input  real        b_fall,
    output logic [1:0] y = 2'b00
);
    logic a_late, b_late, a_seen = 1'b0, b_seen = 1'b0, rising = 1'b0;

    dulce_model_delay from_a (.a(a), .rise(a_rise), .fall(a_fall), .y(a_late));
    dulce_model_delay from_b (.a(b), .rise(b_rise), .fall(b_fall), .y(b_late));

    // Set the output and the direction of the input edge that set it together, so that an arm reads both.
    always @(a_late, b_late) begin
        if (a_late !== a_seen) rising = a_late;
        if (b_late !== b_seen) rising = b_late;
        a_seen = a_late;
        b_seen = b_late;
        y = {rising, a_late ^ b_late};
    end
endmodule

module dulce_cdr_model #(
    parameter bit HOGGE = 1'b0
) (
    input  logic data_in,
    output logic data_out,
    output logic clock_out,
    input  logic delay_trim3,
    input  logic delay_trim2,
    input  logic delay_trim1,
    input  logic delay_trim0,
    input  logic pump_trim3,
    input  logic pump_trim2,
    input  logic pump_trim1,
    input  logic pump_trim0,
    input  logic band1,
    input  logic band0,
    input  logic vctrl_test,
    input  real  vctrl_pin,
    output real  vctrl
);
    localparam int POINTS = 16;
    localparam real NOMINAL_FREQUENCY = 500e6;

    // values from the block runs, in volts, amperes, hertz, seconds, ohms and farads
    int  band_code, pump_code, delay_code;
    int  vco_count = 0, pump_count = 0;
    real vco_level[POINTS], vco_frequency[POINTS];
    real pump_level[POINTS], arm1_current[POINTS], sink_current[POINTS], arm3_current[POINTS];
    real input_rise, input_fall, delay_rise, delay_fall;
    real clock_rise, clock_fall, clock_b_rise, clock_b_fall, clock_skew;
    real ff1_rise, ff1_fall, ff2_rise, ff2_fall, ff3_rise, ff3_fall;
    real xor1_a_rise, xor1_a_fall, xor1_b_rise, xor1_b_fall;
    real xor2_a_rise, xor2_a_fall, xor2_b_rise, xor2_b_fall;
    real xor3_a_rise, xor3_a_fall, xor3_b_rise, xor3_b_fall;
    real source_on_rising, source_on_falling, source_off_rising, source_off_falling;
    real sink_on_rising, sink_on_falling, sink_off_rising, sink_off_falling;
    real resistance, c1, c2;
    real vco_lag;
    bit  loaded = 1'b0;

    // The arms may switch before their XOR outputs cross mid-rail, which a delay element cannot model.
    // The largest lead is therefore moved from the gates to the arms. Nothing else reads the XOR outputs,
    // so only the sum along each path counts.
    real margin = 0.0;

    // clock buffers, clock_b skewed against clock at the VCO
    logic clock = 1'b1, clock_b = 1'b0;
    logic sample_clock, sample_clock_b;

    dulce_model_delay #(.START(1'b1)) clock_buffer (.a(clock), .rise(clock_rise), .fall(clock_fall), .y(sample_clock));
    dulce_model_delay clock_b_buffer (.a(clock_b), .rise(clock_skew + clock_b_rise), .fall(clock_skew + clock_b_fall),
                                      .y(sample_clock_b));

    // detector
    logic sample_data, data_delayed, q1, q2, q3;
    logic [1:0] xor1, xor2, xor3;

    dulce_model_delay input_buffer (.a(data_in), .rise(input_rise), .fall(input_fall), .y(sample_data));
    dulce_model_delay data_delay (.a(sample_data), .rise(delay_rise), .fall(delay_fall), .y(data_delayed));

    dulce_model_flop ff1 (.clock(sample_clock), .d(sample_data), .rise(ff1_rise), .fall(ff1_fall), .q(q1));
    dulce_model_flop ff2 (.clock(sample_clock_b), .d(q1), .rise(ff2_rise), .fall(ff2_fall), .q(q2));
    dulce_model_flop ff3 (.clock(sample_clock), .d(q2), .rise(ff3_rise), .fall(ff3_fall), .q(q3));

    dulce_model_xor gate1 (.a(q1), .b(data_delayed), .a_rise(xor1_a_rise - margin), .a_fall(xor1_a_fall - margin),
                           .b_rise(xor1_b_rise - margin), .b_fall(xor1_b_fall - margin), .y(xor1));
    dulce_model_xor gate2 (.a(q1), .b(q2), .a_rise(xor2_a_rise - margin), .a_fall(xor2_a_fall - margin),
                           .b_rise(xor2_b_rise - margin), .b_fall(xor2_b_fall - margin), .y(xor2));
    dulce_model_xor gate3 (.a(q3), .b(q2), .a_rise(xor3_a_rise - margin), .a_fall(xor3_a_fall - margin),
                           .b_rise(xor3_b_rise - margin), .b_fall(xor3_b_fall - margin), .y(xor3));

    assign data_out = q1;
    assign clock_out = clock;

    // pump arms, each switching after its XOR output by a delay that depends on the direction of the
    // input edge behind it, with arm 3 on XOR2 in the Hogge connection
    logic arm1_on, sink_on, arm3_on;

    dulce_model_switch arm1_switch (.drive(xor1), .on_rising(source_on_rising + margin), .on_falling(source_on_falling + margin),
                                    .off_rising(source_off_rising + margin), .off_falling(source_off_falling + margin),
                                    .y(arm1_on));
    dulce_model_switch sink_switch (.drive(xor2), .on_rising(sink_on_rising + margin), .on_falling(sink_on_falling + margin),
                                    .off_rising(sink_off_rising + margin), .off_falling(sink_off_falling + margin),
                                    .y(sink_on));
    dulce_model_switch arm3_switch (.drive(HOGGE ? xor2 : xor3), .on_rising(source_on_rising + margin),
                                    .on_falling(source_on_falling + margin), .off_rising(source_off_rising + margin),
                                    .off_falling(source_off_falling + margin), .y(arm3_on));

    // read the parameter file
    task automatic load(input string path);
        int file, count, seen;
        string line, key, extra;
        real first, second, third, fourth, shortest;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dulce_cdr_model: cannot open the parameter file %s", path);
        seen = 0;
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s", key) < 1) continue;
            count = $sscanf(line, "%s %f %f %f %f %s", key, first, second, third, fourth, extra) - 1;
            if (key == "band") begin
                require(key, count, 1);
                band_code = $rtoi(first);
                seen |= 1;
            end else if (key == "pump_code") begin
                require(key, count, 1);
                pump_code = $rtoi(first);
                seen |= 2;
            end else if (key == "delay_code") begin
                require(key, count, 1);
                delay_code = $rtoi(first);
                seen |= 4;
            end else if (key == "vco") begin
                require(key, count, 2);
                if (vco_count == POINTS) $fatal(1, "dulce_cdr_model: more than %0d vco points", POINTS);
                vco_level[vco_count] = first;
                vco_frequency[vco_count] = second;
                vco_count++;
            end else if (key == "pump") begin
                require(key, count, 4);
                if (pump_count == POINTS) $fatal(1, "dulce_cdr_model: more than %0d pump points", POINTS);
                pump_level[pump_count] = first;
                arm1_current[pump_count] = second;
                sink_current[pump_count] = third;
                arm3_current[pump_count] = fourth;
                pump_count++;
            end else if (key == "input_delay") begin
                require(key, count, 2);
                input_rise = first;
                input_fall = second;
                seen |= 8;
            end else if (key == "data_delay") begin
                require(key, count, 2);
                delay_rise = first;
                delay_fall = second;
                seen |= 16;
            end else if (key == "clock_buffer") begin
                require(key, count, 2);
                clock_rise = first;
                clock_fall = second;
                seen |= 1024;
            end else if (key == "clock_b_buffer") begin
                require(key, count, 2);
                clock_b_rise = first;
                clock_b_fall = second;
                seen |= 2048;
            end else if (key == "clock_skew") begin
                require(key, count, 1);
                clock_skew = first;
                seen |= 4096;
            end else if (key == "xor1") begin
                require(key, count, 4);
                xor1_a_rise = first;
                xor1_a_fall = second;
                xor1_b_rise = third;
                xor1_b_fall = fourth;
                seen |= 8192;
            end else if (key == "xor2") begin
                require(key, count, 4);
                xor2_a_rise = first;
                xor2_a_fall = second;
                xor2_b_rise = third;
                xor2_b_fall = fourth;
                seen |= 16384;
            end else if (key == "xor3") begin
                require(key, count, 4);
                xor3_a_rise = first;
                xor3_a_fall = second;
                xor3_b_rise = third;
                xor3_b_fall = fourth;
                seen |= 32768;
            end else if (key == "source_arm") begin
                require(key, count, 4);
                source_on_rising = first;
                source_on_falling = second;
                source_off_rising = third;
                source_off_falling = fourth;
                seen |= 65536;
            end else if (key == "sink_arm") begin
                require(key, count, 4);
                sink_on_rising = first;
                sink_on_falling = second;
                sink_off_rising = third;
                sink_off_falling = fourth;
                seen |= 131072;
            end else if (key == "ff1") begin
                require(key, count, 2);
                ff1_rise = first;
                ff1_fall = second;
                seen |= 32;
            end else if (key == "ff2") begin
                require(key, count, 2);
                ff2_rise = first;
                ff2_fall = second;
                seen |= 64;
            end else if (key == "ff3") begin
                require(key, count, 2);
                ff3_rise = first;
                ff3_fall = second;
                seen |= 128;
            end else if (key == "filter") begin
                require(key, count, 3);
                resistance = first;
                c1 = second;
                c2 = third;
                seen |= 256;
            end else if (key == "vco_lag") begin
                require(key, count, 1);
                vco_lag = first;
                seen |= 512;
            end else $fatal(1, "dulce_cdr_model: unknown parameter '%s' in %s", key, path);
        end
        $fclose(file);

        // check the tables
        if (seen != 262143) $fatal(1, "dulce_cdr_model: %s lacks a parameter (found mask %0d of 262143)", path, seen);
        if (vco_count < 2) $fatal(1, "dulce_cdr_model: %s has %0d vco points, and two are needed", path, vco_count);
        if (pump_count < 1) $fatal(1, "dulce_cdr_model: %s has no pump point", path);
        for (int k = 1; k < vco_count; k++)
            if (vco_level[k] <= vco_level[k - 1] || vco_frequency[k] <= vco_frequency[k - 1])
                $fatal(1, "dulce_cdr_model: the vco points must rise in both level and frequency");
        for (int k = 1; k < pump_count; k++)
            if (pump_level[k] <= pump_level[k - 1]) $fatal(1, "dulce_cdr_model: the pump levels must rise");
        if (resistance <= 0 || c1 <= 0 || c2 <= 0) $fatal(1, "dulce_cdr_model: the filter values must be positive");
        if (vco_lag < 0) $fatal(1, "dulce_cdr_model: the VCO lag must not be negative");

        // check the delays, with the arms' lead moved onto the gates
        margin = -least(least(source_on_rising, source_on_falling, source_off_rising, source_off_falling),
                        least(sink_on_rising, sink_on_falling, sink_off_rising, sink_off_falling), 0.0, 0.0);
        shortest = least(least(xor1_a_rise, xor1_a_fall, xor1_b_rise, xor1_b_fall),
                         least(xor2_a_rise, xor2_a_fall, xor2_b_rise, xor2_b_fall),
                         least(xor3_a_rise, xor3_a_fall, xor3_b_rise, xor3_b_fall), margin);
        if (shortest < margin)
            $fatal(1, "dulce_cdr_model: an XOR delay of %g s cannot take the arms' lead of %g s", shortest, margin);
        if (least(input_rise, input_fall, delay_rise, delay_fall) < 0 || least(clock_rise, clock_fall, ff1_rise, ff1_fall) < 0
            || least(ff2_rise, ff2_fall, ff3_rise, ff3_fall) < 0)
            $fatal(1, "dulce_cdr_model: the buffer and flip-flop delays must not be negative");
        if (clock_skew + clock_b_rise < 0 || clock_skew + clock_b_fall < 0)
            $fatal(1, "dulce_cdr_model: the clock_b skew of %g s leads its buffer delay", clock_skew);
    endtask

    function automatic real least(input real first, input real second, input real third, input real fourth);
        real found = first;
        if (second < found) found = second;
        if (third < found) found = third;
        if (fourth < found) found = fourth;
        return found;
    endfunction

    task automatic require(input string key, input int count, input int wanted);
        if (count != wanted) $fatal(1, "dulce_cdr_model: '%s' takes %0d numbers, and %0d were read", key, wanted, count);
    endtask

    // tuning curve, piecewise linear and extended past its end points
    function automatic int segment(input real level);
        int k = 0;
        while (k < vco_count - 2 && level > vco_level[k + 1]) k++;
        return k;
    endfunction

    function automatic real tuning_gain(input real level);
        int k = segment(level);
        return (vco_frequency[k + 1] - vco_frequency[k]) / (vco_level[k + 1] - vco_level[k]);
    endfunction

    function automatic real tuning(input real level);
        int k = segment(level);
        return vco_frequency[k] + tuning_gain(level) * (level - vco_level[k]);
    endfunction

    function automatic real level_at(input real frequency);
        int k = 0;
        while (k < vco_count - 2 && frequency > vco_frequency[k + 1]) k++;
        return vco_level[k] + (frequency - vco_frequency[k]) * (vco_level[k + 1] - vco_level[k])
            / (vco_frequency[k + 1] - vco_frequency[k]);
    endfunction

    // arm currents, piecewise linear and held past the end points
    function automatic real arm_point(input int which, input int k);
        case (which)
            1: return arm1_current[k];
            2: return sink_current[k];
            default: return arm3_current[k];
        endcase
    endfunction

    function automatic real arm(input int which, input real level);
        int k = 0;
        real share;
        if (pump_count == 1) return arm_point(which, 0);
        while (k < pump_count - 2 && level > pump_level[k + 1]) k++;
        share = (level - pump_level[k]) / (pump_level[k + 1] - pump_level[k]);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return arm_point(which, k) + share * (arm_point(which, k + 1) - arm_point(which, k));
    endfunction

    // loop state at the last event
    real last_event = 0.0;
    int  half_cycles = 0;
    real vctrl_node, zero_node, tune_node, phase = 0.0, current = 0.0;
    real intercept, gain;
    bit  forced = 1'b0;
    real forced_level;
    real vctrl_area = 0.0;
    logic [2:0] arms_used = 3'b000;
    logic test_used = 1'b0;
    real  pin_used = 0.0;

    function automatic real total();
        return c1 + c2;
    endfunction

    function automatic real ripple_tau();
        return resistance * c1 * c2 / (c1 + c2);
    endfunction

    // Between events the current is held, so the charge-weighted mean of the two nodes ramps and
    // their difference settles exponentially towards I*R*C1/(C1+C2).
    function automatic real split_after(input real dt);
        real settled = current * resistance * c1 / total();
        return settled + (vctrl_node - zero_node - settled) * $exp(-dt / ripple_tau());
    endfunction

    function automatic real vctrl_after(input real dt);
        if (forced) return forced_level;
        return (c1 * zero_node + c2 * vctrl_node + current * dt) / total() + split_after(dt) * c1 / total();
    endfunction

    function automatic real area_after(input real dt);
        real start_mean, start_split, settled;
        if (forced) return forced_level * dt;
        start_mean = (c1 * zero_node + c2 * vctrl_node) / total();
        start_split = vctrl_node - zero_node;
        settled = current * resistance * c1 / total();
        return start_mean * dt + current * dt * dt / (2.0 * total())
            + c1 / total() * (settled * dt + (start_split - settled) * ripple_tau() * (1.0 - $exp(-dt / ripple_tau())));
    endfunction

    // The VCO follows vctrl through a first-order lag. Between events vctrl is a ramp plus one
    // exponential, so the lagged level and its area have closed forms too.
    function automatic real lag_used();
        real tau = ripple_tau();
        if (vco_lag > 0.999 * tau && vco_lag < 1.001 * tau) return 1.002 * tau;
        return vco_lag;
    endfunction

    function automatic real ramp_level();
        if (forced) return forced_level;
        return (c1 * zero_node + c2 * vctrl_node) / total() + current * resistance * c1 * c1 / (total() * total());
    endfunction

    function automatic real ramp_slope();
        return forced ? 0.0 : current / total();
    endfunction

    function automatic real ramp_decaying();
        if (forced) return 0.0;
        return (vctrl_node - zero_node - current * resistance * c1 / total()) * c1 / total();
    endfunction

    function automatic real tune_after(input real dt);
        real level, slope, decaying, lag, follow, tail;
        if (vco_lag == 0.0) return vctrl_after(dt);
        level = ramp_level();
        slope = ramp_slope();
        decaying = ramp_decaying();
        lag = lag_used();
        follow = decaying * ripple_tau() / (ripple_tau() - lag);
        tail = tune_node - (level - slope * lag + follow);
        return level - slope * lag + slope * dt + follow * $exp(-dt / ripple_tau()) + tail * $exp(-dt / lag);
    endfunction

    function automatic real tune_area_after(input real dt);
        real level, slope, decaying, lag, follow, tail;
        if (vco_lag == 0.0) return area_after(dt);
        level = ramp_level();
        slope = ramp_slope();
        decaying = ramp_decaying();
        lag = lag_used();
        follow = decaying * ripple_tau() / (ripple_tau() - lag);
        tail = tune_node - (level - slope * lag + follow);
        return (level - slope * lag) * dt + slope * dt * dt / 2.0 + follow * ripple_tau() * (1.0 - $exp(-dt / ripple_tau()))
            + tail * lag * (1.0 - $exp(-dt / lag));
    endfunction

    function automatic real phase_after(input real dt);
        return phase + intercept * dt + gain * tune_area_after(dt);
    endfunction

    // time to reach a phase, by Newton steps on the exact phase
    function automatic real time_to(input real target);
        real dt, step, rate;
        rate = intercept + gain * tune_node;
        if (rate <= 0) $fatal(1, "dulce_cdr_model: the VCO stops at vctrl = %f V", tune_node);
        dt = (target - phase) / rate;
        for (int k = 0; k < 40; k++) begin
            rate = intercept + gain * tune_after(dt);
            if (rate <= 0) $fatal(1, "dulce_cdr_model: the VCO stops at vctrl = %f V", tune_after(dt));
            step = (phase_after(dt) - target) / rate;
            dt -= step;
            if (step < 1e-18 && step > -1e-18) return dt > 0 ? dt : 0.0;
        end
        $fatal(1, "dulce_cdr_model: no convergence to the next clock edge at %e s", $realtime);
        return 0.0;
    endfunction

    // vctrl and its integral at the present time, for a testbench to log between events
    function automatic real vctrl_now();
        return vctrl_after($realtime - last_event);
    endfunction

    function automatic real area_now();
        return vctrl_area + area_after($realtime - last_event);
    endfunction

    // move the state to the present time
    task automatic advance();
        real dt, new_vctrl, new_zero, new_tune;
        dt = $realtime - last_event;
        new_vctrl = vctrl_after(dt);
        new_tune = tune_after(dt);
        if (forced) new_zero = forced_level + (zero_node - forced_level) * $exp(-dt / (resistance * c1));
        else new_zero = new_vctrl - split_after(dt);
        phase = phase_after(dt);
        vctrl_area += area_after(dt);
        vctrl_node = new_vctrl;
        zero_node = new_zero;
        tune_node = new_tune;
        last_event = $realtime;
    endtask

    // Take the pump current and the tuning segment at each event. A breakpoint crossed between
    // events, at most half a period apart, is therefore seen at the next event.
    task automatic update();
        arms_used = {arm1_on, sink_on, arm3_on};
        test_used = vctrl_test;
        pin_used = vctrl_pin;
        forced = vctrl_test === 1'b1;
        forced_level = vctrl_pin;
        if (forced) vctrl_node = forced_level;
        current = (arm1_on ? arm(1, vctrl_node) : 0.0) + (sink_on ? arm(2, vctrl_node) : 0.0)
            + (arm3_on ? arm(3, vctrl_node) : 0.0);
        gain = tuning_gain(tune_node);
        intercept = tuning(tune_node) - gain * tune_node;
        vctrl = vctrl_node;
    endtask

    // load, then run the loop from its initial condition
    initial begin : loop
        string path;
        real target, wait_time, initial_level;
        bit edge_due;

        if (!$value$plusargs("dulce_parameters=%s", path)) $fatal(1, "dulce_cdr_model: no +dulce_parameters=FILE");
        load(path);
        loaded = 1'b1;

        // Preset both capacitors as .ic does. Without a plusarg the loop starts at the nominal rate.
        if (!$value$plusargs("dulce_vctrl_initial=%f", initial_level)) initial_level = level_at(NOMINAL_FREQUENCY);
        vctrl_node = initial_level;
        zero_node = initial_level;
        tune_node = initial_level;
        update();

        // The VCO's clock starts high at phase zero, so its edges lie on a grid through t = 0.
        // Count the half cycles rather than rounding the phase, so that a pump event a femtosecond
        // before an edge cannot skip it. Wait on the inputs' levels against those last taken, because
        // two arms can switch at one time from separate processes, and an edge wait could miss the second.
        forever begin
            target = (half_cycles + 1) / 2.0;
            wait_time = time_to(target);
            edge_due = 1'b0;
            fork : waiting
                begin
                    #(wait_time) edge_due = 1'b1;
                    disable waiting;
                end
                begin
                    wait ({arm1_on, sink_on, arm3_on} !== arms_used || vctrl_test !== test_used || vctrl_pin != pin_used);
                    disable waiting;
                end
            join
            advance();
            update();
            if (edge_due) begin
                half_cycles++;
                clock = half_cycles % 2 == 0;
                clock_b = !clock;
            end
        end
    end

    // Check the static pins at each falling sampling edge, because a testbench may set them
    // at time zero after the parameters are read.
    always @(negedge sample_clock)
        if (loaded && ({band1, band0} !== band_code[1:0] || {pump_trim3, pump_trim2, pump_trim1, pump_trim0} !== pump_code[3:0]
                       || {delay_trim3, delay_trim2, delay_trim1, delay_trim0} !== delay_code[3:0]))
            $fatal(1, "dulce_cdr_model: the trim pins differ from the codes of the parameters (band %0d, pump %0d, delay %0d)",
                   band_code, pump_code, delay_code);
endmodule
