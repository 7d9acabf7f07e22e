// vlnggen sorts the ports of the top module, so d_cosim sees one input vector
// and one output vector, and its pin lists run from the most significant bit
// down. Keep the deck's bracket lists in this order.
//
//   din   d_cosim input pin   signal
//   15:8  1 to 8              reg_wdata[7:0]
//   7:4   9 to 12             reg_addr[3:0]
//   3     13                  reg_we
//   2     14                  rst_n
//   1     15                  clk_div
//   0     16                  clk_ref
//
//   dout  d_cosim output pin  signal
//   28:25 1 to 4              d[3:0]
//   24:21 5 to 8              band[3:0]
//   20:17 9 to 12             ip[3:0]
//   16    13                  pre_lo
//   15    14                  pre_mid
//   14    15                  pre_hi
//   13    16                  locked
//   12    17                  lol
//   11    18                  cal_fail
//   10    19                  loop_en
//   9     20                  cal_up
//   8     21                  cal_dn
//   7:0   22 to 29            reg_rdata[7:0]

module gonlane_cosim (
    input  logic [15:0] din,
    output logic [28:0] dout
);

    logic [7:0] reg_rdata;
    logic [3:0] d, band, ip;
    logic pre_lo, pre_mid, pre_hi, locked, lol, cal_fail, loop_en, cal_up, cal_dn;

    gonlane_logic logic_top (
        .clk_ref(din[0]),
        .clk_div(din[1]),
        .rst_n(din[2]),
        .reg_we(din[3]),
        .reg_addr(din[7:4]),
        .reg_wdata(din[15:8]),
        .reg_rdata(reg_rdata),
        .d(d),
        .band(band),
        .ip(ip),
        .pre_lo(pre_lo),
        .pre_mid(pre_mid),
        .pre_hi(pre_hi),
        .locked(locked),
        .lol(lol),
        .cal_fail(cal_fail),
        .loop_en(loop_en),
        .cal_up(cal_up),
        .cal_dn(cal_dn)
    );

    assign dout = {d, band, ip, pre_lo, pre_mid, pre_hi, locked, lol, cal_fail, loop_en, cal_up, cal_dn, reg_rdata};

endmodule
