`timescale 1ns / 1ps

module tb_reset;

    logic rst_n = 1'b1;
    `include "logic_harness.svh"

    logic [28:0] outputs;
    logic [28:0] unknown = 29'd0;

    assign outputs = {reg_rdata, d, band, ip, pre_lo, pre_mid, pre_hi, locked, lol, cal_fail, loop_en, cal_up, cal_dn};

    task automatic collect(input string moment);
        logic [28:0] now;
        for (int bit_index = 0; bit_index < 29; bit_index++)
            now[bit_index] = outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz;
        unknown |= now;
        $display("unknown at %s: %b", moment, now);
    endtask

    initial begin
        // reset with no clock edge at all
        #5 rst_n = 1'b0;
        #10;
        collect("reset");

        // release, then run both clocks and read every address
        #10 rst_n = 1'b1;
        repeat (8) begin
            #5 clk_ref = 1'b1;
            #0.3 clk_div = 1'b1;
            #4.7 clk_ref = 1'b0;
            #0.3 clk_div = 1'b0;
        end
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            collect($sformatf("release, address %0d", address));
        end

        $display("unknown output bits: %0d", $countones(unknown));
        $finish;
    end

endmodule
