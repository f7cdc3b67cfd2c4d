// DWA logic reset test

`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 3906.25;
    localparam int RESET_CLOCKS = 4;
    localparam int SAMPLED_CLOCKS = 3;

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

    int          seed;
    int          samples;
    logic [16:0] unknown;

    // Mark every output bit that is X or Z now
    task automatic sample(input string moment);
        logic [16:0] outputs;
        outputs = {dout, seln, selp};
        samples++;
        for (int k = 0; k < 17; k++) begin
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                if (!unknown[k]) begin
                    $display("logic_reset: output bit %0d is %b %s", k, outputs[k], moment);
                end
                unknown[k] = 1'b1;
            end
        end
    endtask

    // One clock of the phases, with the decision made in the gap before p2
    task automatic run_clock(input logic [6:0] code_p, input logic [6:0] code_n,
                             input bit end_reset, input bit sampled);
        real start;
        start = $realtime;
        #(PERIOD / 4);
        if (end_reset) begin
            rst = 1'b0;
            #0.1 sample("just after the release");
        end
        #(start + PERIOD / 2 + 0.9 - $realtime);
        thp = code_p;
        thn = code_n;
        #0.7 p2 = 1'b1;
        #0.4 p2d = 1'b1;
        if (sampled) begin
            #0.1 sample("after the rise of p2");
        end
        #(start + PERIOD - 1.6 - $realtime) p2 = 1'b0;
        #0.4 p2d = 1'b0;
        if (sampled) begin
            #0.1 sample("after the fall of p2d");
        end
        #(start + PERIOD - $realtime);
    endtask

    initial begin
        logic [6:0] code;
        seed = 7;
        samples = 0;
        unknown = '0;

        // Power up with every input unknown, then assert RST alone
        thp = 'x;
        thn = 'x;
        p2 = 1'bx;
        p2d = 1'bx;
        rst = 1'bx;
        dwa_en = 1'bx;
        $display("logic_reset: RST asserted with every input unknown");
        #(PERIOD / 4) rst = 1'b1;

        // Start the clocks with the decisions and DWA_EN still unknown
        #(PERIOD * 3 / 4);
        p2 = 1'b0;
        p2d = 1'b0;
        run_clock('x, 'x, 1'b0, 1'b0);

        // Let the comparators decide, and drive DWA_EN from the third clock of reset
        $display("logic_reset: clocks and decisions toggling under RST");
        for (int k = 1; k < RESET_CLOCKS; k++) begin
            code = 7'($random(seed));
            if (k == 2) begin
                dwa_en = 1'b1;
            end
            run_clock(code, ~code, 1'b0, 1'b0);
        end

        // Release RST in the middle of p1, then sample the outputs at every edge
        $display("logic_reset: RST released, sampling %0d clocks", SAMPLED_CLOCKS);
        for (int k = 0; k < SAMPLED_CLOCKS; k++) begin
            code = 7'($random(seed));
            run_clock(code, ~code, k == 0, 1'b1);
        end

        $display("logic_reset: %0d samples of 17 output bits", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
