module mash #(
    parameter logic [3:0] OPEN_RATIO = 4'd4
) (
    input  logic              clk_div,
    input  logic              rst_n,
    input  logic              run,
    input  logic              frac_en,
    input  logic [3:0]        n,
    input  logic [6:0]        f,
    input  logic signed [1:0] shift,
    output logic signed [3:0] y,
    output logic [3:0]        d,
    output logic              near,
    output logic              room_early,
    output logic              room_late
);

    // run comes from the sequencer in clk_ref and passes two flops. N, F and
    // frac_en come from clk_ref registers without a handshake and are taken
    // once, on the clk_div edge after run has passed the two flops, so they
    // must be written before the sequencer is started. A later write takes
    // effect at the next rise of run.
    logic run_meta;
    logic run_sync;
    logic running;
    logic dither;
    logic [3:0] n_held;
    logic [6:0] f_held;
    logic frac_held;
    logic load;

    assign load = run_sync && !running;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            run_meta <= 1'b0;
            run_sync <= 1'b0;
            running <= 1'b0;
            n_held <= 4'd7;
            f_held <= 7'd0;
            frac_held <= 1'b0;
        end else begin
            run_meta <= run;
            run_sync <= run_meta;
            running <= run_sync;
            if (load) begin
                n_held <= n;
                f_held <= f;
                frac_held <= frac_en;
            end
        end
    end

    assign dither = running && frac_held;

    // accumulators, each stage one cycle behind the one before, and each
    // adding its own carry back so that it wraps at 127
    logic [6:0] sum1, sum2, sum3;
    logic carry1, carry2, carry3;
    logic [7:0] next1, next2, next3;

    assign next1 = {1'b0, sum1} + {1'b0, f_held} + {7'd0, carry1};
    assign next2 = {1'b0, sum2} + {1'b0, sum1} + {7'd0, carry2};
    assign next3 = {1'b0, sum3} + {1'b0, sum2} + {7'd0, carry3};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            {carry1, sum1} <= 8'd0;
            {carry2, sum2} <= 8'd0;
            {carry3, sum3} <= 8'd0;
        end else if (!dither) begin
            {carry1, sum1} <= 8'd0;
            {carry2, sum2} <= 8'd0;
            {carry3, sum3} <= 8'd0;
        end else begin
            {carry1, sum1} <= next1;
            {carry2, sum2} <= next2;
            {carry3, sum3} <= next3;
        end
    end

    // carry alignment
    logic carry1_d1, carry2_d1, carry3_d1;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            {carry1_d1, carry2_d1, carry3_d1} <= 3'd0;
        end else begin
            carry1_d1 <= carry1;
            carry2_d1 <= carry2;
            carry3_d1 <= carry3;
        end
    end

    // Output adder, y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3. Every term but
    // carry3 is a pipeline register whose value is known an edge ahead, so the
    // rest of the sum is registered ahead, and carry3 only picks between
    // results made in advance on its way to y, D, near and the room flags.
    logic signed [2:0] early_next;
    logic signed [2:0] early;

    assign early_next = $signed({2'd0, carry1_d1}) + $signed({2'd0, carry2}) - $signed({2'd0, carry2_d1})
                      - $signed({1'd0, carry3, 1'b0}) + $signed({2'd0, carry3_d1});

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            early <= 3'sd0;
        else
            early <= early_next;
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            y <= 4'sd0;
        else if (!dither)
            y <= 4'sd0;
        else
            y <= 4'(early) + $signed({3'd0, carry3});
    end

    // D is picked from three ratios registered with y, so the lock detector's
    // shift only steers a multiplexer. The sums are 4-bit wrap-around sums,
    // exact for N = 6 to 8 and y = -3 to 4. Until the load they take N from
    // the register, which must be static by then.
    logic [3:0] n_source;
    logic [3:0] rest;
    logic [3:0] ratio_early, ratio_mid, ratio_late;

    assign rest = n_source + 4'(early);

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            n_source <= 4'd0;
            {ratio_early, ratio_mid, ratio_late} <= {3{OPEN_RATIO}};
        end else begin
            n_source <= run_sync && running ? n_held : n;
            ratio_early <= carry3 ? rest : rest - 4'd1;
            ratio_mid <= carry3 ? rest + 4'd1 : rest;
            ratio_late <= carry3 ? rest + 4'd2 : rest + 4'd1;
        end
    end

    // the divider counts D = 4 for the monitor until the modulator runs
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            d <= OPEN_RATIO;
        else if (!running)
            d <= OPEN_RATIO;
        else if (shift == 2'sd1)
            d <= ratio_late;
        else if (shift == -2'sd1)
            d <= ratio_early;
        else
            d <= ratio_mid;
    end

    // Room for a probe's shift on the ratio registered at this edge. With N = 6
    // to 8, only N = 6 with y = -3 leaves no room below and only N = 8 with
    // y = 4 none above, and each of those y has a single pattern of carries.
    logic lowest_ahead;
    logic highest_ahead;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            lowest_ahead <= 1'b0;
            highest_ahead <= 1'b0;
        end else begin
            lowest_ahead <= !carry1_d1 && !carry2 && carry2_d1 && carry3 && !carry3_d1;
            highest_ahead <= carry1_d1 && carry2 && !carry2_d1 && !carry3 && carry3_d1;
        end
    end

    assign room_early = !(dither && n_held == 4'd6 && lowest_ahead && !carry3);
    assign room_late = !(dither && n_held == 4'd8 && highest_ahead && carry3);

    // Divider phase after the cycle of the y registered at this edge, in
    // 1/127 VCO periods: 127 (c2 + c3 - c3_d1) - (c1 + s1), with the carries
    // and the first stage's residue at y's alignment. Its long-run mean is
    // -F/127, and it lies within a quarter period of the mean when
    // c1 + s1 <= 32 (31 for F < 32) for a carry term of 0, or c1 + s1 >= 96
    // (97 for F >= 96) for a carry term of 1. Both outcomes of carry3 are
    // registered ahead.
    logic [7:0] first_total;
    logic low_d1, high_d1;
    logic signed [2:0] term_without;
    logic signed [2:0] term_with;
    logic near_without, near_with;

    assign first_total = {1'b0, sum1} + {7'd0, carry1};
    assign term_without = $signed({2'd0, carry2}) - $signed({2'd0, carry3});
    assign term_with = term_without + 3'sd1;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            {low_d1, high_d1} <= 2'd0;
            {near_without, near_with} <= 2'd0;
        end else begin
            low_d1 <= first_total <= (f_held >= 7'd32 ? 8'd32 : 8'd31);
            high_d1 <= first_total >= (f_held >= 7'd96 ? 8'd97 : 8'd96);
            near_without <= (term_without == 3'sd0 && low_d1) || (term_without == 3'sd1 && high_d1);
            near_with <= (term_with == 3'sd0 && low_d1) || (term_with == 3'sd1 && high_d1);
        end
    end

    assign near = !dither || (carry3 ? near_with : near_without);

endmodule
