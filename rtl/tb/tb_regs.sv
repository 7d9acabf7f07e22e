`timescale 1ns / 1ps

module tb_regs;

    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic [3:0] d, band, ip;
    logic pre_lo, pre_mid, pre_hi, locked, lol, cal_fail, loop_en, cal_up, cal_dn;

    int failures = 0;
    int checks = 0;

    gonlane_logic dut (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .d(d), .band(band), .ip(ip), .pre_lo(pre_lo), .pre_mid(pre_mid), .pre_hi(pre_hi),
        .locked(locked), .lol(lol), .cal_fail(cal_fail), .loop_en(loop_en), .cal_up(cal_up), .cal_dn(cal_dn)
    );

    always #5 clk_ref = !clk_ref;
    always #5.05 clk_div = !clk_div;

    task automatic write(input int address, input int value);
        @(negedge clk_ref);
        reg_addr = 4'(address);
        reg_wdata = 8'(value);
        reg_we = 1'b1;
        @(negedge clk_ref);
        reg_we = 1'b0;
    endtask

    task automatic expect_read(input int address, input int value, input string what);
        @(negedge clk_ref);
        reg_addr = 4'(address);
        #1;
        checks++;
        if (reg_rdata != 8'(value)) begin
            failures++;
            $display("FAIL %s: register %0d reads %0d, expected %0d", what, address, reg_rdata, value);
        end
    endtask

    task automatic expect_bit(input logic actual, input logic wanted, input string what);
        checks++;
        if (actual !== wanted) begin
            failures++;
            $display("FAIL %s: %b, expected %b", what, actual, wanted);
        end
    endtask

    initial begin
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (3) @(negedge clk_ref);

        // reset values
        expect_read(0, 0, "CTRL reset");
        expect_read(1, 7, "NINT reset");
        expect_read(2, 0, "FRAC reset");
        expect_read(3, 8, "BAND reset");
        expect_read(4, 5, "IP reset");
        expect_read(5, 0, "STATUS reset");
        expect_read(6, 0, "COUNT low");
        expect_read(7, 0, "COUNT high");
        expect_bit(pre_mid, 1'b0, "pre_mid after reset");
        expect_bit(pre_lo, 1'b0, "pre_lo after reset");
        expect_bit(pre_hi, 1'b0, "pre_hi after reset");
        expect_bit(cal_fail, 1'b0, "cal_fail after reset");
        checks++;
        if (band != 4'd8 || ip != 4'd5 || d != 4'd4) begin
            failures++;
            $display("FAIL outputs after reset: band %0d ip %0d d %0d", band, ip, d);
        end

        // accepted words
        write(1, 6);
        expect_read(1, 6, "NINT 6");
        write(1, 8);
        expect_read(1, 8, "NINT 8");
        write(2, 126);
        expect_read(2, 126, "FRAC 126");
        write(2, 1);
        expect_read(2, 1, "FRAC 1");
        expect_read(5, 0, "no refusal yet");

        // refused words keep the old value and flag bad_word
        write(1, 5);
        expect_read(1, 8, "NINT 5 refused");
        expect_read(5, 8'h10, "bad_word after NINT 5");
        write(1, 9);
        expect_read(1, 8, "NINT 9 refused");
        write(1, 8'h17);
        expect_read(1, 8, "NINT 0x17 refused");
        write(1, 0);
        expect_read(1, 8, "NINT 0 refused");
        write(2, 127);
        expect_read(2, 1, "FRAC 127 refused");
        write(2, 200);
        expect_read(2, 1, "FRAC 200 refused");
        expect_read(5, 8'h10, "bad_word stays");

        // STATUS is read only, and start clears bad_word
        write(5, 8'hff);
        expect_read(5, 8'h10, "STATUS write ignored");
        write(0, 8'h08);
        expect_read(5, 8'h00, "bad_word cleared by start");
        expect_read(0, 8'h08, "CTRL start alone");
        expect_bit(pre_mid, 1'b0, "pre_mid with start alone");

        // BAND and IP drive their outputs
        write(3, 13);
        write(4, 2);
        @(negedge clk_ref);
        checks++;
        if (band != 4'd13 || ip != 4'd2) begin
            failures++;
            $display("FAIL band %0d ip %0d", band, ip);
        end

        // codes above 15 are refused
        write(0, 8'h08);
        write(3, 16);
        expect_read(3, 13, "BAND 16 refused");
        expect_read(5, 8'h10, "bad_word after BAND 16");
        write(0, 8'h08);
        write(4, 8'h25);
        expect_read(4, 2, "IP 0x25 refused");
        expect_read(5, 8'h10, "bad_word after IP 0x25");
        write(4, 0);
        expect_read(4, 0, "IP 0 accepted");
        write(4, 2);

        // a preset start holds the loop open without presetting the filter
        write(0, 8'h01);
        expect_bit(pre_mid, 1'b0, "pre_mid with enable alone");
        write(0, 8'h0f);
        repeat (20) @(negedge clk_ref);
        expect_bit(pre_mid, 1'b0, "pre_mid during the preset hold");
        expect_bit(loop_en, 1'b0, "loop_en during the preset hold");
        repeat (20) @(negedge clk_ref);
        expect_bit(pre_mid, 1'b0, "pre_mid released");
        expect_bit(loop_en, 1'b1, "loop_en after the preset hold");
        expect_read(0, 8'h0f, "CTRL all");
        write(0, 8'h00);
        @(negedge clk_ref);
        expect_bit(pre_mid, 1'b0, "pre_mid low with enable low");
        expect_bit(loop_en, 1'b0, "loop_en low with enable low");

        // asynchronous reset
        write(1, 6);
        expect_read(1, 6, "NINT before second reset");
        #2 rst_n = 1'b0;
        #1;
        checks++;
        if (reg_rdata !== 8'd7) begin
            failures++;
            $display("FAIL NINT reads %0d with rst_n low and no clock edge", reg_rdata);
        end
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;
        expect_read(1, 7, "NINT after second reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
