module lockdet (
    input  logic clk_ref,
    input  logic clk_div,
    input  logic rst_ref_n,
    input  logic rst_div_n,
    input  logic closed,
    input  logic clear,
    input  logic near,
    input  logic room_early,
    input  logic room_late,
    output logic signed [1:0] shift,
    output logic locked,
    output logic lol,
    output logic locked_ref,
    output logic lol_ref
);

    // Crossings between the two clocks:
    //  - clk_div edges are counted in a Gray-coded counter, which the falling
    //    clk_ref edge samples through two flops. In lock the falling edge is
    //    5 ns from the divider's mean edge and at least 1.7 ns from any edge
    //    that the modulator moves.
    //  - a toggle flipped on every falling clk_ref edge passes two clk_div flops
    //    for the reference watchdog. The rising edge would not serve, because
    //    the modulator moves the divider edges to either side of it, and a
    //    run of edges alternating about it samples the toggle unchanged.
    //  - the flag that locked has risen passes two clk_div flops, and the
    //    watchdog's flag passes two clk_ref flops for the status register.
    //  - the phase probe's request is a clk_ref toggle with a direction bit
    //    held until it is answered, and its answer is a clk_div toggle with a
    //    result bit, each toggle taken through two flops.
    // The window logic runs on the falling clk_ref edge.

    localparam int WINDOW = 64;
    localparam int LOCK_WINDOWS = 4;
    localparam int REF_TIMEOUT = 16;

    // divider edges, sampled on the falling reference edge
    logic [8:0] sampled;

    gray_counter #(.WIDTH(9), .SAMPLE_FALLING(1'b1)) edge_counter (
        .clk_div(clk_div),
        .rst_div_n(rst_div_n),
        .clk_ref(clk_ref),
        .rst_ref_n(rst_ref_n),
        .count(sampled)
    );

    // windows of 64 reference cycles
    logic [5:0] phase;
    logic primed;
    logic [8:0] window_start;
    logic [8:0] edges;
    logic window_end;
    logic exact;
    logic [2:0] streak;
    logic lock_flag;
    logic was_locked;
    logic lol_window;
    logic probe_request;
    logic probe_late;
    logic probe_passed;
    logic good;

    assign window_end = phase == 6'(WINDOW - 1);
    assign edges = sampled - window_start;
    assign exact = edges == 9'(WINDOW);
    assign good = exact && (lock_flag || probe_passed);

    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            phase <= 6'd0;
            primed <= 1'b0;
            window_start <= 9'd0;
            streak <= 3'd0;
            lock_flag <= 1'b0;
        end else if (!closed || clear) begin
            phase <= 6'd0;
            primed <= 1'b0;
            window_start <= sampled;
            streak <= 3'd0;
            lock_flag <= 1'b0;
        end else begin
            phase <= phase + 6'd1;
            if (window_end) begin
                window_start <= sampled;
                primed <= 1'b1;
                if (primed && good) begin
                    if (streak != 3'(LOCK_WINDOWS))
                        streak <= streak + 3'd1;
                    if (streak >= 3'(LOCK_WINDOWS - 1))
                        lock_flag <= 1'b1;
                end else begin
                    streak <= 3'd0;
                    lock_flag <= 1'b0;
                end
            end
        end
    end

    // phase probe, once a window from the second until locked rises
    // A loop held by a railed vint counts exactly, so each window also moves two
    // divider edges a VCO period early or late and checks that they land on that
    // side of the reference edge. In fractional mode the probe waits for an edge
    // whose modulator phase lies within a quarter period of its mean (near), and
    // every shift waits for a ratio that it keeps within 3 to 12.
    logic [1:0] answer_sync;
    logic answer_seen;
    logic answered;
    logic asked;
    logic probe_answer;
    logic probe_result;

    assign answered = answer_sync[1] != answer_seen;

    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            probe_request <= 1'b0;
            probe_late <= 1'b0;
            probe_passed <= 1'b0;
            answer_sync <= 2'd0;
            answer_seen <= 1'b0;
            asked <= 1'b0;
        end else begin
            answer_sync <= {answer_sync[0], probe_answer};
            answer_seen <= answer_sync[1];
            if (!closed || clear || window_end) begin
                probe_passed <= 1'b0;
                asked <= 1'b0;
            end else if (answered && asked) begin
                probe_passed <= probe_result;
            end
            // none in the priming window, whose count is never judged, so the
            // first 64 divider cycles after the release carry no probe
            if (closed && !clear && primed && !lock_flag && phase == 6'd0 && answer_sync[1] == probe_request) begin
                probe_request <= !probe_request;
                probe_late <= !probe_late;
                asked <= 1'b1;
            end
        end
    end

    // divider side of the probe
    // The wish to move or return a ratio comes from registers alone, and near
    // and the room flags, which arrive late from the modulator, only gate it on
    // its way into shift. The state follows what shift shows an edge later.
    logic [1:0] request_sync;
    logic moved;
    logic [1:0] age;
    logic late;
    logic probed;
    logic ref_sample;
    logic want_move;
    logic want_return;
    logic go_late;
    logic go_early;

    assign want_move = request_sync[1] != probe_answer && !moved && !probed && shift == 2'sd0;
    assign want_return = moved && age != 2'd0 && shift == 2'sd0;
    assign go_late = (want_move && probe_late && near && room_late) || (want_return && !late && room_late);
    assign go_early = (want_move && !probe_late && near && room_early) || (want_return && late && room_early);

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            request_sync <= 2'd0;
            shift <= 2'sd0;
            moved <= 1'b0;
            age <= 2'd0;
            late <= 1'b0;
            probed <= 1'b0;
            ref_sample <= 1'b0;
            probe_answer <= 1'b0;
            probe_result <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], probe_request};
            shift <= go_late ? 2'sd1 : go_early ? -2'sd1 : 2'sd0;
            if (!moved && !probed && shift != 2'sd0) begin
                moved <= 1'b1;
                age <= 2'd1;
                late <= shift == 2'sd1;
            end else if (moved) begin
                if (age != 2'd3)
                    age <= age + 2'd1;
                // the ratio set two edges ago has moved this edge
                if (age == 2'd2) begin
                    ref_sample <= clk_ref;
                    probed <= 1'b1;
                end
                if (shift == (late ? -2'sd1 : 2'sd1))
                    moved <= 1'b0;
            end else if (probed && shift == 2'sd0) begin
                probe_result <= ref_sample == late;
                probe_answer <= request_sync[1];
                probed <= 1'b0;
            end
        end
    end

    // loss of lock, kept until the next start
    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            was_locked <= 1'b0;
            lol_window <= 1'b0;
        end else if (clear) begin
            was_locked <= 1'b0;
            lol_window <= 1'b0;
        end else begin
            if (lock_flag)
                was_locked <= 1'b1;
            if (closed && was_locked && window_end && primed && !exact)
                lol_window <= 1'b1;
        end
    end

    // reference watchdog
    logic ref_toggle;

    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= !ref_toggle;
    end

    logic [2:0] toggle_sync;
    logic [1:0] armed_sync;
    logic [4:0] quiet;
    logic ref_lost;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            toggle_sync <= 3'd0;
            armed_sync <= 2'd0;
            quiet <= 5'd0;
            ref_lost <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            armed_sync <= {armed_sync[0], was_locked};
            if (toggle_sync[2] != toggle_sync[1])
                quiet <= 5'd0;
            else if (quiet != 5'(REF_TIMEOUT))
                quiet <= quiet + 5'd1;
            if (!armed_sync[1])
                ref_lost <= 1'b0;
            else if (quiet == 5'(REF_TIMEOUT))
                ref_lost <= 1'b1;
        end
    end

    logic [1:0] lost_sync;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            lost_sync <= 2'd0;
        else
            lost_sync <= {lost_sync[0], ref_lost};
    end

    // status outputs
    // The watchdog flag clears two divider cycles after start, so was_locked
    // masks it to end lol on the start write itself.
    assign locked = lock_flag && !ref_lost;
    assign lol = lol_window || (ref_lost && was_locked);
    assign locked_ref = lock_flag && !lost_sync[1];
    assign lol_ref = lol_window || (lost_sync[1] && was_locked);

endmodule
