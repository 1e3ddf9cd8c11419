`timescale 1ns/1ps

module logic_bench;

    logic clk = 0;
    logic en = 0;
    logic bitstream = 0;
    logic en_a, rst_i, drdy;
    logic [15:0] code;

    cdc_logic dut (.*);

    always #500 clk = ~clk;

    int file, status, edges, mismatches, reported;
    int want_en, want_bit, want_en_a, want_rst_i, want_drdy, known, valid;
    logic [15:0] want_code;
    string path;

    task automatic miss(string what, logic [15:0] seen, logic [15:0] wanted);
        mismatches++;
        if (reported < 20) begin
            reported++;
            $display("edge %0d: %s is %h, model %h", edges, what, seen, wanted);
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error: no +vectors file");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        edges = 0;
        mismatches = 0;
        reported = 0;
        status = $fscanf(file, "%d %d %d %d %d %d %d %h\n", want_en, want_bit,
                         want_en_a, want_rst_i, want_drdy, known, valid, want_code);
        while (status == 8) begin
            @(negedge clk);
            en = want_en[0];
            bitstream = want_bit[0];
            @(posedge clk);
            #1;
            edges++;
            if (known) begin
                if (en_a !== want_en_a[0]) miss("en_a", 16'(en_a), 16'(want_en_a));
                if (rst_i !== want_rst_i[0]) miss("rst_i", 16'(rst_i), 16'(want_rst_i));
                if (drdy !== want_drdy[0]) miss("drdy", 16'(drdy), 16'(want_drdy));
                if (valid ? code !== want_code : $isunknown(code))
                    miss("code", code, want_code);
            end
            status = $fscanf(file, "%d %d %d %d %d %d %d %h\n", want_en, want_bit,
                             want_en_a, want_rst_i, want_drdy, known, valid, want_code);
        end
        // end of file reads as -1
        if (status != -1) begin
            $display("error: unreadable vector after edge %0d", edges);
            $fatal(1);
        end
        $fclose(file);
        $display("edges = %0d", edges);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
