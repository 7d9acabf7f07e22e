`timescale 1ns / 1ps

// The logic's band search against a table of held band frequencies (kHz, one a line, band 0 first,
// file given by +table=). Prints the band left when the search ends and whether it ended in cal_fail.
module band_search_tb;

    logic rst_n = 1'b0;
    `include "logic_harness.svh"

    always #5 clk_ref = !clk_ref;

    real khz [16];

    // divider at D of the held band; the search runs with the pumps off
    initial begin
        #2.3;
        forever begin
            clk_div = 1'b1;
            #0.2;
            #(int'(d) * 5.0e5 / khz[band] - 0.2) clk_div = 1'b0;
            #(int'(d) * 5.0e5 / khz[band]);
        end
    end

    initial begin
        string path;
        int file, value, cycles;
        if (!$value$plusargs("table=%s", path)) begin
            $display("ERROR no +table=");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end
        for (int code = 0; code < 16; code++) begin
            if ($fscanf(file, "%d", value) != 1) begin
                $display("ERROR table has no band %0d", code);
                $finish;
            end
            khz[code] = value;
        end
        $fclose(file);

        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (2) @(negedge clk_ref);
        write(1, 7);
        write(2, 37);
        // enable, frac_en and start
        write(0, 8'h0b);

        cycles = 0;
        while (!cal_up && !cal_fail && cycles < 4000) begin
            @(posedge clk_ref);
            cycles++;
        end
        repeat (4) @(posedge clk_ref);
        if (!cal_up && !cal_fail)
            $display("ERROR search did not end in %0d cycles", cycles);
        else
            $display("band = %0d cal_fail = %0d", band, cal_fail);
        $finish;
    end

endmodule
