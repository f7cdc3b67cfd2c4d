// DWA barrel shifter and pointer

module dwa (
    input  logic [6:0] thp,
    input  logic [6:0] thn,
    input  logic       p2,
    input  logic       p2d,
    input  logic       rst,
    input  logic       dwa_en,
    output logic [6:0] selp,
    output logic [6:0] seln,
    output logic [2:0] dout
);

    logic [6:0] held_p;
    logic [6:0] held_n;
    logic [2:0] pointer;
    logic [2:0] shift;
    logic [2:0] count;
    logic [3:0] sum;
    logic [2:0] next_pointer;
    logic [3:0] base;
    logic [13:0] thp_twice;
    logic [13:0] thn_twice;

    // Capture the decision as p2 rises
    // The comparators have committed by then, and capturing them keeps the selection free of the
    // glitches that their set-reset stages make while the latches regenerate.
    always_ff @(posedge p2) begin
        held_p <= thp;
        held_n <= thn;
    end

    // Count the thermometer
    always_comb begin
        count = 3'd0;
        for (int i = 0; i < 7; i++) begin
            count = count + {2'd0, held_p[i]};
        end
    end

    // Rotate both rails by the pointer
    assign shift = dwa_en ? pointer : 3'd0;
    assign thp_twice = {held_p, held_p};
    assign thn_twice = {held_n, held_n};
    assign base = 4'd7 - {1'b0, shift};
    assign selp = thp_twice[base +: 7];
    assign seln = thn_twice[base +: 7];

    // Advance the pointer modulo 7
    assign sum = {1'b0, shift} + {1'b0, count};
    assign next_pointer = (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];

    // Register on the falling edge of p2d
    always_ff @(negedge p2d or posedge rst) begin
        if (rst) begin
            pointer <= 3'd0;
            dout <= 3'd0;
        end else begin
            pointer <= dwa_en ? next_pointer : 3'd0;
            dout <= count;
        end
    end

endmodule
