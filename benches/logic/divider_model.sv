`timescale 1ns/1fs

module divider_model (
    input  logic       fvco,
    input  logic [3:0] d,
    output logic       clk_div
);

    // the ratio presented after one output edge sets the cycle that starts at the next
    int count;
    int ratio;
    int illegal;

    initial begin
        illegal = 0;
        restart();
    end

    task automatic restart();
        count = 0;
        ratio = 4;
        clk_div = 1'b0;
    endtask

    always @(posedge fvco) begin
        if (count == 0) begin
            if ((^d) === 1'bx || d < 3 || d > 12)
                illegal++;
            else
                ratio = int'(d);
            clk_div <= 1'b1;
        end
        if (count == ratio / 2)
            clk_div <= 1'b0;
        count = count + 1 == ratio ? 0 : count + 1;
    end

endmodule
