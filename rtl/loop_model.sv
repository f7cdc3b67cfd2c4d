// Real-number model of the modulator loop

`timescale 1ns/1ps

module loop_model;

    localparam int UNITS = 7;
    localparam real FS_HZ = 256.0e3;
    localparam real PI = 3.14159265358979323846;

    // Block parameters, read from the parameter file
    real gain_1, gain_2;
    real settle_error_1;
    real threshold [UNITS];
    // Units of stage s, side d (0: P, 1: N) at unit [14*s + 7*d + i]
    real unit [4 * UNITS];
    real integ [2];
    real vrefp, vrefn;
    real input_cm_1, input_cm_2;
    real noise_sigma;

    // Run settings, from plusargs
    string parameter_file, record_file;
    int samples, settle_clocks, reset_clocks, seed, dwa_on;
    real amplitude, tone_hz, dc_input;

    // Loop state
    real v1, v2, v1_next, v2_next;
    real x, noise, dac_error;
    real unit_mean;
    int clock_index, record_handle;

    // Logic under the model, the same source as on the circuit
    logic [6:0] thp, thn;
    logic p2, p2d, rst, dwa_en;
    logic [6:0] selp, seln;
    logic [2:0] dout;

    dwa logic_core (
        .thp    (thp),
        .thn    (thn),
        .p2     (p2),
        .p2d    (p2d),
        .rst    (rst),
        .dwa_en (dwa_en),
        .selp   (selp),
        .seln   (seln),
        .dout   (dout)
    );

    // Read one "name value" line after another
    task automatic read_parameters(input string path);
        int handle, found, index;
        string name;
        real value;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $fatal(1, "loop_model: can't open %s", path);
        end
        found = 0;
        while (!$feof(handle)) begin
            if ($fscanf(handle, "%s %f\n", name, value) != 2) begin
                if (!$feof(handle)) begin
                    $fatal(1, "loop_model: unreadable line in %s", path);
                end
                break;
            end
            found++;
            if (name == "gain_1") gain_1 = value;
            else if (name == "gain_2") gain_2 = value;
            else if (name == "settle_error_1") settle_error_1 = value;
            else if (name == "integ_1") integ[0] = value;
            else if (name == "integ_2") integ[1] = value;
            else if (name == "vrefp") vrefp = value;
            else if (name == "vrefn") vrefn = value;
            else if (name == "input_cm_1") input_cm_1 = value;
            else if (name == "input_cm_2") input_cm_2 = value;
            else if (name == "noise_sigma") noise_sigma = value;
            else if ($sscanf(name, "threshold_%d", index) == 1) threshold[index] = value;
            else if ($sscanf(name, "unit_p1_%d", index) == 1) unit[index] = value;
            else if ($sscanf(name, "unit_n1_%d", index) == 1) unit[UNITS + index] = value;
            else if ($sscanf(name, "unit_p2_%d", index) == 1) unit[2 * UNITS + index] = value;
            else if ($sscanf(name, "unit_n2_%d", index) == 1) unit[3 * UNITS + index] = value;
            else begin
                $fatal(1, "loop_model: unknown parameter %s", name);
            end
        end
        $fclose(handle);
        if (found != 10 + 5 * UNITS) begin
            $fatal(1, "loop_model: %0d parameters in %s, expected %0d", found, path, 10 + 5 * UNITS);
        end
    endtask

    // Charge that one integrator's units deliver in p2, over its integrating capacitor
    // Each unit samples its side's input in p1. In p2 a P-side unit goes to VREFP and its N-side
    // partner to VREFN when selp is high, the other way round when seln is high.
    function automatic real transfer(input int stage, input real input_diff, input real input_cm);
        real charge, ref_p, ref_n;
        charge = 0.0;
        for (int i = 0; i < UNITS; i++) begin
            ref_p = selp[i] ? vrefp : vrefn;
            ref_n = selp[i] ? vrefn : vrefp;
            charge += unit[2 * UNITS * stage + i] * (input_cm + input_diff / 2.0 - ref_p);
            charge -= unit[2 * UNITS * stage + UNITS + i] * (input_cm - input_diff / 2.0 - ref_n);
        end
        return charge / integ[stage];
    endfunction

    // Finite gain A: the summing node sits at -V/A at the end of each phase
    function automatic real integrate(input int stage, input real v, input real step,
                                      input real gain, input real settle_error);
        real settled;
        settled = (v * (1.0 + 1.0 / gain) + step)
                  / (1.0 + (1.0 + side_units(stage) / integ[stage]) / gain);
        return v + (1.0 - settle_error) * (settled - v);
    endfunction

    // Units of one side, averaged over both sides
    function automatic real side_units(input int stage);
        real total;
        total = 0.0;
        for (int i = 0; i < 2 * UNITS; i++) total += unit[2 * UNITS * stage + i];
        return total / 2.0;
    endfunction

    // Input-referred DAC error of the first integrator against equal units
    function automatic real first_dac_error();
        real error, ref_p, ref_n;
        error = 0.0;
        for (int i = 0; i < UNITS; i++) begin
            ref_p = selp[i] ? vrefp : vrefn;
            ref_n = selp[i] ? vrefn : vrefp;
            error += (unit[i] - unit_mean) * ref_p - (unit[UNITS + i] - unit_mean) * ref_n;
        end
        return error / (UNITS * unit_mean);
    endfunction

    initial begin
        // Take the run settings
        if (!$value$plusargs("parameters=%s", parameter_file)) begin
            $fatal(1, "loop_model: no +parameters=FILE");
        end
        if (!$value$plusargs("record=%s", record_file)) begin
            $fatal(1, "loop_model: no +record=FILE");
        end
        if (!$value$plusargs("samples=%d", samples)) samples = 32768;
        if (!$value$plusargs("settle=%d", settle_clocks)) settle_clocks = 16;
        if (!$value$plusargs("reset=%d", reset_clocks)) reset_clocks = 4;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("dwa=%d", dwa_on)) dwa_on = 1;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("tone=%f", tone_hz)) tone_hz = 500.0;
        if (!$value$plusargs("dc=%f", dc_input)) dc_input = 0.0;
        read_parameters(parameter_file);

        unit_mean = side_units(0) / UNITS;
        record_handle = $fopen(record_file, "w");
        if (record_handle == 0) begin
            $fatal(1, "loop_model: can't write %s", record_file);
        end
        $fdisplay(record_handle, "# Orcavel model record");
        $fdisplay(record_handle, "# fs_hz = %0.1f", FS_HZ);
        $fdisplay(record_handle, "# tone_hz = %0.3f", tone_hz);
        $fdisplay(record_handle, "# amplitude = %0.6f", amplitude);
        $fdisplay(record_handle, "# dc = %0.6f", dc_input);
        $fdisplay(record_handle, "# dwa = %0d", dwa_on);
        $fdisplay(record_handle, "# samples = %0d", samples);
        $fdisplay(record_handle, "code dac_error");
        $display("loop_model: %0d reset, %0d settling and %0d recorded clocks, DWA %0s",
                 reset_clocks, settle_clocks, samples, dwa_on ? "on" : "off");

        // Start in reset
        v1 = 0.0;
        v2 = 0.0;
        thp = 7'b0000111;
        thn = ~thp;
        p2 = 1'b0;
        p2d = 1'b0;
        rst = 1'b1;
        dwa_en = dwa_on[0];
        #10;

        for (clock_index = 0; clock_index < reset_clocks + settle_clocks + samples; clock_index++) begin
            rst = clock_index < reset_clocks;

            // Sample the input, with this clock's thermal noise
            noise = noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
            x = dc_input + amplitude * $sin(2.0 * PI * tone_hz * (clock_index - reset_clocks) / FS_HZ) + noise;

            // Decide at the end of p1 on the second integrator's output
            for (int j = 0; j < UNITS; j++) thp[j] = v2 > threshold[j];
            thn = ~thp;
            #10;

            // Capture as p2 rises, and transfer charge in p2
            p2 = 1'b1;
            #10;
            dac_error = first_dac_error();
            if (rst) begin
                v1_next = 0.0;
                v2_next = 0.0;
            end else begin
                v1_next = integrate(0, v1, transfer(0, x, input_cm_1), gain_1, settle_error_1);
                v2_next = integrate(1, v2, transfer(1, v1, input_cm_2), gain_2, 0.0);
            end

            // Register pointer and DOUT as p2d falls
            p2d = 1'b1;
            #10;
            p2 = 1'b0;
            #10;
            p2d = 1'b0;
            #10;
            v1 = v1_next;
            v2 = v2_next;

            if (clock_index >= reset_clocks + settle_clocks)
                $fdisplay(record_handle, "%0d %0.9e", dout, dac_error);
        end

        $fclose(record_handle);
        $display("loop_model: wrote %s", record_file);
        $finish;
    end

endmodule
