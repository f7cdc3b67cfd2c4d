// DWA wrapper for d_cosim

module dwa_cosim (
    input  logic [17:0] d_in,
    output logic [16:0] d_out
);

    logic [17:0] inputs;
    logic [16:0] outputs;

    // Reverse both vectors, because d_cosim maps the first node of an instance vector to the most
    // significant bit. Node k of the SPICE vector then drives bit k here.
    always_comb begin
        for (int k = 0; k < 18; k++) begin
            inputs[k] = d_in[17 - k];
        end
        for (int k = 0; k < 17; k++) begin
            d_out[k] = outputs[16 - k];
        end
    end

    dwa core (
        .thp    (inputs[6:0]),
        .thn    (inputs[13:7]),
        .p2     (inputs[14]),
        .p2d    (inputs[15]),
        .rst    (inputs[16]),
        .dwa_en (inputs[17]),
        .selp   (outputs[6:0]),
        .seln   (outputs[13:7]),
        .dout   (outputs[16:14])
    );

endmodule
