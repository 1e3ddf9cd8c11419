`timescale 1ns/1ps

module reset_bench;

    logic clk = 0;
    logic en = 0;
    logic bitstream = 1'bx;
    logic chop_en = 1'bx;
    logic en_a, rst_i, drdy, chop;
    logic [15:0] code;

    cdc_logic dut (.*);

    always #500 clk = ~clk;

    int edges, unknowns, seed, chop_seed;

    // chop moves at the falling edge after the rising one, so each edge is judged after both
    task automatic check_edge;
        @(posedge clk);
        @(negedge clk);
        #1;
        edges++;
        if ($isunknown({en_a, rst_i, drdy, chop, code})) begin
            unknowns++;
            if (unknowns <= 20)
                $display("edge %0d: unknown output en_a %b rst_i %b drdy %b chop %b code %h",
                         edges, en_a, rst_i, drdy, chop, code);
        end
    endtask

    // registers start unknown and the inputs too, so one edge with en low must clear all
    initial begin
        edges = 0;
        unknowns = 0;
        seed = 7;
        chop_seed = 11;
        check_edge();
        en = 1;
        repeat (270) begin
            bitstream = $random(seed) & 1;
            chop_en = $random(chop_seed) & 1;
            check_edge();
        end
        en = 0;
        repeat (2) check_edge();
        $display("edges = %0d", edges);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
