`timescale 1ns / 1ps

module tb_lockdet;

    localparam real WINDOW_NS = 640.0;

    logic rst_n = 1'b0;
    `include "logic_harness.svh"

    int failures = 0;
    int checks = 0;

    // reference, rising at 5 ns + k 10 ns, and held while stopped
    bit ref_running = 1'b1;
    logic ref_phase = 1'b0;

    always #5 ref_phase = !ref_phase;
    always @(ref_phase) if (ref_running) clk_ref = ref_phase;

    // divider output: mean period, a fixed-seed wander of each edge like the
    // modulator's, and an optional missing edge. With follow_ratio the divider
    // counts the D read after the edge before last, as the real one does, and
    // its edges move by the running sum of D - (N + F/127) in VCO periods, less
    // that sum's mean since loop_en rose, because a locked loop pulls the
    // divider's mean phase onto the rising reference edge. align restarts the
    // grid on that edge.
    real div_period = 10.0;
    real wander_ns = 3.3;
    real lag_ns = 0.0;
    int words = 127 * 7;
    bit follow_ratio = 1'b0;
    real edge_units = 0.0;
    longint tracked = 0;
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
        real phase_ns;
        longint phase_units;
        longint phase_sum;
        longint cycles;
        int held_ratio;
        ideal = 5.0;
        phase_units = 0;
        phase_sum = 0;
        cycles = 0;
        held_ratio = 4;
        forever begin
            if (align) begin
                ideal = 5.0 + 10.0 * $ceil((ideal - 5.0) / 10.0);
                phase_units = 0;
                phase_sum = 0;
                cycles = 0;
                align = 1'b0;
            end
            phase_ns = 0.0;
            edge_units = 0.0;
            tracked = cycles;
            if (follow_ratio && cycles > 0) begin
                edge_units = real'(phase_units) - real'(phase_sum) / real'(cycles);
                phase_ns = edge_units * div_period / real'(words);
            end
            edge_time = ideal + lag_ns + wander_ns * draw() + phase_ns;
            if (edge_time > $realtime)
                #(edge_time - $realtime);
            if (drop_edge)
                drop_edge = 1'b0;
            else begin
                clk_div = 1'b1;
                #2 clk_div = 1'b0;
                if (follow_ratio && loop_en) begin
                    phase_units += 127 * held_ratio - words;
                    phase_sum += phase_units;
                    cycles++;
                end else begin
                    phase_units = 0;
                    phase_sum = 0;
                    cycles = 0;
                end
                held_ratio = d;
            end
            ideal += div_period;
        end
    end

    // D within 3 to 12 on every divider edge of a closed loop, every probe
    // returns the ratios that it moved, and in fractional mode the sampled edge
    // lies a VCO period from the mean phase, give or take a quarter period and
    // 8/127 for the testbench's estimate of the mean, once that has had a
    // window to settle
    int probe_balance = 0;
    int held_back = 0;
    int sampled_edges = 0;
    logic sampled_last = 1'b0;

    always @(negedge clk_div)
        if (dut.lock_detector.want_return && !dut.lock_detector.go_late && !dut.lock_detector.go_early)
            held_back++;

    always @(posedge clk_div) begin
        #1;
        if (follow_ratio && loop_en && tracked >= 64 && !sampled_last && dut.lock_detector.probed) begin
            sampled_edges++;
            if (edge_units - (dut.lock_detector.late ? 127.0 : -127.0) > 127.0 / 4.0 + 8.0
                || edge_units - (dut.lock_detector.late ? 127.0 : -127.0) < -127.0 / 4.0 - 8.0)
                fail($sformatf("probed edge %0.1f/127 of a VCO period from the mean", edge_units));
        end
        sampled_last = dut.lock_detector.probed;
        if (loop_en && (d < 4'd3 || d > 4'd12))
            fail($sformatf("D = %0d out of range", d));
        probe_balance += dut.lock_detector.shift;
        if (!dut.lock_detector.moved && dut.lock_detector.shift == 2'sd0 && probe_balance != 0) begin
            fail($sformatf("a probe left its ratios %0d VCO periods off", probe_balance));
            probe_balance = 0;
        end
    end

    bit ever_locked = 1'b0;

    always @(posedge locked)
        ever_locked = 1'b1;

    // With +stop_at=TEXT the run ends at the first failure that mentions TEXT, so that a planted bug caught
    // early does not run the whole testbench.
    string stop_at = "";

    initial
        if (!$value$plusargs("stop_at=%s", stop_at))
            stop_at = "";

    function automatic bit mentions(input string text, input string part);
        for (int start = 0; start + part.len() <= text.len(); start++)
            if (text.substr(start, start + part.len() - 1) == part)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time / 1000, what);
        if (stop_at != "" && mentions(what, stop_at)) begin
            $display("stopped at the first failure that mentions %s", stop_at);
            $display("checks = %0d", checks);
            $display("failures = %0d", failures);
            $finish;
        end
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
    int long_words [4] = '{1, 37, 64, 100};
    int long_windows [4] = '{1500, 150, 150, 150};

    always @(posedge clk_div)
        if (dut.lock_detector.shift != 2'sd0)
            probe_ratios++;

    // a healthy loop locks with the probe running before lock and not after, and a
    // standing lag beyond one VCO period either way, as with vint railed, never locks
    task automatic check_probe(input string mode, input int control, input real windows);
        lag_ns = 0.3;
        write(0, 8'h00);
        align = 1'b1;
        write(0, control);
        probe_ratios = 0;
        watch(windows, saw_locked, saw_lol);
        checks++;
        if (!locked) fail($sformatf("%s, lag 0.3 ns: not locked after %0.0f windows", mode, windows));
        checks++;
        if (saw_lol) fail($sformatf("%s, lag 0.3 ns: lol", mode));
        checks++;
        if (probe_ratios < 8) fail($sformatf("%s: %0d probe ratios before lock", mode, probe_ratios));
        probe_ratios = 0;
        watch(8, saw_locked, saw_lol);
        checks++;
        if (probe_ratios != 0) fail($sformatf("%s: the probe runs after lock", mode));
        checks++;
        if (!locked || lol) fail($sformatf("%s, lag 0.3 ns: lock not held", mode));

        foreach (standing_lags[index]) begin
            lag_ns = standing_lags[index];
            write(0, 8'h00);
            align = 1'b1;
            write(0, control);
            watch(24, saw_locked, saw_lol);
            checks++;
            if (saw_locked) fail($sformatf("%s: locked with a standing lag of %0.1f ns", mode, lag_ns));
            checks++;
            if (saw_lol) fail($sformatf("%s: lol without lock, lag %0.1f ns", mode, lag_ns));
        end
    endtask

    initial begin
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        write(1, 7);
        write(2, 37);
        words = 127 * 7 + 37;
        wander_ns = 0.0;
        follow_ratio = 1'b1;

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

        // integer mode, then fractional mode with the divider following y
        words = 127 * 7;
        check_probe("integer mode", 8'h0d, 7);
        words = 127 * 7 + 37;
        check_probe("fractional mode", 8'h0f, 10);

        // long fractional runs at N = 6 with the probe running in every window
        write(1, 6);
        lag_ns = 3.7;
        held_back = 0;
        foreach (long_words[index]) begin
            int held_before;
            held_before = held_back;
            write(2, long_words[index]);
            words = 127 * 6 + long_words[index];
            write(0, 8'h00);
            align = 1'b1;
            ever_locked = 1'b0;
            probe_ratios = 0;
            write(0, 8'h0f);
            #(long_windows[index] * WINDOW_NS);
            checks++;
            if (ever_locked) fail($sformatf("N = 6, F = %0d: locked with a lag of 3.7 ns", long_words[index]));
            checks++;
            if (probe_ratios < long_windows[index]) fail($sformatf("N = 6, F = %0d: %0d probe ratios in %0d windows",
                                                                  long_words[index], probe_ratios, long_windows[index]));
            $display("N = 6, F = %0d: %0d windows, %0d probe ratios, %0d returns held back", long_words[index],
                     long_windows[index], probe_ratios, held_back - held_before);
        end
        checks++;
        if (held_back == 0) fail("no probe return was held back in the long runs");
        checks++;
        if (sampled_edges < 1000) fail($sformatf("only %0d probed edges checked against the mean phase", sampled_edges));
        $display("probed edges checked against the mean phase: %0d", sampled_edges);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
