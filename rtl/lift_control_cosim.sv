// vlnggen maps ports by their order in the Verilated header, so every pin
// goes through one input vector and one output vector, most significant bit first
module lift_control_cosim (
    input  logic [2:0]  in,
    output logic [11:0] out
);

    lift_control control (
        .clk    (in[0]),
        .en     (in[1]),
        .cmp    (in[2]),
        .cal    (out[11]),
        .settle (out[10]),
        .tone   (out[9]),
        .strobe (out[8]),
        .code   (out[7:1]),
        .done   (out[0])
    );

endmodule
