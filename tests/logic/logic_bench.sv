`timescale 1ns/1ps

module logic_bench;

    logic clk = 0;
    logic en = 0;
    logic bitstream = 0;
    logic chop_en = 1;
    logic en_a, rst_i, drdy, chop;
    logic [15:0] code;

    cdc_logic dut (.*);

    // the same stream with chop_en inverted, whose code and timing must not differ
    logic twin_en_a, twin_rst_i, twin_drdy, twin_chop;
    logic [15:0] twin_code;

    cdc_logic twin (
        .clk(clk),
        .en(en),
        .bitstream(bitstream),
        .chop_en(!chop_en),
        .en_a(twin_en_a),
        .rst_i(twin_rst_i),
        .drdy(twin_drdy),
        .chop(twin_chop),
        .code(twin_code)
    );

    always #500 clk = ~clk;

    int file, status, edges, mismatches, reported;
    int want_en, want_bit, want_chop_en, want_en_a, want_rst_i, want_drdy, want_chop, want_twin_chop;
    int known, valid, want_early_en_a, want_early_rst_i, early_known;
    logic [15:0] want_code;
    string path;

    task automatic miss(string what, logic [15:0] seen, logic [15:0] wanted);
        mismatches++;
        if (reported < 20) begin
            reported++;
            $display("edge %0d: %s is %h, model %h", edges, what, seen, wanted);
        end
    endtask

    function automatic int read_edge();
        return $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %h %d %d %d\n", want_en, want_bit,
                       want_chop_en, want_en_a, want_rst_i, want_drdy, want_chop, want_twin_chop,
                       known, valid, want_code, want_early_en_a, want_early_rst_i, early_known);
    endfunction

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
        status = read_edge();
        @(negedge clk);
        while (status == 14) begin
            en = want_en[0];
            bitstream = want_bit[0];
            chop_en = want_chop_en[0];
            // en_a and rst_i follow en at once, before the edge samples it
            #1;
            if (early_known) begin
                if (en_a !== want_early_en_a[0])
                    miss("en_a before the edge", 16'(en_a), 16'(want_early_en_a));
                if (rst_i !== want_early_rst_i[0])
                    miss("rst_i before the edge", 16'(rst_i), 16'(want_early_rst_i));
            end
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
            if ({twin_en_a, twin_rst_i, twin_drdy} !== {en_a, rst_i, drdy})
                miss("en_a rst_i drdy with chop_en inverted", 16'({twin_en_a, twin_rst_i, twin_drdy}),
                     16'({en_a, rst_i, drdy}));
            if (twin_code !== code) miss("code with chop_en inverted", twin_code, code);
            // chop moves at the falling edge after the rising one
            @(negedge clk);
            #1;
            if (known) begin
                if (chop !== want_chop[0]) miss("chop", 16'(chop), 16'(want_chop));
                if (twin_chop !== want_twin_chop[0])
                    miss("chop with chop_en inverted", 16'(twin_chop), 16'(want_twin_chop));
            end
            status = read_edge();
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
