`timescale 1ns / 1ps

module tb_mash;

    localparam int RUN_CYCLES = 20000;
    localparam int LATENCY = 6;
    // 127 times the sum of y over any window, less F times its length, is the
    // change of y plus that of the second difference of the last residue
    localparam int SUM_BOUND = 2 * 4 + 2 * 254;

    logic clk_div = 1'b0;
    logic rst_n = 1'b0;
    logic run = 1'b0;
    logic frac_en = 1'b0;
    logic [3:0] n = 4'd7;
    logic [6:0] f = 7'd0;
    logic signed [3:0] y;
    logic [3:0] d;
    logic near, room_early, room_late;
    logic signed [1:0] shift = 2'sd0;

    int failures = 0;
    int checks = 0;

    mash dut (.clk_div(clk_div), .rst_n(rst_n), .run(run), .frac_en(frac_en), .n(n), .f(f), .shift(shift), .y(y), .d(d),
              .near(near), .room_early(room_early), .room_late(room_late));

    always #5 clk_div = !clk_div;

    // With steer set, shift takes a fixed-seed draw of -1, 0 or +1 on every
    // edge, as a register would, wherever the room flags allow it.
    bit steer = 1'b0;
    logic [31:0] draw_state = 32'd11;
    logic signed [1:0] planned = 2'sd0;
    logic early_seen = 1'b0;
    logic late_seen = 1'b0;

    always @(negedge clk_div) begin
        draw_state = draw_state * 32'd1103515245 + 32'd12345;
        early_seen = room_early;
        late_seen = room_late;
        planned = 2'sd0;
        if (steer && draw_state[17:16] == 2'd1 && room_late)
            planned = 2'sd1;
        if (steer && draw_state[17:16] == 2'd2 && room_early)
            planned = -2'sd1;
    end

    always @(posedge clk_div)
        shift <= planned;

    // every cycle: y in range, D = N + y + shift one cycle later, and the room
    // flags read before an edge match the y registered at it
    logic signed [3:0] y_last = 4'sd0;
    logic signed [1:0] shift_last = 2'sd0;
    logic [3:0] n_last = 4'd7;
    logic running_last = 1'b0;

    always @(posedge clk_div) begin
        #1;
        if (rst_n) begin
            checks++;
            if (y < -3 || y > 4) begin
                failures++;
                $display("FAIL y = %0d out of range", y);
            end
            if (running_last && $signed({1'b0, d}) != $signed({1'b0, n_last}) + y_last + shift_last) begin
                failures++;
                $display("FAIL d = %0d for N = %0d, y = %0d and shift %0d", d, n_last, y_last, shift_last);
            end
            if (d < 3 || d > 12) begin
                failures++;
                $display("FAIL d = %0d out of range", d);
            end
            if (dut.running && dut.running == running_last
                && (early_seen != ($signed({1'b0, dut.n_held}) + y >= 4)
                    || late_seen != ($signed({1'b0, dut.n_held}) + y <= 11))) begin
                failures++;
                $display("FAIL room flags %b %b for N = %0d and y = %0d", early_seen, late_seen, dut.n_held, y);
            end
        end
        y_last = y;
        shift_last = shift;
        n_last = dut.n_held;
        running_last = dut.running;
    end

    task automatic start(input int ratio, input int frac, input bit dither);
        run = 1'b0;
        repeat (4) @(negedge clk_div);
        checks++;
        if (d != 4'd4) begin
            failures++;
            $display("FAIL d = %0d with the modulator stopped", d);
        end
        n = 4'(ratio);
        f = 7'(frac);
        frac_en = dither;
        @(negedge clk_div);
        run = 1'b1;
        repeat (LATENCY + 2) @(negedge clk_div);
    endtask

    // the running sum of y keeps to F/127 a cycle within a fixed bound
    task automatic check_mean(input int ratio, input int frac);
        int moved;
        longint error;
        longint worst;
        int low, high;
        start(ratio, frac, 1'b1);
        repeat (100) @(negedge clk_div);
        moved = 0;
        error = 0;
        worst = 0;
        low = 0;
        high = 0;
        repeat (RUN_CYCLES) begin
            @(negedge clk_div);
            error += 127 * y - frac;
            if (error > worst) worst = error;
            if (-error > worst) worst = -error;
            if (y < low) low = y;
            if (y > high) high = y;
        end
        // the same words again with the shift steered at random
        steer = 1'b1;
        repeat (RUN_CYCLES) begin
            @(negedge clk_div);
            if (shift != 2'sd0) moved++;
        end
        steer = 1'b0;
        checks++;
        if (moved < RUN_CYCLES / 4) begin
            failures++;
            $display("FAIL N = %0d F = %0d: only %0d shifted ratios", ratio, frac, moved);
        end
        checks++;
        if (worst > SUM_BOUND) begin
            failures++;
            $display("FAIL N = %0d F = %0d: 127 sum of y strays %0d from F times the cycles", ratio, frac, worst);
        end
        if (frac > 0 && high - low < 3) begin
            failures++;
            $display("FAIL N = %0d F = %0d: y spans only %0d to %0d", ratio, frac, low, high);
        end
    endtask

    // integer mode holds y at zero
    task automatic check_integer(input int ratio, input int frac);
        start(ratio, frac, 1'b0);
        repeat (2000) begin
            @(negedge clk_div);
            checks++;
            if (y != 0 || d != 4'(ratio)) begin
                failures++;
                $display("FAIL integer mode N = %0d: y = %0d d = %0d", ratio, y, d);
            end
        end
    endtask

    // N and F written while running wait for the next rise of run
    task automatic check_hold;
        start(7, 37, 1'b1);
        n = 4'd6;
        f = 7'd90;
        repeat (20) @(negedge clk_div);
        checks++;
        if (dut.n_held != 4'd7 || dut.f_held != 7'd37) begin
            failures++;
            $display("FAIL words taken while running");
        end
        start(6, 90, 1'b1);
        repeat (2) @(negedge clk_div);
        checks++;
        if (dut.n_held != 4'd6 || dut.f_held != 7'd90) begin
            failures++;
            $display("FAIL words not taken at run");
        end
    endtask

    initial begin
        repeat (3) @(negedge clk_div);
        rst_n = 1'b1;

        check_mean(7, 37);
        check_mean(6, 1);
        check_mean(7, 2);
        check_mean(8, 100);
        check_mean(8, 63);
        check_mean(6, 126);
        check_mean(8, 126);
        check_mean(7, 64);
        check_mean(7, 0);
        check_integer(6, 37);
        check_integer(7, 100);
        check_integer(8, 126);
        check_hold();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
