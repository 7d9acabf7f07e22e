module gonlane_logic (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] d,
    output logic [3:0] band,
    output logic [3:0] ip,
    output logic       pre_lo,
    output logic       pre_mid,
    output logic       pre_hi,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail
);

    logic rst_ref_n;
    logic rst_div_n;

    reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

    logic enable, frac_en, start, start_pulse;
    logic [3:0] n;
    logic [6:0] f;
    logic locked_ref, lol_ref;

    // preset only has a reader once the sequencer exists, and y is kept for probing
    /* verilator lint_off UNUSEDSIGNAL */
    logic preset;
    logic signed [3:0] y;
    /* verilator lint_on UNUSEDSIGNAL */

    // band search and calibration are not built yet
    assign cal_fail = 1'b0;
    assign pre_lo = 1'b0;
    assign pre_hi = 1'b0;

    regs registers (
        .clk_ref(clk_ref),
        .rst_n(rst_ref_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .enable(enable),
        .frac_en(frac_en),
        .preset(preset),
        .start(start),
        .start_pulse(start_pulse),
        .n(n),
        .f(f),
        .band(band),
        .ip(ip),
        .pre_mid(pre_mid),
        .locked(locked_ref),
        .lol(lol_ref),
        .cal_done(1'b0),
        .cal_fail(cal_fail),
        .count(10'd0)
    );

    mash modulator (
        .clk_div(clk_div),
        .rst_n(rst_div_n),
        .run(enable),
        .frac_en(frac_en),
        .n(n),
        .f(f),
        .y(y),
        .d(d)
    );

    lockdet lock_detector (
        .clk_ref(clk_ref),
        .clk_div(clk_div),
        .rst_ref_n(rst_ref_n),
        .rst_div_n(rst_div_n),
        .closed(enable && start),
        .clear(start_pulse),
        .locked(locked),
        .lol(lol),
        .locked_ref(locked_ref),
        .lol_ref(lol_ref)
    );

endmodule
