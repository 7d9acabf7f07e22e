// gonlane_logic and its register port, for a testbench that declares its own rst_n

    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic [3:0] d, band, ip;
    logic pre_lo, pre_mid, pre_hi, locked, lol, cal_fail, loop_en, cal_up, cal_dn;

    gonlane_logic dut (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .d(d), .band(band), .ip(ip), .pre_lo(pre_lo), .pre_mid(pre_mid), .pre_hi(pre_hi),
        .locked(locked), .lol(lol), .cal_fail(cal_fail), .loop_en(loop_en), .cal_up(cal_up), .cal_dn(cal_dn)
    );

    // register writes and reads leave the address on STATUS
    task automatic write(input int address, input int value);
        @(negedge clk_ref);
        reg_addr = 4'(address);
        reg_wdata = 8'(value);
        reg_we = 1'b1;
        @(negedge clk_ref);
        reg_we = 1'b0;
        reg_addr = 4'd5;
    endtask

    task automatic read(input int address, output int value);
        @(negedge clk_ref);
        reg_addr = 4'(address);
        #1;
        value = int'(reg_rdata);
        reg_addr = 4'd5;
    endtask
