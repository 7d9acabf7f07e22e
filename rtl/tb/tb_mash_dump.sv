`timescale 1ns / 1ps

module tb_mash_dump;

    localparam int BLOCK = 1000;
    localparam int BLOCKS = 131;

    logic clk_div = 1'b0;
    logic rst_n = 1'b0;
    logic run = 1'b0;
    logic frac_en = 1'b1;
    logic [3:0] n = 4'd7;
    logic [6:0] f = 7'd0;
    logic signed [3:0] y;
    logic [3:0] d;
    logic near;

    mash dut (.clk_div(clk_div), .rst_n(rst_n), .run(run), .frac_en(frac_en), .n(n), .f(f), .shift(2'sd0), .y(y), .d(d),
              .near(near), .room_early(), .room_late());

    always #5 clk_div = !clk_div;

    // from the first edge after run, lines of BLOCK cycles: F, first cycle,
    // y + 3 as one octal digit a cycle, D as one hex digit a cycle, then near
    // as one bit a cycle, read before the next edge
    task automatic dump(input int ratio, input int frac);
        string offsets;
        string ratios;
        string nears;
        run = 1'b0;
        repeat (8) @(negedge clk_div);
        n = 4'(ratio);
        f = 7'(frac);
        run = 1'b1;
        for (int block = 0; block < BLOCKS; block++) begin
            offsets = "";
            ratios = "";
            nears = "";
            for (int cycle = 0; cycle < BLOCK; cycle++) begin
                @(negedge clk_div);
                offsets = {offsets, $sformatf("%0o", 3'(y + 4'sd3))};
                ratios = {ratios, $sformatf("%0h", d)};
                nears = {nears, $sformatf("%0b", near)};
            end
            $display("block %0d %0d %s %s %s", frac, block * BLOCK, offsets, ratios, nears);
        end
    endtask

    initial begin
        repeat (3) @(negedge clk_div);
        rst_n = 1'b1;
        dump(7, 1);
        dump(6, 2);
        dump(8, 64);
        dump(7, 100);
        dump(6, 37);
        dump(8, 126);
        $display("done");
        $finish;
    end

endmodule
