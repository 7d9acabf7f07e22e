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

    // The divider edge count reaches clk_ref through two flops. Both ends of a
    // window see the same two cycles of latency, so the window is exactly its
    // length in reference cycles. 10 bits hold 528 edges of the fastest band
    // in 128 cycles.
    logic [9:0] sampled;

    gray_counter #(.WIDTH(10)) edge_counter (
        .clk_div(clk_div),
        .rst_div_n(rst_div_n),
        .clk_ref(clk_ref),
        .rst_ref_n(rst_ref_n),
        .count(sampled)
    );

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
