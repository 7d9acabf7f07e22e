`timescale 1ns / 1ps

module tb_seq;

    // sequencer states, in the order of their encoding
    localparam int IDLE = 1;
    localparam int PRESET = 2;
    localparam int SEARCH = 3;
    localparam int GAIN_UP = 4;
    localparam int GAIN_DOWN = 5;
    localparam int SCALE = 6;
    localparam int RELEASE = 7;
    localparam int FAILED = 9;

    localparam int BIAS_WAIT = 256;
    localparam int PRESET_HOLD = 32;
    localparam int MOD_LEAD = 8;
    localparam int GAIN_SETTLE = 32;
    localparam int BAND_SETTLE = 4;
    localparam int SEARCH_WINDOW = 64;
    localparam int CODE_STEPS = 17;
    localparam int GAIN_TARGET = 330;

    logic rst_n = 1'b0;
    `include "logic_harness.svh"

    int failures = 0;
    int checks = 0;

    // reference, rising at 5 ns + k 10 ns, held while stopped
    bit ref_running = 1'b1;
    logic ref_phase = 1'b0;

    always #5 ref_phase = !ref_phase;
    always @(ref_phase) if (ref_running) clk_ref = ref_phase;

    // oscillator: band k at lowest_mhz 1.07^k with C_I held, and the proportional
    // pump moving it by step_mhz per I_P code with a 50 ns time constant
    real lowest_mhz = 450.0;
    real step_mhz = 5.5;
    real shift_mhz = 0.0;
    real target_mhz = 0.0;

    always begin
        #1;
        shift_mhz += (((cal_up ? 1.0 : 0.0) - (cal_dn ? 1.0 : 0.0)) * step_mhz * ip - shift_mhz)
                     * (1.0 - $exp(-1.0 / 50.0));
    end

    function automatic real band_mhz(input int code);
        return lowest_mhz * (1.07 ** code);
    endfunction

    // divider: D read after each output edge sets the next period while the loop is
    // open; once it is closed, D sets the period after the next edge, as in the
    // divider itself, the oscillator sits at the target, the first edge meets the
    // reference, and the edges move by the modulator's phase less its mean since
    // then, as in a locked loop
    bit aligned = 1'b0;

    initial begin
        real frequency;
        real period;
        real phase;
        real phase_sum;
        real mean;
        int ratio;
        int held;
        int closed_cycles;
        held = 4;
        phase = 0.0;
        phase_sum = 0.0;
        mean = 0.0;
        closed_cycles = 0;
        #2.3;
        forever begin
            clk_div = 1'b1;
            #0.2;
            ratio = loop_en ? held : int'(d);
            held = int'(d);
            if (loop_en)
                frequency = target_mhz;
            else
                frequency = band_mhz(int'(band)) + shift_mhz;
            period = ratio * 1000.0 / frequency;
            if (loop_en && aligned) begin
                phase += ratio - target_mhz / 100.0;
                phase_sum += phase;
                closed_cycles++;
                period -= (phase_sum / closed_cycles - mean) * 1000.0 / frequency;
                mean = phase_sum / closed_cycles;
            end else begin
                phase = 0.0;
                phase_sum = 0.0;
                mean = 0.0;
                closed_cycles = 0;
            end
            #(period / 2.0 - 0.2) clk_div = 1'b0;
            #(period / 2.0);
            if (loop_en && !aligned) begin
                @(posedge clk_ref);
                aligned = 1'b1;
            end
            if (!loop_en)
                aligned = 1'b0;
        end
    end

    // state trace and invariants, every reference edge
    int trace[$];
    int entered[$];
    bit dither = 1'b1;
    int cycle = 0;
    int reset_cycle = 0;
    bit both_pumps = 1'b0;
    bit pumps_closed = 1'b0;
    bit ratio_open = 1'b0;
    bit loop_early = 1'b0;

    always @(posedge clk_ref) begin
        #1;
        cycle++;
        if (trace.size() == 0 || trace[$] != int'(dut.sequencer.state)) begin
            trace.push_back(int'(dut.sequencer.state));
            entered.push_back(cycle - reset_cycle);
        end
        both_pumps |= cal_up && cal_dn;
        pumps_closed |= loop_en && (cal_up || cal_dn);
        loop_early |= loop_en && pre_mid;
        if (!dut.sequencer.mod_run && !dut.modulator.running && !loop_en && d != 4'd4)
            ratio_open = 1'b1;
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time / 1000, what);
    endtask

    task automatic expect_true(input bit condition, input string what);
        checks++;
        if (!condition) fail(what);
    endtask

    function automatic string state_name(input int state);
        case (state)
            0: return "BIAS";
            1: return "IDLE";
            2: return "PRESET";
            3: return "SEARCH";
            4: return "GAIN_UP";
            5: return "GAIN_DOWN";
            6: return "SCALE";
            7: return "RELEASE";
            8: return "CLOSED";
            9: return "FAILED";
            default: return "?";
        endcase
    endfunction

    function automatic string trace_text();
        string text;
        text = "";
        foreach (trace[index])
            text = {text, index == 0 ? "" : " ", state_name(trace[index])};
        return text;
    endfunction

    // reference cycles from reset release to the entry of each state
    function automatic string timing_text();
        string text;
        text = "";
        foreach (trace[index])
            text = {text, index == 0 ? "" : " ", $sformatf("%s@%0d", state_name(trace[index]), entered[index])};
        return text;
    endfunction

    // the states passed since reset, by name
    task automatic expect_trace(input string wanted, input string what);
        checks++;
        if (trace_text() != wanted) fail($sformatf("%s: states %s", what, trace_text()));
    endtask

    // reset, then the oscillator and the words for one case
    task automatic power_up(input real lowest, input real gain, input int ratio, input int frac);
        real fraction;
        rst_n = 1'b0;
        fraction = dither ? frac / 127.0 : 0.0;
        lowest_mhz = lowest;
        step_mhz = gain * 6.283185 * 0.6 * (ratio + fraction) / 5.0;
        target_mhz = 100.0 * (ratio + fraction);
        repeat (3) @(negedge clk_ref);
        trace.delete();
        entered.delete();
        cycle = 0;
        both_pumps = 1'b0;
        pumps_closed = 1'b0;
        loop_early = 1'b0;
        ratio_open = 1'b0;
        rst_n = 1'b1;
        reset_cycle = cycle;
        // the reset synchroniser takes two reference edges
        repeat (2) @(negedge clk_ref);
        write(1, ratio);
        write(2, frac);
    endtask

    // wait for the sequence to end, closed or failed, within a bound
    task automatic settle(input int limit, output int took);
        int begun;
        begun = cycle;
        while (cycle - begun < limit && !(loop_en || dut.sequencer.state == 4'(FAILED)))
            @(posedge clk_ref);
        took = cycle - begun;
    endtask

    function automatic real distance(input int code);
        real difference;
        difference = band_mhz(code) - target_mhz;
        return difference < 0.0 ? -difference : difference;
    endfunction

    // the band nearest the target, as the search must find it
    function automatic int nearest_band();
        int best;
        best = 0;
        for (int code = 1; code < 16; code++)
            if (distance(code) < distance(best))
                best = code;
        return best;
    endfunction

    // gain 1 is a crossover of 0.6 MHz at code 5, and the sequencer aims at 0.509 MHz
    function automatic int expected_code(input real gain);
        return int'(5.0 * 0.509 / 0.6 / gain);
    endfunction

    // the sequencer's rule on its own measured difference: the rounded code, and the code taken
    function automatic int rounded_code(input int ratio, input int frac);
        int difference;
        difference = int'(dut.sequencer.difference);
        if (difference <= 0)
            return -1;
        return (GAIN_TARGET * (127 * ratio + (dither ? frac : 0)) + 1024 * difference) / (2048 * difference);
    endfunction

    function automatic int rule_code(input int ratio, input int frac);
        int code;
        code = rounded_code(ratio, frac);
        if (code == 16)
            return 15;
        return code >= 1 && code <= 15 ? code : -1;
    endfunction

    int value, took, start_cycle;
    int codes_reached[16];
    int owned_states[6] = '{PRESET, SEARCH, GAIN_UP, GAIN_DOWN, SCALE, RELEASE};
    string full_path = "BIAS IDLE PRESET SEARCH GAIN_UP GAIN_DOWN SCALE RELEASE CLOSED";
    string search_fails = "BIAS IDLE PRESET SEARCH FAILED";
    string scale_fails = "BIAS IDLE PRESET SEARCH GAIN_UP GAIN_DOWN SCALE FAILED";

    // Starts at pump gains corrected until the count difference rounds to the code aimed at, each
    // start checked against the rule. The testbench's UP and DN counts are symmetric, so their
    // difference keeps its parity within a run, and F = 100 serves codes that F = 37 misses.
    int clamped = 0;

    task automatic aim_code(input int code);
        int words[3] = '{37, 100, 70};
        int frac, rounded;
        real gain;
        for (int word = 0; word < 3; word++) begin
            frac = words[word];
            gain = 4.66 / code;
            for (int attempt = 0; attempt < 5; attempt++) begin
                power_up(450.0, gain, 7, frac);
                write(0, 8'h0b);
                settle(3000, took);
                rounded = rounded_code(7, frac);
                $display("aim %0d: F = %0d, gain %0.3f, difference %0d, rounded %0d, code %0d", code, frac, gain,
                         dut.sequencer.difference, rounded, ip);
                if (rule_code(7, frac) < 0)
                    expect_true(cal_fail && !loop_en, $sformatf("difference %0d, rounded code %0d, not failed",
                                                                dut.sequencer.difference, rounded));
                else
                    expect_true(loop_en && !cal_fail && int'(ip) == rule_code(7, frac),
                                $sformatf("difference %0d gave code %0d, the rule gives %0d",
                                          dut.sequencer.difference, ip, rule_code(7, frac)));
                if (loop_en) begin
                    codes_reached[int'(ip)]++;
                    clamped += rounded == 16 && int'(ip) == 15;
                end
                if (rounded == code)
                    return;
                gain *= rounded > 0 ? (rounded + 0.1 * attempt) / real'(code) : 0.9;
            end
        end
    endtask

    // a whole start from reset: search and calibration, then lock
    task automatic full_start(input string name, input real lowest, input real gain, input int ratio,
                              input int frac, input int side);
        int wanted_band;
        power_up(lowest, gain, ratio, frac);
        wanted_band = nearest_band();
        write(0, dither ? 8'h0b : 8'h09);
        settle(3000, took);
        expect_true(loop_en, {name, ": loop not released"});
        expect_trace(full_path, name);
        if (entered.size() == 9) begin
            expect_true(entered[3] - entered[2] == PRESET_HOLD,
                        $sformatf("%s: preset held %0d cycles", name, entered[3] - entered[2]));
            expect_true(entered[4] - entered[3] == (wanted_band == 0 ? 5 : 4) * (BAND_SETTLE + SEARCH_WINDOW + 3) + 1,
                        $sformatf("%s: search took %0d cycles", name, entered[4] - entered[3]));
            expect_true(entered[7] - entered[6] == CODE_STEPS + 3,
                        $sformatf("%s: scaling took %0d cycles", name, entered[7] - entered[6]));
            expect_true(entered[8] - entered[7] == GAIN_SETTLE,
                        $sformatf("%s: release after %0d cycles", name, entered[8] - entered[7]));
        end
        expect_true(int'(band) == wanted_band, $sformatf("%s: band %0d, nearest is %0d", name, band, wanted_band));
        expect_true((band_mhz(int'(band)) > target_mhz) == (side > 0),
                    $sformatf("%s: band %0d not on the expected side of the target", name, band));
        expect_true(int'(ip) == expected_code(gain) || int'(ip) == expected_code(gain) + 1
                    || int'(ip) == expected_code(gain) - 1 || (int'(ip) == 15 && expected_code(gain) >= 16),
                    $sformatf("%s: code %0d, expected about %0d", name, ip, expected_code(gain)));
        expect_true(int'(ip) == rule_code(ratio, frac),
                    $sformatf("%s: code %0d for a difference of %0d, the rule gives %0d", name, ip,
                              dut.sequencer.difference, rule_code(ratio, frac)));
        codes_reached[int'(ip)]++;
        read(5, value);
        expect_true(value == 8'h04, $sformatf("%s: STATUS %02h at release, expected cal_done alone", name, value));
        read(3, value);
        expect_true(value == int'(band), {name, ": BAND does not read the band"});
        read(4, value);
        expect_true(value == int'(ip), {name, ": IP does not read the code"});
        $display("%s: band %0d (%0.1f MHz for %0.1f MHz), code %0d from a difference of %0d, released %0d cycles after start",
                 name, band, band_mhz(int'(band)), target_mhz, ip, dut.sequencer.difference, took);
        $display("%s: %s", name, timing_text());

        start_cycle = cycle;
        while (!locked && cycle - start_cycle < 400)
            @(posedge clk_ref);
        $display("%s: locked %0d cycles after release", name, cycle - start_cycle);
        repeat (400 - (cycle - start_cycle)) @(posedge clk_ref);
        expect_true(locked, {name, ": not locked 4 us after release"});
        expect_true(!lol, {name, ": lol after release"});
        expect_true(!both_pumps, {name, ": cal_up and cal_dn high together"});
        expect_true(!pumps_closed, {name, ": calibration pump on with the loop closed"});
        expect_true(!loop_early, {name, ": loop_en with pre_mid"});
        expect_true(!ratio_open, {name, ": D left 4 with the modulator stopped"});
    endtask

    // a start that must end in cal_fail with the loop open
    task automatic failing_start(input string name, input real lowest, input real gain, input int ratio,
                                 input int frac, input string wanted);
        power_up(lowest, gain, ratio, frac);
        write(0, 8'h0b);
        settle(3000, took);
        repeat (100) @(posedge clk_ref);
        expect_true(cal_fail, {name, ": no cal_fail"});
        expect_true(!loop_en && pre_mid, {name, ": loop not left open"});
        expect_true(!cal_up && !cal_dn, {name, ": calibration pump left on"});
        expect_true(d == 4'd4, {name, ": D not 4 with the loop open"});
        expect_trace(wanted, name);
        read(5, value);
        expect_true(value == 8'h08, $sformatf("%s: STATUS %02h, expected cal_fail alone", name, value));
        $display("%s: cal_fail %0d cycles after start, band %0d, code %0d", name, took, band, ip);
    endtask

    initial begin
        // bias wait, search, calibration and release, with a band below the target
        full_start("below", 450.0, 1.0, 7, 37, -1);

        // the reference stops in lock, and the watchdog raises lol from the divider clock
        @(posedge clk_ref);
        ref_running = 1'b0;
        #300;
        expect_true(lol, "no lol 300 ns after the reference stopped");
        expect_true(!locked, "locked without a reference");
        ref_running = 1'b1;
        repeat (4) @(negedge clk_ref);
        read(5, value);
        expect_true(value[1], "STATUS lol missing after the reference returned");

        // the nearest band above the target, and codes from a weak and a strong pump
        full_start("above", 450.0, 0.6, 7, 76, 1);
        full_start("strong", 450.0, 1.8, 7, 76, 1);

        // integer mode aims at N alone, although FRAC holds a word
        dither = 1'b0;
        full_start("integer", 450.0, 1.0, 6, 100, -1);
        dither = 1'b1;

        // the search ends at either end of the bank
        full_start("bottom", 590.0, 1.0, 6, 0, -1);
        full_start("top", 280.0, 1.0, 7, 102, -1);

        // the bias wait comes first
        power_up(450.0, 1.0, 7, 37);
        write(0, 8'h0b);
        while (dut.sequencer.state != 4'(PRESET))
            @(posedge clk_ref);
        expect_true(cycle - reset_cycle >= BIAS_WAIT, $sformatf("search after %0d cycles", cycle - reset_cycle));

        // from the start to the release every word is refused and the sequence runs on, the bias
        // wait of a start included
        write(1, 6);
        read(1, value);
        expect_true(value == 7, "NINT taken while a start waits for the bias");
        foreach (owned_states[index]) begin
            while (dut.sequencer.state != 4'(owned_states[index]))
                @(posedge clk_ref);
            write(0, 8'h0b);
            write(1, 6);
            write(2, 5);
            write(3, 2);
            write(4, 1);
            expect_true(dut.sequencer.state == 4'(owned_states[index]),
                        $sformatf("the writes in %s outlasted it", state_name(owned_states[index])));
        end
        settle(3000, took);
        expect_trace(full_path, "words written during the sequence");
        read(0, value);
        expect_true(value == 8'h0b, $sformatf("CTRL %02h after writes during the sequence", value));
        read(1, value);
        expect_true(value == 7, $sformatf("NINT %0d after writes during the sequence", value));
        read(2, value);
        expect_true(value == 37, $sformatf("FRAC %0d after writes during the sequence", value));
        expect_true(band == 4'(nearest_band()), $sformatf("band %0d after writes during the sequence", band));
        expect_true(ip == 4'(rule_code(7, 37)), $sformatf("code %0d after writes during the sequence", ip));
        read(5, value);
        expect_true(value == 8'h14, $sformatf("STATUS %02h after writes during the sequence", value));

        // a CTRL write that clears start or enable is taken and stops the sequence
        write(0, 8'h0b);
        while (dut.sequencer.state != 4'(SEARCH))
            @(posedge clk_ref);
        write(0, 8'h03);
        repeat (2) @(posedge clk_ref);
        expect_true(dut.sequencer.state == 4'(IDLE), "clearing start did not stop the search");
        expect_true(!loop_en && !pre_mid && !cal_up && !cal_dn && d == 4'd4, "start cleared left the loop driven");
        read(0, value);
        expect_true(value == 8'h03, $sformatf("CTRL %02h after start was cleared", value));
        write(0, 8'h0b);
        while (dut.sequencer.state != 4'(GAIN_UP))
            @(posedge clk_ref);
        write(0, 8'h0a);
        repeat (2) @(posedge clk_ref);
        expect_true(dut.sequencer.state == 4'(IDLE), "clearing enable did not stop the calibration");
        read(0, value);
        expect_true(value == 8'h0a, $sformatf("CTRL %02h after enable was cleared", value));
        read(5, value);
        expect_true(value[4] == 1'b0, "bad_word for a CTRL write that stops the sequence");

        // enable low opens the loop at once and stops the modulator
        write(0, 8'h0b);
        while (dut.sequencer.state != 4'(GAIN_DOWN))
            @(posedge clk_ref);
        write(0, 8'h00);
        repeat (20) @(posedge clk_ref);
        expect_true(!loop_en && !pre_mid && !cal_up && !cal_dn && d == 4'd4, "enable low left the loop driven");
        expect_true(dut.sequencer.state == 4'(IDLE), "not idle with enable low");

        // no band brings the count within its window, above or below the bank
        failing_start("too fast", 1000.0, 1.0, 7, 37, search_fails);
        expect_true(band == 4'd0, "band not left at the slowest");
        failing_start("too slow", 200.0, 1.0, 8, 0, search_fails);
        expect_true(band == 4'd15, "band not left at the fastest");

        // scaled code of about 19 and below 1
        failing_start("weak pump", 450.0, 0.24, 7, 37, scale_fails);
        failing_start("strong pump", 450.0, 12.0, 7, 37, scale_fails);

        // the failed state is idle: words are taken again and a new start clears cal_fail
        lowest_mhz = 450.0;
        step_mhz = 6.283185 * 0.6 * (7 + 37 / 127.0) / 5.0;
        write(1, 6);
        write(2, 100);
        write(3, 3);
        write(4, 9);
        read(5, value);
        expect_true(value == 8'h08, $sformatf("STATUS %02h after words written in the failed state", value));
        read(1, value);
        expect_true(value == 6, "NINT refused in the failed state");
        read(2, value);
        expect_true(value == 100, "FRAC refused in the failed state");
        expect_true(band == 4'd3 && ip == 4'd9, "BAND or IP refused in the failed state");
        write(1, 7);
        write(2, 37);
        write(0, 8'h0b);
        repeat (2) @(posedge clk_ref);
        expect_true(!cal_fail, "cal_fail kept after start");
        settle(3000, took);
        expect_true(loop_en && !cal_fail, "second start did not release");

        // every code from 1 to 15, and a rounded 16 taken as 15
        for (int code = 1; code <= 16; code++)
            aim_code(code);
        for (int code = 1; code <= 15; code++)
            expect_true(codes_reached[code] > 0, $sformatf("code %0d never chosen", code));
        expect_true(clamped > 0, "no rounded 16 taken as 15");

        // preset start straight after reset: no bias wait, search or calibration
        power_up(450.0, 1.0, 7, 37);
        write(3, 7);
        write(4, 3);
        write(0, 8'h07);
        repeat (10) @(posedge clk_ref);
        expect_true(d == 4'd4, "D not 4 before the preset start");
        write(0, 8'h0f);
        start_cycle = cycle;
        settle(100, took);
        expect_true(loop_en, "preset start not released");
        expect_true(cycle - start_cycle >= PRESET_HOLD && cycle - start_cycle <= PRESET_HOLD + 2,
                    $sformatf("preset hold of %0d cycles", cycle - start_cycle));
        expect_trace("BIAS RELEASE CLOSED", "preset from reset");
        expect_true(band == 4'd7 && ip == 4'd3, "preset start changed BAND or IP");
        expect_true(d != 4'd4, "D still 4 at the release");
        repeat (400) @(posedge clk_ref);
        expect_true(locked, "preset start not locked");
        read(5, value);
        expect_true(value == 8'h01, $sformatf("STATUS %02h after a preset start, expected locked alone", value));
        expect_true(!both_pumps && !loop_early && !ratio_open, "preset start broke an invariant");

        // preset start once the bias wait has passed, and the modulator leads the release
        power_up(450.0, 1.0, 7, 37);
        write(0, 8'h07);
        repeat (BIAS_WAIT + 10) @(posedge clk_ref);
        write(0, 8'h0f);
        while (!dut.sequencer.mod_run)
            @(posedge clk_ref);
        start_cycle = cycle;
        settle(100, took);
        expect_true(cycle - start_cycle == MOD_LEAD, $sformatf("modulator led by %0d cycles", cycle - start_cycle));
        expect_trace("BIAS IDLE RELEASE CLOSED", "preset after the bias wait");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
