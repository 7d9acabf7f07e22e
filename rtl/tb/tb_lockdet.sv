`timescale 1ns / 1ps

module tb_lockdet;

    localparam real WINDOW_NS = 640.0;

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

    // reference, rising at 5 ns + k 10 ns, and held while stopped
    bit ref_running = 1'b1;
    logic ref_phase = 1'b0;

    always #5 ref_phase = !ref_phase;
    always @(ref_phase) if (ref_running) clk_ref = ref_phase;

    // divider output: mean period, a fixed-seed wander of each edge like the
    // modulator's, and an optional missing edge. In lock the detector pulls the
    // divider's mean phase onto the rising reference edge, and align does that here.
    real div_period = 10.0;
    real wander_ns = 3.3;
    real lag_ns = 0.0;
    bit follow_ratio = 1'b0;
    bit drop_edge = 1'b0;
    bit align = 1'b0;

    // linear congruential draw in -1 to 1, the same in every simulator
    logic [31:0] draw_state = 32'd7;

    function automatic real draw();
        draw_state = draw_state * 32'd1103515245 + 32'd12345;
        return real'(int'(draw_state[30:16] % 15'd2001) - 1000) / 1000.0;
    endfunction

    initial begin
        real ideal;
        real edge_time;
        int ratio;
        ideal = 5.0;
        forever begin
            if (align) begin
                ideal = 5.0 + 10.0 * $ceil((ideal - 5.0) / 10.0);
                align = 1'b0;
            end
            edge_time = ideal + lag_ns + wander_ns * draw();
            if (edge_time > $realtime)
                #(edge_time - $realtime);
            if (drop_edge)
                drop_edge = 1'b0;
            else begin
                clk_div = 1'b1;
                #2 clk_div = 1'b0;
            end
            ratio = d;
            if (follow_ratio && loop_en)
                ideal += div_period * ratio / 7.0;
            else
                ideal += div_period;
        end
    end

    task automatic write(input int address, input int value);
        @(negedge clk_ref);
        reg_addr = 4'(address);
        reg_wdata = 8'(value);
        reg_we = 1'b1;
        @(negedge clk_ref);
        reg_we = 1'b0;
        reg_addr = 4'd5;
    endtask

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time / 1000, what);
    endtask

    // wait a number of windows and report whether locked or lol was ever high
    task automatic watch(input real windows, output bit saw_locked, output bit saw_lol);
        real stop_time;
        stop_time = $realtime + windows * WINDOW_NS;
        saw_locked = 1'b0;
        saw_lol = 1'b0;
        while ($realtime < stop_time) begin
            #1;
            saw_locked |= locked;
            saw_lol |= lol;
        end
    endtask

    task automatic restart;
        write(0, 8'h00);
        write(0, 8'h0f);
    endtask

    bit saw_locked, saw_lol;

    // divider cycles that the probe moves
    int probe_ratios = 0;
    real standing_lags [4] = '{1.7, 3.7, 7.0, -3.7};

    always @(posedge clk_div)
        if (dut.lock_detector.shift != 2'sd0)
            probe_ratios++;

    initial begin
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        write(1, 7);
        write(2, 0);

        // a loop 1 % slow (a band 1 % short) never locks
        div_period = 10.1;
        restart();
        watch(100, saw_locked, saw_lol);
        checks++;
        if (saw_locked) fail("locked with the loop 1 % slow");
        checks++;
        if (saw_lol) fail("lol without lock, loop 1 % slow");

        // and neither does one 1 % fast
        div_period = 9.9;
        restart();
        watch(100, saw_locked, saw_lol);
        checks++;
        if (saw_locked) fail("locked with the loop 1 % fast");
        checks++;
        if (saw_lol) fail("lol without lock, loop 1 % fast");

        // healthy start: pull-in, then exact windows
        div_period = 10.1;
        restart();
        watch(8, saw_locked, saw_lol);
        div_period = 10.0;
        align = 1'b1;
        watch(2, saw_locked, saw_lol);
        checks++;
        if (saw_locked) fail("locked too early after pull-in");
        watch(5, saw_locked, saw_lol);
        checks++;
        if (!locked) fail("not locked seven windows after pull-in");
        watch(30, saw_locked, saw_lol);
        checks++;
        if (!locked) fail("lock not held");
        checks++;
        if (saw_lol || lol) fail("lol during a healthy start");
        checks++;
        if (reg_rdata[1:0] != 2'b01) fail("STATUS does not show locked alone");

        // a missing divider edge raises lol, which stays after lock returns
        drop_edge = 1'b1;
        watch(2, saw_locked, saw_lol);
        checks++;
        if (!lol) fail("no lol after a missing edge");
        checks++;
        if (locked) fail("locked still high after a missing edge");
        watch(10, saw_locked, saw_lol);
        checks++;
        if (!lol) fail("lol not sticky");
        checks++;
        if (!locked) fail("locked did not return");
        checks++;
        if (reg_rdata[1:0] != 2'b11) fail("STATUS does not show locked and lol");

        // writing start clears lol, and a healthy loop keeps it low
        write(0, 8'h0f);
        watch(12, saw_locked, saw_lol);
        checks++;
        if (saw_lol) fail("lol after start was written");
        checks++;
        if (!locked) fail("not locked after restart");

        // a removed reference raises lol from the divider clock
        @(posedge clk_ref);
        ref_running = 1'b0;
        #300;
        checks++;
        if (!lol) fail("no lol 300 ns after the reference stopped");
        checks++;
        if (locked) fail("locked high without a reference");
        #1000;
        checks++;
        if (!lol) fail("lol fell without a reference");

        // the reference returns, and start clears lol
        ref_running = 1'b1;
        repeat (4) @(negedge clk_ref);
        checks++;
        if (reg_rdata[1] != 1'b1) fail("STATUS lol missing after the reference returned");
        write(0, 8'h0f);
        watch(12, saw_locked, saw_lol);
        checks++;
        if (saw_lol) fail("lol after start, reference back");
        checks++;
        if (!locked) fail("not locked with the reference back");

        // the watchdog stays quiet until locked has risen
        write(0, 8'h00);
        write(0, 8'h0f);
        @(posedge clk_ref);
        ref_running = 1'b0;
        #1000;
        checks++;
        if (lol) fail("lol from the watchdog before lock");
        ref_running = 1'b1;

        // opening the loop drops locked and keeps lol low
        write(0, 8'h0f);
        watch(8, saw_locked, saw_lol);
        write(0, 8'h00);
        watch(2, saw_locked, saw_lol);
        checks++;
        if (locked || lol) fail("locked or lol with the loop open");

        // integer mode: the divider follows D, and the probe moves its edges
        wander_ns = 0.0;
        follow_ratio = 1'b1;
        align = 1'b1;
        lag_ns = 0.3;
        write(0, 8'h00);
        write(0, 8'h0d);
        probe_ratios = 0;
        watch(7, saw_locked, saw_lol);
        checks++;
        if (!locked) fail("integer mode, lag 0.3 ns: not locked after seven windows");
        checks++;
        if (saw_lol) fail("integer mode, lag 0.3 ns: lol");
        checks++;
        if (probe_ratios < 8) fail($sformatf("integer mode: %0d probe ratios before lock", probe_ratios));
        probe_ratios = 0;
        watch(8, saw_locked, saw_lol);
        checks++;
        if (probe_ratios != 0) fail("integer mode: the probe runs after lock");
        checks++;
        if (!locked || lol) fail("integer mode, lag 0.3 ns: lock not held");

        // a standing lag beyond one VCO period either way, as with vint railed, never locks
        foreach (standing_lags[index]) begin
            lag_ns = standing_lags[index];
            write(0, 8'h00);
            align = 1'b1;
            write(0, 8'h0d);
            watch(24, saw_locked, saw_lol);
            checks++;
            if (saw_locked) fail($sformatf("integer mode: locked with a standing lag of %0.1f ns", lag_ns));
            checks++;
            if (saw_lol) fail($sformatf("integer mode: lol without lock, lag %0.1f ns", lag_ns));
        end

        // fractional mode answers the probe without moving an edge
        lag_ns = 3.7;
        follow_ratio = 1'b0;
        write(0, 8'h00);
        write(0, 8'h0f);
        probe_ratios = 0;
        watch(7, saw_locked, saw_lol);
        checks++;
        if (!locked) fail("fractional mode, lag 3.7 ns: not locked");
        checks++;
        if (probe_ratios != 0) fail("fractional mode: the probe moved the ratio");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
