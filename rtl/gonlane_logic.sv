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
    output logic       cal_fail,
    output logic       loop_en,
    output logic       cal_up,
    output logic       cal_dn
);

    // divider ratio while the loop is open, which the monitor counts through
    localparam logic [3:0] OPEN_RATIO = 4'd4;

    logic rst_ref_n;
    logic rst_div_n;

    reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

    logic enable, frac_en, preset, start, start_pulse;
    logic [3:0] n;
    logic [6:0] f;
    logic locked_ref, lol_ref;
    logic cal_done;
    logic mod_run;
    logic measure, count_valid;
    logic [7:0] window;
    logic [9:0] count;
    logic band_load, ip_load, busy;
    logic near, room_early, room_late;
    logic signed [1:0] shift;
    logic [3:0] band_value, ip_value;

    // y is kept for probing
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [3:0] y;
    /* verilator lint_on UNUSEDSIGNAL */

    // the preset ladder's low and high taps are not used by the sequencer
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
        .band_load(band_load),
        .band_value(band_value),
        .ip_load(ip_load),
        .ip_value(ip_value),
        .busy(busy),
        .locked(locked_ref),
        .lol(lol_ref),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .count(count)
    );

    seq #(.OPEN_RATIO(OPEN_RATIO)) sequencer (
        .clk_ref(clk_ref),
        .rst_n(rst_ref_n),
        .enable(enable),
        .frac_en(frac_en),
        .preset(preset),
        .start(start),
        .start_pulse(start_pulse),
        .n(n),
        .f(f),
        .measure(measure),
        .window(window),
        .count(count),
        .count_valid(count_valid),
        .band_load(band_load),
        .band_value(band_value),
        .ip_load(ip_load),
        .ip_value(ip_value),
        .busy(busy),
        .loop_en(loop_en),
        .pre_mid(pre_mid),
        .cal_up(cal_up),
        .cal_dn(cal_dn),
        .mod_run(mod_run),
        .cal_done(cal_done),
        .cal_fail(cal_fail)
    );

    monitor frequency_monitor (
        .clk_ref(clk_ref),
        .clk_div(clk_div),
        .rst_ref_n(rst_ref_n),
        .rst_div_n(rst_div_n),
        .run(measure),
        .window(window),
        .count(count),
        .valid(count_valid)
    );

    mash #(.OPEN_RATIO(OPEN_RATIO)) modulator (
        .clk_div(clk_div),
        .rst_n(rst_div_n),
        .run(mod_run),
        .frac_en(frac_en),
        .n(n),
        .f(f),
        .shift(shift),
        .y(y),
        .d(d),
        .near(near),
        .room_early(room_early),
        .room_late(room_late)
    );

    lockdet lock_detector (
        .clk_ref(clk_ref),
        .clk_div(clk_div),
        .rst_ref_n(rst_ref_n),
        .rst_div_n(rst_div_n),
        .closed(loop_en),
        .clear(start_pulse),
        .near(near),
        .room_early(room_early),
        .room_late(room_late),
        .shift(shift),
        .locked(locked),
        .lol(lol),
        .locked_ref(locked_ref),
        .lol_ref(lol_ref)
    );

endmodule
