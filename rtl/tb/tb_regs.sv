`timescale 1ns / 1ps

module tb_regs;

    logic rst_n = 1'b0;
    `include "logic_harness.svh"

    int failures = 0;
    int checks = 0;

    always #5 clk_ref = !clk_ref;
    always #5.05 clk_div = !clk_div;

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
        expect_read(1, 8, "NINT 8 with F = 0");
        write(1, 7);
        write(2, 126);
        expect_read(2, 126, "FRAC 126");
        write(2, 1);
        expect_read(2, 1, "FRAC 1");
        expect_read(5, 0, "no refusal yet");

        // refused words keep the old value and flag bad_word
        write(1, 5);
        expect_read(1, 7, "NINT 5 refused");
        expect_read(5, 8'h10, "bad_word after NINT 5");
        write(1, 9);
        expect_read(1, 7, "NINT 9 refused");
        write(1, 8'h17);
        expect_read(1, 7, "NINT 0x17 refused");
        write(1, 0);
        expect_read(1, 7, "NINT 0 refused");
        write(2, 127);
        expect_read(2, 1, "FRAC 127 refused");
        write(2, 200);
        expect_read(2, 1, "FRAC 200 refused");
        expect_read(5, 8'h10, "bad_word stays");

        // F > 0 with N = 8 is refused whichever is written last and whatever frac_en
        write(0, 8'h08);
        write(2, 100);
        expect_read(2, 100, "FRAC 100 at N = 7");
        write(1, 8);
        expect_read(1, 7, "NINT 8 refused with F = 100");
        expect_read(5, 8'h10, "bad_word after NINT 8 with F = 100");
        write(0, 8'h0a);
        write(1, 8);
        expect_read(1, 7, "NINT 8 refused with F = 100 and frac_en");
        write(2, 0);
        write(1, 8);
        expect_read(1, 8, "NINT 8 with F = 0 and frac_en");
        write(0, 8'h08);
        expect_read(5, 8'h00, "bad_word cleared by start");
        write(2, 1);
        expect_read(2, 0, "FRAC 1 refused at N = 8");
        expect_read(5, 8'h10, "bad_word after FRAC 1 at N = 8");

        // the check is made again at start, here on words that only a forced register can hold
        write(0, 8'h08);
        force dut.registers.f = 7'd5;
        @(negedge clk_ref);
        release dut.registers.f;
        write(0, 8'h0a);
        expect_read(0, 8'h08, "start refused with N = 8 and F = 5");
        expect_read(5, 8'h10, "bad_word after start with N = 8 and F = 5");
        write(2, 0);
        write(1, 7);
        write(2, 1);
        expect_read(2, 1, "FRAC 1 at N = 7");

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
        write(0, 8'h08);
        write(4, 0);
        expect_read(4, 2, "IP 0 refused");
        expect_read(5, 8'h10, "bad_word after IP 0");
        write(4, 1);
        expect_read(4, 1, "IP 1");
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

        // during a preset hold every word is refused, except a CTRL write that stops it
        write(0, 8'h0f);
        repeat (4) @(negedge clk_ref);
        write(1, 6);
        write(2, 7);
        write(3, 1);
        write(4, 9);
        write(0, 8'h0b);
        expect_read(1, 7, "NINT taken in the preset hold");
        expect_read(2, 1, "FRAC taken in the preset hold");
        expect_read(3, 13, "BAND taken in the preset hold");
        expect_read(4, 2, "IP taken in the preset hold");
        expect_read(0, 8'h0f, "CTRL taken in the preset hold");
        expect_read(5, 8'h10, "bad_word after writes in the preset hold");
        write(0, 8'h07);
        expect_read(0, 8'h07, "CTRL that clears start refused");
        repeat (40) @(negedge clk_ref);
        expect_bit(loop_en, 1'b0, "loop_en after start was cleared in the preset hold");

        // a search that fails (clk_div is no oscillator) leaves the words free and can be restarted
        write(0, 8'h09);
        repeat (2) @(negedge clk_ref);
        write(4, 9);
        expect_read(4, 2, "IP taken during the start");
        while (cal_fail !== 1'b1)
            @(negedge clk_ref);
        write(1, 6);
        write(4, 9);
        write(3, 4);
        expect_read(1, 6, "NINT refused after cal_fail");
        expect_read(4, 9, "IP refused after cal_fail");
        expect_read(3, 4, "BAND refused after cal_fail");
        expect_read(5, 8'h18, "STATUS after words written after cal_fail");
        write(0, 8'h09);
        repeat (2) @(negedge clk_ref);
        expect_bit(cal_fail, 1'b0, "cal_fail kept by a new start");
        write(1, 7);
        expect_read(1, 6, "NINT taken after the restart");
        write(0, 8'h00);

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
