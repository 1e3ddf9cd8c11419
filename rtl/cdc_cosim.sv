`timescale 1ns/1ps

// ngspice's d_cosim takes one input and one output vector, the first listed bit being the highest
module cdc_cosim (
    input  logic [2:0]  inputs,
    output logic [18:0] outputs
);

    logic en_a, rst_i, drdy;
    logic [15:0] code;

    cdc_logic logic_core (
        .clk(inputs[2]),
        .en(inputs[1]),
        .bitstream(inputs[0]),
        .en_a(en_a),
        .rst_i(rst_i),
        .drdy(drdy),
        .code(code)
    );

    assign outputs = {en_a, rst_i, drdy, code};

endmodule
