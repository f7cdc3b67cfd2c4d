// DWA logic testbench

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 3906.25;
    localparam int RANDOM_CLOCKS = 2000;
    localparam int REPORTED = 20;

    logic [6:0] thp;
    logic [6:0] thn;
    logic       p2;
    logic       p2d;
    logic       rst;
    logic       dwa_en;
    logic [6:0] selp;
    logic [6:0] seln;
    logic [2:0] dout;

    dwa dut (.*);

    // Hold the reference state
    int         model_pointer;
    logic [2:0] model_dout;
    logic [6:0] model_held_p;
    logic [6:0] model_held_n;
    bit         captured;

    // Count checks, clocks and coverage
    int    failures;
    int    checks;
    int    clocks;
    int    wraps;
    int    seed;
    string section;
    bit    pair_seen [7][8];
    bit    pattern_seen [128];

    function automatic int popcount(input logic [6:0] code);
        int total = 0;
        for (int i = 0; i < 7; i++) begin
            total += code[i];
        end
        return total;
    endfunction

    // Give unit i the thermometer line (i - shift) mod 7
    function automatic logic [6:0] rotate(input logic [6:0] code, input int shift);
        logic [6:0] rotated;
        for (int i = 0; i < 7; i++) begin
            rotated[i] = code[(i - shift + 7) % 7];
        end
        return rotated;
    endfunction

    function automatic logic [6:0] thermometer(input int count);
        return 7'((1 << count) - 1);
    endfunction

    function automatic logic [6:0] random_code();
        return 7'($random(seed));
    endfunction

    // Compare the outputs with the reference
    task automatic check(input string moment);
        int shift;
        logic [6:0] want_p;
        logic [6:0] want_n;
        shift = (dwa_en === 1'b1) ? model_pointer : 0;
        want_p = rotate(model_held_p, shift);
        want_n = rotate(model_held_n, shift);
        checks++;
        if (dout !== model_dout || (captured && (selp !== want_p || seln !== want_n))) begin
            failures++;
            if (failures <= REPORTED) begin
                $display("logic_bench: FAIL %s, clock %0d, %s: selp %b seln %b dout %0d, expected %b %b %0d (pointer %0d, dwa_en %b, rst %b)",
                         section, clocks, moment, selp, seln, dout, want_p, want_n, model_dout,
                         model_pointer, dwa_en, rst);
            end
        end
    endtask

    // Drive RST and DWA_EN, and clear the reference as RST does
    task automatic drive_controls(input logic reset_value, input logic enable_value);
        rst = reset_value;
        dwa_en = enable_value;
        if (reset_value) begin
            model_pointer = 0;
            model_dout = 3'd0;
        end
    endtask

    // Run one modulator clock: p1, the decision, p2 and p2d
    // RST and DWA_EN take one value from the middle of p1 and may change again in the middle of
    // p2, after the capture, so that both the combinational and the registered paths are seen.
    task automatic run_clock(input logic [6:0] code_p, input logic [6:0] code_n,
                             input logic reset_p1, input logic enable_p1,
                             input logic reset_p2, input logic enable_p2);
        real start;
        int count;
        start = $realtime;

        // Change the controls in the middle of p1
        #(PERIOD / 4);
        drive_controls(reset_p1, enable_p1);
        #0.01 check("mid p1");

        // Let the latches regenerate, with glitches on both rails, then settle
        #(PERIOD / 4 - 0.01);
        thp = random_code();
        thn = random_code();
        #0.4 thp = random_code();
        thn = ~thp;
        #0.5 thp = code_p;
        thn = code_n;

        // Capture on the rise of p2
        #0.7 p2 = 1'b1;
        model_held_p = code_p;
        model_held_n = code_n;
        captured = 1'b1;
        pattern_seen[code_p] = 1'b1;
        if (!reset_p1 && enable_p1) begin
            pair_seen[model_pointer][popcount(code_p)] = 1'b1;
        end
        #0.2 check("p2 rise");
        #0.2 p2d = 1'b1;

        // Move the inputs after the capture, which the selection must ignore
        #1.0 thp = random_code();
        thn = random_code();
        #0.01 check("inputs moved in p2");

        // Change the controls in the middle of p2
        #(PERIOD / 8);
        drive_controls(reset_p2, enable_p2);
        #0.01 check("mid p2");

        // Register on the fall of p2d
        #(start + PERIOD - 1.6 - $realtime) p2 = 1'b0;
        #0.4 p2d = 1'b0;
        if (!rst) begin
            count = popcount(model_held_p);
            model_dout = 3'(count);
            if (dwa_en) begin
                if (model_pointer + count >= 7) begin
                    wraps++;
                end
                model_pointer = (model_pointer + count) % 7;
            end else begin
                model_pointer = 0;
            end
        end
        #0.3 check("p2d fall");
        #(start + PERIOD - $realtime);
        clocks++;
    endtask

    task automatic run_code(input logic [6:0] code);
        run_clock(code, ~code, 1'b0, 1'b1, 1'b0, 1'b1);
    endtask

    initial begin
        failures = 0;
        checks = 0;
        clocks = 0;
        wraps = 0;
        seed = 20261223;
        model_pointer = 0;
        model_dout = 3'd0;
        captured = 1'b0;
        thp = 7'd0;
        thn = 7'h7f;
        p2 = 1'b0;
        p2d = 1'b0;
        rst = 1'b0;
        dwa_en = 1'b1;

        // Reset for four clocks
        section = "reset";
        $display("logic_bench: reset for four clocks");
        for (int k = 0; k < 4; k++) begin
            run_clock(thermometer(k + 3), ~thermometer(k + 3), 1'b1, 1'b1, 1'b1, 1'b1);
        end

        // Drive every code at every pointer. Codes 1, 0 and 7 in turn step the pointer once round,
        // then codes 2 to 6, each prime to 7, take it round once each.
        section = "codes";
        $display("logic_bench: codes 0 to 7 at every pointer");
        for (int k = 0; k < 7; k++) begin
            run_code(thermometer(1));
            run_code(thermometer(0));
            run_code(thermometer(7));
        end
        for (int count = 2; count <= 6; count++) begin
            for (int k = 0; k < 7; k++) begin
                run_code(thermometer(count));
            end
        end

        // Capture every pattern of seven lines, bubbles included, on complementary rails
        section = "bubbles";
        $display("logic_bench: all 128 patterns, bubbles included");
        for (int k = 0; k < 128; k++) begin
            run_code(7'((k * 37 + 11) % 128));
        end

        // Drive rails that are not complementary, as before the first decision
        section = "rails";
        $display("logic_bench: independent P and N rails");
        for (int k = 0; k < 32; k++) begin
            run_clock(random_code(), random_code(), 1'b0, 1'b1, 1'b0, 1'b1);
        end
        run_clock(7'h00, 7'h00, 1'b0, 1'b1, 1'b0, 1'b1);
        run_clock(7'h7f, 7'h7f, 1'b0, 1'b1, 1'b0, 1'b1);

        // Turn DWA_EN off for whole clocks, then toggle it in p1 and in p2
        section = "dwa_en";
        $display("logic_bench: DWA_EN toggles");
        for (int k = 0; k < 8; k++) begin
            run_clock(thermometer(k), ~thermometer(k), 1'b0, 1'b0, 1'b0, 1'b0);
        end
        for (int k = 0; k < 12; k++) begin
            run_code(thermometer((k * 3) % 8));
        end
        for (int k = 0; k < 24; k++) begin
            logic enable_p1;
            logic enable_p2;
            enable_p1 = k[0];
            enable_p2 = k[1] ^ k[2];
            run_clock(thermometer((k * 5 + 2) % 8), ~thermometer((k * 5 + 2) % 8),
                      1'b0, enable_p1, 1'b0, enable_p2);
        end

        // Pulse DWA_EN low between two falls of p2d, so the pointer must come back unchanged
        run_code(thermometer(4));
        run_clock(thermometer(3), ~thermometer(3), 1'b0, 1'b0, 1'b0, 1'b1);

        // Assert RST during the run: from p1 to p2, over one fall of p2d, and in p2 after the
        // capture
        section = "rst";
        $display("logic_bench: RST during the run");
        for (int k = 0; k < 6; k++) begin
            run_code(thermometer(5));
        end
        run_clock(thermometer(2), ~thermometer(2), 1'b1, 1'b1, 1'b0, 1'b1);
        run_code(thermometer(6));
        run_clock(thermometer(3), ~thermometer(3), 1'b1, 1'b1, 1'b1, 1'b1);
        run_code(thermometer(4));
        run_code(thermometer(4));
        run_clock(thermometer(5), ~thermometer(5), 1'b0, 1'b1, 1'b1, 1'b1);
        run_clock(thermometer(1), ~thermometer(1), 1'b0, 1'b1, 1'b0, 1'b1);
        for (int k = 0; k < 6; k++) begin
            run_code(thermometer(6));
        end

        // Run random codes, one in ten a random pattern, with DWA off in an occasional clock
        section = "random";
        $display("logic_bench: %0d random clocks", RANDOM_CLOCKS);
        for (int k = 0; k < RANDOM_CLOCKS; k++) begin
            logic [6:0] code;
            logic enable;
            code = thermometer(($random(seed) & 32'h7fff_ffff) % 8);
            if (($random(seed) & 32'h7fff_ffff) % 10 == 0) begin
                code = random_code();
            end
            enable = (($random(seed) & 32'h7fff_ffff) % 50 != 0);
            run_clock(code, ~code, 1'b0, enable, 1'b0, enable);
        end

        // Check that the sequences above covered every case
        section = "coverage";
        for (int pointer = 0; pointer < 7; pointer++) begin
            for (int count = 0; count < 8; count++) begin
                if (!pair_seen[pointer][count]) begin
                    failures++;
                    $display("logic_bench: FAIL coverage, code %0d never met pointer %0d", count, pointer);
                end
            end
        end
        for (int k = 0; k < 128; k++) begin
            if (!pattern_seen[k]) begin
                failures++;
                $display("logic_bench: FAIL coverage, pattern %b never captured", 7'(k));
            end
        end
        if (wraps == 0) begin
            failures++;
            $display("logic_bench: FAIL coverage, the pointer never wrapped");
        end

        $display("logic_bench: %0d checks over %0d clocks, %0d pointer wraps", checks, clocks, wraps);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
