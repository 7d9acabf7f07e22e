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

    // The count's first stage toggles on every divider edge and clocks the
    // stages above it on its falling edge, so they run at half the divider
    // rate and keep up with the open-loop divider at D = 4. A second toggle
    // in clk_div follows the lowest upper bit, so the lowest Gray bit is made
    // in clk_div and the upper Gray bits in the toggle's own domain. Each
    // divider edge moves exactly one of them.
    logic             toggle;
    logic             quarter;
    logic             gray_lowest;
    logic [WIDTH-2:0] upper;
    logic [WIDTH-2:0] upper_next;
    logic [WIDTH-2:0] gray_upper;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            toggle <= 1'b0;
            quarter <= 1'b0;
            gray_lowest <= 1'b0;
        end else begin
            toggle <= !toggle;
            quarter <= quarter ^ toggle;
            gray_lowest <= !quarter;
        end
    end

    assign upper_next = upper + (WIDTH - 1)'(1);

    always_ff @(negedge toggle or negedge rst_div_n) begin
        if (!rst_div_n) begin
            upper <= '0;
            gray_upper <= '0;
        end else begin
            upper <= upper_next;
            gray_upper <= upper_next ^ (upper_next >> 1);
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
            gray_meta <= {gray_upper, gray_lowest};
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary
    always_comb begin
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            count[bit_index] = ^(gray_sync >> bit_index);
    end

endmodule
