module gray_counter #(
    parameter int WIDTH = 10,
    parameter bit SAMPLE_FALLING = 1'b0
) (
    input  logic             clk_div,
    input  logic             rst_div_n,
    input  logic             clk_ref,
    input  logic             rst_ref_n,
    output logic [WIDTH-1:0] count
);

    // Only one bit of the Gray code moves per divider edge, so a sample caught
    // on an edge reads the old or the new count and is off by at most one.

    // divider edge counter
    logic [WIDTH-1:0] div_count;
    logic [WIDTH-1:0] div_next;
    logic [WIDTH-1:0] div_gray;

    assign div_next = div_count + WIDTH'(1);

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            div_count <= '0;
            div_gray <= '0;
        end else begin
            div_count <= div_next;
            div_gray <= div_next ^ (div_next >> 1);
        end
    end

    // two flops on the chosen reference edge
    logic             sample_clk;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;

    assign sample_clk = SAMPLE_FALLING ? !clk_ref : clk_ref;

    always_ff @(posedge sample_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary
    always_comb begin
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            count[bit_index] = ^(gray_sync >> bit_index);
    end

endmodule
