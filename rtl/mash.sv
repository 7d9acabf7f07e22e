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
    output logic              integer_run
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
            if (run_sync && !running) begin
                n_held <= n;
                f_held <= f;
                frac_held <= frac_en;
            end
        end
    end

    assign dither = running && frac_held;
    assign integer_run = running && !frac_held;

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
    logic carry1_d1, carry1_d2, carry2_d1, carry2_d2, carry3_d1, carry3_d2;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            {carry1_d1, carry1_d2, carry2_d1, carry2_d2, carry3_d1, carry3_d2} <= 6'd0;
        end else begin
            carry1_d1 <= carry1;
            carry1_d2 <= carry1_d1;
            carry2_d1 <= carry2;
            carry2_d2 <= carry2_d1;
            carry3_d1 <= carry3;
            carry3_d2 <= carry3_d1;
        end
    end

    // output adder, y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
    logic signed [3:0] offset;

    assign offset = $signed({3'd0, carry1_d2}) + $signed({3'd0, carry2_d1}) - $signed({3'd0, carry2_d2})
                  + $signed({3'd0, carry3}) - $signed({2'd0, carry3_d1, 1'b0}) + $signed({3'd0, carry3_d2});

    // 4-bit wrap-around sum, exact for N = 6 to 8 and y = -3 to 4; the lock
    // detector's shift of one is only ever set in integer mode, where y is 0
    logic [3:0] ratio;

    assign ratio = n_held + 4'(y) + 4'(shift);

    // the divider counts D = 4 for the monitor until the modulator runs
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            y <= 4'sd0;
            d <= OPEN_RATIO;
        end else begin
            y <= dither ? offset : 4'sd0;
            d <= running ? ratio : OPEN_RATIO;
        end
    end

endmodule
