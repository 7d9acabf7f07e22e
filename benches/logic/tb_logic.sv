`timescale 1ns/1fs

module tb_logic;

    localparam real REF_PERIOD = 10.0;

    localparam logic [3:0] ADDR_CTRL = 4'd0;
    localparam logic [3:0] ADDR_NINT = 4'd1;
    localparam logic [3:0] ADDR_FRAC = 4'd2;
    localparam logic [3:0] ADDR_BAND = 4'd3;
    localparam logic [3:0] ADDR_IP = 4'd4;
    localparam logic [3:0] ADDR_STATUS = 4'd5;

    localparam logic [7:0] CTRL_START = 8'b1001;
    localparam logic [7:0] CTRL_PRESET = 8'b1101;
    localparam logic [7:0] CTRL_FRAC = 8'b0010;
    localparam logic [7:0] CTRL_CLEAR = 8'b1000;

    // sequencer states, in the order of their encoding
    localparam int BIAS = 0;
    localparam int IDLE = 1;
    localparam int PRESET = 2;
    localparam int SEARCH = 3;
    localparam int GAIN_UP = 4;
    localparam int GAIN_DOWN = 5;

    // logic under test
    logic clk_ref, ref_running, rst_n, reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic [3:0] d, band, ip;
    logic pre_lo, pre_mid, pre_hi, locked, lol, cal_fail, loop_en, cal_up, cal_dn;

    // models
    logic up, dn, up_int, dn_int, fvco, clk_div;
    real current_prop, current_int, pump_ready, reference_ready, vint, vpf, vprop;

    gonlane_logic dut (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .d(d), .band(band), .ip(ip), .pre_lo(pre_lo), .pre_mid(pre_mid), .pre_hi(pre_hi),
        .locked(locked), .lol(lol), .cal_fail(cal_fail),
        .loop_en(loop_en), .cal_up(cal_up), .cal_dn(cal_dn)
    );

    detector_model detector (
        .ref_clk(clk_ref), .div(clk_div), .loop_en(loop_en), .cal_up(cal_up), .cal_dn(cal_dn),
        .up(up), .dn(dn), .up_int(up_int), .dn_int(dn_int)
    );

    bias_model bias (.pump_ready(pump_ready), .reference_ready(reference_ready));

    pump_model pumps (
        .up(up), .dn(dn), .up_int(up_int), .dn_int(dn_int), .code(ip), .vpf(vpf), .vint(vint),
        .ready(pump_ready), .current_prop(current_prop), .current_int(current_int)
    );

    filter_model filter (
        .current_prop(current_prop), .current_int(current_int),
        .pre_lo(pre_lo), .pre_mid(pre_mid), .pre_hi(pre_hi), .reference_ready(reference_ready),
        .vint(vint), .vpf(vpf), .vprop(vprop)
    );

    ring_model ring (.vint(vint), .vprop(vprop), .band(band), .fvco(fvco));

    divider_model divider (.fvco(fvco), .d(d), .clk_div(clk_div));

    // the monitor alone, on a second ring held at the middle tap, for every band
    real probe_vint, probe_vprop;
    logic [3:0] probe_band;
    logic [7:0] probe_window;
    logic [9:0] probe_count;
    logic probe_fvco, probe_div, probe_rst_n, probe_run, probe_valid;

    ring_model probe_ring (.vint(probe_vint), .vprop(probe_vprop), .band(probe_band), .fvco(probe_fvco));

    divider_model probe_divider (.fvco(probe_fvco), .d(4'd4), .clk_div(probe_div));

    monitor probe_monitor (
        .clk_ref(clk_ref), .clk_div(probe_div), .rst_ref_n(probe_rst_n), .rst_div_n(probe_rst_n),
        .run(probe_run), .window(probe_window), .count(probe_count), .valid(probe_valid)
    );

    `include "logic_params.svh"
    `include "logic_cases.svh"

    // a run that hangs prints no figures, so the bench fails
    initial begin
        #1;
        #(run_limit_us * 1000.0);
        $display("testbench stopped at its time limit");
        $finish;
    end

    // every count against its expected value; the slow-bias run keeps its own figure
    logic search_checked, bias_checked;
    real monitor_error_max, slow_bias_error_max;
    int monitor_counts;

    task automatic check_count(input int count, input real expected);
        real error;
        error = count - expected;
        if (error < 0.0)
            error = -error;
        if (bias_checked) begin
            if (error > slow_bias_error_max)
                slow_bias_error_max = error;
        end else begin
            if (error > monitor_error_max)
                monitor_error_max = error;
            monitor_counts++;
        end
    endtask

    // the search's own counts, open loop with the pumps off, in the band that each was made in
    always @(posedge clk_ref)
        if (dut.count_valid === 1'b1 && dut.measure === 1'b1 && loop_en === 1'b0 && cal_up === 1'b0
            && cal_dn === 1'b0 && dut.window == monitor_window && (search_checked || bias_checked))
            check_count(dut.count, expected_rate[band] * monitor_window);

    // the next count of the separate monitor; one that never comes reads as no edges at all
    localparam int PROBE_LIMIT = 1024;

    task automatic probe_wait_valid(output int count);
        int cycles;
        cycles = 0;
        do begin
            @(posedge clk_ref);
            cycles++;
        end while (probe_valid !== 1'b1 && cycles < PROBE_LIMIT);
        count = probe_valid === 1'b1 ? int'(probe_count) : 0;
    endtask

    task automatic probe_every_band();
        int count;
        probe_rst_n = 1'b0;
        probe_run = 1'b0;
        probe_vint = filter.v_mid;
        probe_vprop = filter.v_ref;
        probe_window = 8'(monitor_window);
        probe_band = 4'd0;
        probe_ring.restart();
        probe_divider.restart();
        repeat (4) @(posedge clk_ref);
        probe_rst_n = 1'b1;
        for (int code = 0; code < 16; code++) begin
            probe_band = 4'(code);
            repeat (4) @(posedge clk_ref);
            probe_run = 1'b1;
            repeat (2) begin
                probe_wait_valid(count);
                check_count(count, expected_rate[code] * monitor_window);
            end
            probe_run = 1'b0;
        end

        // the fastest band at the top of its control range, in the long window
        probe_vint = top_vint;
        probe_window = 8'(gain_window);
        repeat (4) @(posedge clk_ref);
        probe_run = 1'b1;
        repeat (2) begin
            probe_wait_valid(count);
            check_count(count, top_rate * gain_window);
        end
        probe_run = 1'b0;
        probe_ring.running = 1'b0;
    endtask

    // reference
    initial begin
        clk_ref = 1'b0;
        ref_running = 1'b1;
        forever begin
            #(REF_PERIOD / 2);
            if (ref_running)
                clk_ref = !clk_ref;
        end
    end

    // register port
    task automatic write_word(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk_ref);
        reg_we = 1'b0;
        reg_addr = ADDR_STATUS;
    endtask

    task automatic read_word(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk_ref);
        reg_addr = address;
        #1;
        data = reg_rdata;
        reg_addr = ADDR_STATUS;
    endtask

    // power-up with the bias starting from the supply ramp
    task automatic power_up(input real stretch);
        rst_n = 1'b0;
        reg_we = 1'b0;
        reg_addr = ADDR_STATUS;
        reg_wdata = 8'd0;
        ref_running = 1'b1;
        bias.stretch = stretch;
        bias.power_on = $realtime;
        filter.restart();
        ring.restart();
        divider.restart();
        pumps.min_ratio = 1.0;
        #(20 * REF_PERIOD);
        rst_n = 1'b1;
        #(4 * REF_PERIOD);
    endtask

    real gain_measured [0:15];

    task automatic nominal_models();
        search_checked = 1'b1;
        filter.r_scale = 1.0;
        filter.c_scale = 1.0;
        ring.scale_all = 1.0;
        for (int index = 0; index < 16; index++) begin
            ring.scale[index] = 1.0;
            ring.gain_prop[index] = gain_measured[index];
        end
    endtask

    // wait for the sequencer to release the loop or to fail, in reference cycles
    task automatic until_settled(input int limit, output int cycles);
        cycles = 0;
        while (!(loop_en === 1'b1) && !(cal_fail === 1'b1) && cycles < limit) begin
            @(posedge clk_ref);
            cycles++;
        end
    endtask

    // preset release into a band scaled short, with the mean frequency and the mean lag of the divider edge
    // behind the reference edge over the second half of the run
    int ring_edges, lag_count;
    real lag_sum, ref_rise;
    logic counting_edges;

    always @(posedge fvco)
        if (counting_edges)
            ring_edges++;

    always @(posedge clk_ref)
        ref_rise = $realtime;

    always @(posedge clk_div)
        if (counting_edges) begin
            real lag;
            lag = $realtime - ref_rise;
            lag_sum += lag > REF_PERIOD / 2 ? lag - REF_PERIOD : lag;
            lag_count++;
        end

    // C_I starts at V_mid, where a cold start leaves it, and not where the case before left it
    task automatic run_short(input int code_band, input int code_ip, input real scale, input int frac,
                             output int rose_at, output real railed, output real lag);
        int settle_cycles;
        nominal_models();
        power_up(1.0);
        filter.vint = filter.v_mid;
        ring.scale[code_band] = scale;
        write_word(ADDR_NINT, 8'd7);
        write_word(ADDR_FRAC, 8'(frac));
        write_word(ADDR_BAND, 8'(code_band));
        write_word(ADDR_IP, 8'(code_ip));
        write_word(ADDR_CTRL, frac == 0 ? CTRL_PRESET : CTRL_PRESET | CTRL_FRAC);
        until_settled(search_limit, settle_cycles);
        rose_at = -1;
        ring_edges = 0;
        lag_sum = 0.0;
        lag_count = 0;
        for (int cycle = 0; cycle < short_limit; cycle++) begin
            @(posedge clk_ref);
            counting_edges = cycle >= short_limit / 2;
            if (locked === 1'b1 && rose_at < 0)
                rose_at = cycle;
        end
        counting_edges = 1'b0;
        railed = ring_edges / ((short_limit - short_limit / 2) * REF_PERIOD * 1.0e-9);
        lag = lag_count > 0 ? lag_sum / lag_count : 0.0;
    endtask

    task automatic report(input string name, input real value);
        $display("%s = %0.6g", name, value);
    endtask

    // search, calibration and release from reset at one integer target
    task automatic start_search(input int nint, input real stretch);
        power_up(stretch);
        write_word(ADDR_NINT, 8'(nint));
        write_word(ADDR_FRAC, 8'd0);
        write_word(ADDR_CTRL, CTRL_START);
    endtask

    task automatic read_result(output int found_band, output int found_code, output int failed);
        logic [7:0] word;
        read_word(ADDR_BAND, word);
        found_band = word[3:0];
        read_word(ADDR_IP, word);
        found_code = word[3:0];
        read_word(ADDR_STATUS, word);
        failed = word[3];
    endtask

    task automatic wait_state(input int state);
        while (int'(dut.sequencer.state) != state)
            @(posedge clk_ref);
    endtask

    // a word written and read back, and whether bad_word is set after it
    task automatic refused_word(input logic [3:0] address, input logic [7:0] data, input logic [7:0] kept,
                                output int good);
        logic [7:0] word;
        write_word(address, data);
        read_word(address, word);
        good = word === kept;
        read_word(ADDR_STATUS, word);
        good &= word[4] === 1'b1;
    endtask

    // a start released with the nominal band, a code within one step and a lock
    task automatic released_as_nominal(input int nominal_band, input int nominal_code, output int good);
        int settle_cycles, found_band, found_code, failed, rose_at;

        // the start write clears cal_fail on the second edge after it
        repeat (2) @(posedge clk_ref);
        until_settled(search_limit, settle_cycles);
        read_result(found_band, found_code, failed);
        good = loop_en === 1'b1 && !failed && found_band == nominal_band && found_code >= nominal_code - 1
               && found_code <= nominal_code + 1;
        if (good) begin
            hold_locked(lock_limit, rose_at);
            good = rose_at >= 0;
        end
    endtask

    task automatic hold_locked(input int limit, output int rose_at);
        rose_at = -1;
        for (int cycle = 0; cycle < limit && rose_at < 0; cycle++) begin
            @(posedge clk_ref);
            if (locked === 1'b1)
                rose_at = cycle;
        end
    endtask

    initial begin
        int settle_cycles, found_band, found_code, failed, rose_at, locked_seen, lol_before;
        int nominal_band, nominal_code, good_after;
        logic [7:0] word;

        search_checked = 1'b0;
        bias_checked = 1'b0;
        counting_edges = 1'b0;
        load_parameters();
        load_cases();
        for (int index = 0; index < 16; index++)
            gain_measured[index] = ring.gain_prop[index];

        // illegal register words
        nominal_models();
        power_up(1.0);
        begin
            int good;
            good = 1;
            write_word(ADDR_NINT, 8'd6);
            write_word(ADDR_FRAC, 8'd5);
            write_word(ADDR_NINT, 8'd9);
            read_word(ADDR_STATUS, word);
            good &= word[4] === 1'b1;
            read_word(ADDR_NINT, word);
            good &= word === 8'd6;
            write_word(ADDR_NINT, 8'd5);
            read_word(ADDR_NINT, word);
            good &= word === 8'd6;
            write_word(ADDR_FRAC, 8'd127);
            read_word(ADDR_FRAC, word);
            good &= word === 8'd5;
            write_word(ADDR_CTRL, CTRL_CLEAR);
            read_word(ADDR_STATUS, word);
            good &= word[4] === 1'b0;
            write_word(ADDR_FRAC, 8'd127);
            read_word(ADDR_STATUS, word);
            good &= word[4] === 1'b1;
            report("case_illegal_word", good);
        end

        // IP = 0, and F > 0 with N = 8 whichever is written last (review D5, E5); a start write with
        // enable low clears bad_word between them
        nominal_models();
        power_up(1.0);
        begin
            int good;
            refused_word(ADDR_IP, 8'd0, 8'd5, good);
            report("case_word_ip_zero", good);
            write_word(ADDR_CTRL, CTRL_CLEAR | CTRL_FRAC);
            write_word(ADDR_FRAC, 8'd100);
            refused_word(ADDR_NINT, 8'd8, 8'd7, good);
            report("case_word_nint_above", good);
            write_word(ADDR_FRAC, 8'd0);
            write_word(ADDR_NINT, 8'd8);
            write_word(ADDR_CTRL, CTRL_CLEAR | CTRL_FRAC);
            refused_word(ADDR_FRAC, 8'd5, 8'd0, good);
            report("case_word_frac_above", good);
        end

        // searches at the three targets, the first beside the monitor in every band; the 700 MHz one goes
        // on to lock and loses its reference
        monitor_error_max = 0.0;
        monitor_counts = 0;
        for (int target = 0; target < 3; target++) begin
            nominal_models();
            start_search(target_nint[target], 1.0);
            if (target == 0)
                fork
                    probe_every_band();
                    until_settled(search_limit, settle_cycles);
                join
            else
                until_settled(search_limit, settle_cycles);
            read_result(found_band, found_code, failed);
            $display("search_%0d_band = %0d", target_nint[target] * 100, found_band);
            $display("search_%0d_code = %0d", target_nint[target] * 100, found_code);
            $display("search_%0d_cycles = %0d", target_nint[target] * 100, settle_cycles);
            $display("search_%0d_released = %0d", target_nint[target] * 100, loop_en === 1'b1 && !failed);
            if (target_nint[target] == 7) begin
                nominal_band = found_band;
                nominal_code = found_code;
                hold_locked(lock_limit, rose_at);
                $display("lock_700_cycles = %0d", rose_at);
                lag_sum = 0.0;
                lag_count = 0;
                counting_edges = 1'b1;
                repeat (8 * 64) @(posedge clk_ref);
                counting_edges = 1'b0;
                report("lock_700_lag_ns", lag_count > 0 ? lag_sum / lag_count : 0.0);
                locked_seen = locked === 1'b1;
                lol_before = lol;
                ref_running = 1'b0;
                #(watchdog_wait);
                report("ref_loss_flag", (rose_at >= 0 && locked_seen && lol_before === 1'b0 && lol === 1'b1) ? 1 : 0);
                $display("ref_loss_lol_before = %0d", lol_before === 1'b0 ? 0 : 1);
                $display("ref_loss_lol_after = %0d", lol === 1'b1 ? 1 : 0);
                ref_running = 1'b1;
            end
        end

        // a target that no band fits
        nominal_models();
        search_checked = 1'b0;
        ring.scale_all = no_band_scale;
        start_search(8, 1.0);
        until_settled(search_limit, settle_cycles);
        repeat (64) @(posedge clk_ref);
        read_result(found_band, found_code, failed);
        report("no_band_flag", (failed && cal_fail === 1'b1 && loop_en === 1'b0) ? 1 : 0);

        // the failed state is idle: words are taken again and a new start releases the loop (review E5)
        nominal_models();
        search_checked = 1'b0;
        begin
            int good;
            write_word(ADDR_NINT, 8'd7);
            write_word(ADDR_BAND, 8'd3);
            write_word(ADDR_IP, 8'd9);
            read_word(ADDR_NINT, word);
            good = word === 8'd7 && band == 4'd3 && ip == 4'd9;
            read_word(ADDR_STATUS, word);
            good &= word === 8'h08;
            write_word(ADDR_CTRL, CTRL_START);
            released_as_nominal(nominal_band, nominal_code, good_after);
            report("case_word_restart", good && good_after);
        end

        // every word written between start and release is refused and the start runs as if it had not
        // been written, one word in each state (review D5)
        nominal_models();
        start_search(7, 1.0);
        begin
            int good_ctrl, good_nint, good_band, good_frac, good_ip;
            refused_word(ADDR_CTRL, CTRL_START | CTRL_FRAC, CTRL_START, good_ctrl);
            wait_state(PRESET);
            refused_word(ADDR_NINT, 8'd6, 8'd7, good_nint);
            wait_state(SEARCH);
            write_word(ADDR_BAND, 8'd2);
            good_band = band != 4'd2;
            wait_state(GAIN_UP);
            refused_word(ADDR_FRAC, 8'd100, 8'd0, good_frac);
            wait_state(GAIN_DOWN);
            write_word(ADDR_IP, 8'd1);
            good_ip = ip != 4'd1;
            released_as_nominal(nominal_band, nominal_code, good_after);
            report("case_word_busy_ctrl", good_ctrl && good_after);
            report("case_word_busy_nint", good_nint && good_after);
            report("case_word_busy_band", good_band && good_after);
            report("case_word_busy_frac", good_frac && good_after);
            report("case_word_busy_ip", good_ip && good_after);
        end

        // a CTRL write that clears start or enable is taken at any time and stops the start (review E5)
        nominal_models();
        start_search(7, 1.0);
        begin
            int good;
            wait_state(SEARCH);
            write_word(ADDR_CTRL, 8'h01);
            repeat (4) @(posedge clk_ref);
            read_word(ADDR_CTRL, word);
            good = word === 8'h01 && int'(dut.sequencer.state) == IDLE && loop_en === 1'b0 && pre_mid === 1'b0;
            write_word(ADDR_CTRL, CTRL_START);
            wait_state(GAIN_UP);
            write_word(ADDR_CTRL, CTRL_CLEAR);
            repeat (4) @(posedge clk_ref);
            read_word(ADDR_CTRL, word);
            good &= word === CTRL_CLEAR && int'(dut.sequencer.state) == IDLE && cal_up === 1'b0;
            read_word(ADDR_STATUS, word);
            good &= word[4] === 1'b0;
            write_word(ADDR_CTRL, CTRL_START);
            released_as_nominal(nominal_band, nominal_code, good_after);
            report("case_word_stop", good && good_after);
        end

        // a preset band whose top, vint at the supply and vprop at rest, is 1 % short of the target: never
        // locked (review R5), in integer and in fractional mode; then the same band only slightly short, and a
        // band 1 % short even with the proportional pump always UP
        begin
            real railed, lag;
            run_short(nominal_band, nominal_code, short_scale[nominal_band], 0, rose_at, railed, lag);
            $display("short_vint = %0.4f", vint);
            $display("short_lift_mv = %0.2f", 1000.0 * (vprop - filter.v_ref));
            report("short_railed_mhz", railed / 1.0e6);
            report("short_lag_ns", lag);
            report("short_locked_cycles", rose_at);
            report("case_band_short", (loop_en === 1'b1 && rose_at < 0) ? 1 : 0);
            run_short(nominal_band, nominal_code, short_frac_scale[nominal_band], short_frac, rose_at, railed, lag);
            $display("short_frac_vint = %0.4f", vint);
            report("short_frac_locked_cycles", rose_at);
            report("case_band_short_frac", (loop_en === 1'b1 && rose_at < 0) ? 1 : 0);
            run_short(nominal_band, nominal_code, slight_scale[nominal_band], 0, rose_at, railed, lag);
            $display("slight_vint = %0.4f", vint);
            report("slight_lag_ns", lag);
            report("slight_locked_cycles", rose_at);
            run_short(nominal_band, nominal_code, reach_scale[nominal_band][nominal_code], 0, rose_at, railed, lag);
            report("reach_railed_mhz", railed / 1.0e6);
            report("reach_locked_cycles", rose_at);
        end

        // R_P 22 % high and the MIM 12 % high (review R2); bandwidth and margin follow in the bench's Python
        nominal_models();
        filter.r_scale = spread_rp;
        filter.c_scale = spread_mim;
        start_search(7, 1.0);
        until_settled(search_limit, settle_cycles);
        read_result(found_band, found_code, failed);
        $display("spread_band = %0d", found_band);
        $display("spread_code = %0d", found_code);
        $display("spread_released = %0d", loop_en === 1'b1 && !failed);

        // a ring whose K_P calls for a high code: the calibration stays inside the pump's compliance (review C1)
        nominal_models();
        for (int index = 0; index < 16; index++)
            ring.gain_prop[index] = gain_measured[index] * compliance_gain_scale[nominal_band];
        pumps.watch = 1'b1;
        start_search(7, 1.0);
        until_settled(search_limit, settle_cycles);
        pumps.watch = 1'b0;
        read_result(found_band, found_code, failed);
        $display("compliance_band = %0d", found_band);
        $display("compliance_code = %0d", found_code);
        $display("compliance_difference = %0d", dut.sequencer.difference);
        $display("compliance_released = %0d", loop_en === 1'b1 && !failed);
        $display("compliance_ratio_min = %0.4f", pumps.min_ratio);
        hold_locked(lock_limit, rose_at);
        $display("compliance_locked = %0d", rose_at >= 0);

        // a bias that takes its full 2 us (review C3)
        nominal_models();
        search_checked = 1'b0;
        bias_checked = 1'b1;
        slow_bias_error_max = 0.0;
        start_search(7, bias_stretch);
        until_settled(search_limit, settle_cycles);
        bias_checked = 1'b0;
        read_result(found_band, found_code, failed);
        $display("slow_bias_band = %0d", found_band);
        $display("slow_bias_code = %0d", found_code);
        report("slow_bias_error_max", slow_bias_error_max);
        report("case_slow_bias", (loop_en === 1'b1 && !failed && found_band == nominal_band && slow_bias_error_max <= 1.0
                                  && found_code >= nominal_code - 1 && found_code <= nominal_code + 1) ? 1 : 0);

        report("monitor_error_max", monitor_error_max);
        $display("monitor_counts = %0d", monitor_counts);
        $display("divider_illegal = %0d", divider.illegal);
        $display("simulated_us = %0.3f", $realtime / 1000.0);
        $finish;
    end

endmodule
