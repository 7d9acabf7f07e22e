module monitor (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_ref_n,
    input  logic       rst_div_n,
    input  logic       run,
    input  logic [7:0] window,
    output logic [9:0] count,
    output logic       valid
);

    // clk_div to clk_ref: the edge counter is Gray coded in clk_div and taken
    // through two clk_ref flops. Only one bit moves per divider edge, so a
    // sample caught on an edge reads the old or the new count, and every
    // window is off by at most one. Both ends of a window see the same two
    // cycles of latency, so the window is exactly its length in reference
    // cycles. 10 bits hold 528 edges of the fastest band in 128 cycles.

    // divider edge counter
    logic [9:0] div_count;
    logic [9:0] div_next;
    logic [9:0] div_gray;

    assign div_next = div_count + 10'd1;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            div_count <= 10'd0;
            div_gray <= 10'd0;
        end else begin
            div_count <= div_next;
            div_gray <= div_next ^ (div_next >> 1);
        end
    end

    // synchroniser and Gray to binary
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;
    logic [9:0] sampled;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta <= 10'd0;
            gray_sync <= 10'd0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb begin
        for (int bit_index = 0; bit_index < 10; bit_index++)
            sampled[bit_index] = ^(gray_sync >> bit_index);
    end

    // back-to-back windows while run is high
    logic [7:0] phase;
    logic [9:0] window_start;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            phase <= 8'd0;
            window_start <= 10'd0;
            count <= 10'd0;
            valid <= 1'b0;
        end else if (!run) begin
            phase <= 8'd0;
            window_start <= sampled;
            valid <= 1'b0;
        end else if (phase == window - 8'd1) begin
            phase <= 8'd0;
            window_start <= sampled;
            count <= sampled - window_start;
            valid <= 1'b1;
        end else begin
            phase <= phase + 8'd1;
            valid <= 1'b0;
        end
    end

endmodule
