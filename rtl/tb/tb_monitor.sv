`timescale 1ns / 1ps

module tb_monitor;

    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n = 1'b0;
    logic run = 1'b0;
    logic [7:0] window = 8'd128;
    logic [9:0] count;
    logic valid;

    int failures = 0;
    int checks = 0;

    monitor dut (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst_ref_n(rst_n), .rst_div_n(rst_n),
        .run(run), .window(window), .count(count), .valid(valid)
    );

    always #5 clk_ref = !clk_ref;

    // divider output at a set frequency, with a start phase off the reference grid
    real div_period = 10.0;

    initial begin
        #1.37;
        forever begin
            clk_div = 1'b1;
            #(div_period / 2) clk_div = 1'b0;
            #(div_period / 2);
        end
    end

    // run a number of windows and check every count against the expected one
    task automatic measure(input real frequency_mhz, input int length, input int windows);
        real expected;
        int low, high;
        div_period = 1000.0 / frequency_mhz;
        window = 8'(length);
        expected = frequency_mhz * 1e-3 * 10.0 * length;
        low = 1024;
        high = -1;
        // the first window starts two cycles back through the synchroniser
        repeat (4) @(negedge clk_ref);
        run = 1'b1;
        repeat (windows) begin
            @(negedge clk_ref);
            while (!valid)
                @(negedge clk_ref);
            if (int'(count) < low) low = int'(count);
            if (int'(count) > high) high = int'(count);
            checks++;
            if (real'(count) < expected - 1.0 || real'(count) > expected + 1.0) begin
                failures++;
                $display("FAIL %0.2f MHz, %0d cycles: count %0d, expected %0.2f", frequency_mhz, length,
                         count, expected);
            end
        end
        @(negedge clk_ref);
        run = 1'b0;
        $display("%0.2f MHz, %0d cycles: counts %0d to %0d, expected %0.2f", frequency_mhz, length, low, high,
                 expected);
    endtask

    initial begin
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);

        // fastest band at ff through D = 4, 1.65 GHz: 528 in 128 cycles, 10 bits without wrap
        measure(412.5, 128, 20);
        measure(412.5, 64, 20);

        // band search counts near the targets, and a slow band
        measure(182.25, 64, 20);
        measure(150.0, 64, 10);
        measure(112.5, 128, 10);

        // near the top of 10 bits
        measure(780.0, 128, 5);

        // windows follow each other without a gap
        measure(173.77, 128, 30);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
