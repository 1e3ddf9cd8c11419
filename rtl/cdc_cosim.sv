`timescale 1ns/1ps

// ngspice's d_cosim takes one input and one output vector, the first listed bit being the highest
module cdc_cosim (
    input  logic [3:0]  inputs,
    output logic [19:0] outputs
);

    logic en_a, rst_i, drdy, chop;
    logic [15:0] code;

    cdc_logic logic_core (
        .clk(inputs[3]),
        .en(inputs[2]),
        .bitstream(inputs[1]),
        .chop_en(inputs[0]),
        .en_a(en_a),
        .rst_i(rst_i),
        .drdy(drdy),
        .chop(chop),
        .code(code)
    );

    assign outputs = {en_a, rst_i, drdy, chop, code};

endmodule
