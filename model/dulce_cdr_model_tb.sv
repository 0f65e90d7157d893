// DULCE model testbench

`timescale 1s / 1fs

module dulce_cdr_model_tb;
    parameter bit HOGGE = 1'b0;
    localparam real PERIOD = 2e-9;

    logic data_in = 1'b0;
    logic data_out, clock_out;
    logic [3:0] delay_trim, pump_trim;
    logic [1:0] band;
    logic vctrl_test = 1'b0;
    real  vctrl_pin = 0.0;
    real  vctrl;

    dulce_cdr_model #(.HOGGE(HOGGE)) dut (
        .data_in(data_in), .data_out(data_out), .clock_out(clock_out),
        .delay_trim3(delay_trim[3]), .delay_trim2(delay_trim[2]), .delay_trim1(delay_trim[1]), .delay_trim0(delay_trim[0]),
        .pump_trim3(pump_trim[3]), .pump_trim2(pump_trim[2]), .pump_trim1(pump_trim[1]), .pump_trim0(pump_trim[0]),
        .band1(band[1]), .band0(band[0]), .vctrl_test(vctrl_test), .vctrl_pin(vctrl_pin), .vctrl(vctrl)
    );

    int    file = 0;
    real   start, stop, lead;
    real   step_at = 0.0, step = 0.0;
    int    band_code, pump_code, delay_code, rotation;
    int    pump_log = 0;
    string output_path, pattern = "";

    // read the run settings and open the event file
    initial begin
        if (!$value$plusargs("start=%f", start)) $fatal(1, "testbench: no +start=UI");
        if (!$value$plusargs("stop=%f", stop)) $fatal(1, "testbench: no +stop=SECONDS");
        if (!$value$plusargs("lead=%f", lead)) lead = 0.0;
        if (!$value$plusargs("rotation=%d", rotation)) rotation = 0;
        if (!$value$plusargs("band=%d", band_code)) $fatal(1, "testbench: no +band=CODE");
        if (!$value$plusargs("pump_code=%d", pump_code)) $fatal(1, "testbench: no +pump_code=CODE");
        if (!$value$plusargs("delay_code=%d", delay_code)) $fatal(1, "testbench: no +delay_code=CODE");
        if (!$value$plusargs("output=%s", output_path)) $fatal(1, "testbench: no +output=FILE");
        if ($value$plusargs("force=%f", vctrl_pin)) vctrl_test = 1'b1;
        if ($value$plusargs("step=%f", step) && !$value$plusargs("step_at=%f", step_at))
            $fatal(1, "testbench: +step=UI needs +step_at=SECONDS");
        if (step < 0.0 || step >= 1.0) $fatal(1, "testbench: the phase step must lie in [0, 1) UI");
        if ($value$plusargs("pattern=%s", pattern)) begin
            if (pattern.len() < 2) $fatal(1, "testbench: +pattern needs two bits at least");
            for (int index = 0; index < pattern.len(); index++)
                if (pattern[index] != "0" && pattern[index] != "1")
                    $fatal(1, "testbench: +pattern=%s holds a character other than 0 and 1", pattern);
        end
        if (!$value$plusargs("pump_log=%d", pump_log)) pump_log = 0;
        band = band_code[1:0];
        pump_trim = pump_code[3:0];
        delay_trim = delay_code[3:0];
        file = $fopen(output_path, "w");
        if (file == 0) $fatal(1, "testbench: cannot write %s", output_path);
        $fdisplay(file, "dulce model run, start %.6f UI, hogge %0d", start, HOGGE);
    end

    // PRBS7 (x^7 + x^6 + 1 from state 1111111), or the +pattern bits repeated, rotated by +rotation bits
    // and idle until lead. The bit boundaries lie start UI after the grid of rising sampling edges, and
    // later by the phase step from step_at.
    initial begin : source
        logic [6:0] state;
        logic bit_value;
        real  boundary;
        state = 7'h7f;
        wait (file != 0 && dut.loaded);
        for (int index = 0; index < rotation; index++)
            state = {state[5:0], state[6] ^ state[5]};
        for (int index = 0; (start + index) * PERIOD + lead < stop; index++) begin
            if (pattern.len() > 0) bit_value = pattern[(index + rotation) % pattern.len()] == "1";
            else begin
                bit_value = state[6] ^ state[5];
                state = {state[5:0], bit_value};
            end
            boundary = (start + index) * PERIOD + lead + dut.clock_rise;
            if (boundary >= step_at) boundary += step * PERIOD;
            if (index == 0) data_in = bit_value;
            else if (bit_value != data_in) begin
                #(boundary - $realtime) data_in = bit_value;
            end
        end
    end

    // log sampling edges with vctrl and its integral, data transitions, retimed data and the pump current
    always @(dut.sample_clock)
        if ($realtime > 0)
            $fdisplay(file, "%s %.6f %.9f %.9e", dut.sample_clock ? "rise" : "fall", $realtime * 1e12, dut.vctrl_now(),
                      dut.area_now());

    always @(dut.sample_data)
        if ($realtime > 0) $fdisplay(file, "data %.6f %0d", $realtime * 1e12, dut.sample_data);

    always @(data_out)
        if ($realtime > 0) $fdisplay(file, "out %.6f %0d", $realtime * 1e12, data_out);

    always @(dut.current)
        if (pump_log != 0 && $realtime > 0) $fdisplay(file, "pump %.6f %.9e", $realtime * 1e12, dut.current);

    // stop
    initial begin
        wait (file != 0);
        #(stop - $realtime);
        $fdisplay(file, "done %.6f", $realtime * 1e12);
        $fclose(file);
        $finish;
    end
endmodule
