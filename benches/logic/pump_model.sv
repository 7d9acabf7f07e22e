`timescale 1ns/1fs

module detector_model #(
    parameter real RESET_DELAY = 0.15
) (
    input  logic ref_clk,
    input  logic div,
    input  logic loop_en,
    input  logic cal_up,
    input  logic cal_dn,
    output logic up,
    output logic dn,
    output logic up_int,
    output logic dn_int
);

    // tri-state detector, held in reset while the loop is open
    logic up_flag, dn_flag, clear;

    always @(posedge ref_clk or posedge clear or negedge loop_en)
        if (clear || !loop_en) up_flag <= 1'b0;
        else up_flag <= 1'b1;

    always @(posedge div or posedge clear or negedge loop_en)
        if (clear || !loop_en) dn_flag <= 1'b0;
        else dn_flag <= 1'b1;

    always @(up_flag or dn_flag)
        clear <= #(RESET_DELAY) up_flag && dn_flag;

    initial begin
        up_flag = 1'b0;
        dn_flag = 1'b0;
        clear = 1'b0;
    end

    assign up = loop_en ? up_flag : (cal_up && !cal_dn);
    assign dn = loop_en ? dn_flag : (cal_dn && !cal_up);
    assign up_int = loop_en && up_flag;
    assign dn_int = loop_en && dn_flag;

endmodule


module bias_model (
    output real pump_ready,
    output real reference_ready
);

    // start-up of the bias and of R_P's reference from a supply ramp at power_on, scaled in time by stretch
    localparam int POINTS = 40;
    real ready_time [0:POINTS-1];
    real ready_pump [0:POINTS-1];
    real ready_reference [0:POINTS-1];
    real stretch;
    real power_on;

    initial begin
        stretch = 1.0;
        power_on = 0.0;
        pump_ready = 0.0;
        reference_ready = 0.0;
    end

    function automatic real lookup(input real moment, input int which);
        real fraction;
        if (moment <= ready_time[0])
            return which == 0 ? ready_pump[0] : ready_reference[0];
        for (int index = 1; index < POINTS; index++)
            if (moment < ready_time[index]) begin
                fraction = (moment - ready_time[index-1]) / (ready_time[index] - ready_time[index-1]);
                if (which == 0)
                    return ready_pump[index-1] + fraction * (ready_pump[index] - ready_pump[index-1]);
                return ready_reference[index-1] + fraction * (ready_reference[index] - ready_reference[index-1]);
            end
        return 1.0;
    endfunction

    always #(10.0) begin
        pump_ready = lookup(($realtime - power_on) / stretch, 0);
        reference_ready = lookup(($realtime - power_on) / stretch, 1);
    end

endmodule


module pump_model (
    input  logic       up,
    input  logic       dn,
    input  logic       up_int,
    input  logic       dn_int,
    input  logic [3:0] code,
    input  real        vpf,
    input  real        vint,
    input  real        ready,
    output real        current_prop,
    output real        current_int
);

    // currents sourced (UP) and sunk (DN) against output voltage, on one grid
    localparam int POINTS = 64;
    int points;
    real grid_step;
    real prop_up [0:15][0:POINTS-1];
    real prop_dn [0:15][0:POINTS-1];
    real int_up [0:POINTS-1];
    real int_dn [0:POINTS-1];

    real rest;
    real min_ratio;
    logic watch;

    initial begin
        current_prop = 0.0;
        current_int = 0.0;
        min_ratio = 1.0;
        watch = 1'b0;
    end

    function automatic real table_prop(input int which, input int index, input int position);
        return which == 0 ? prop_up[index][position] : prop_dn[index][position];
    endfunction

    function automatic real interpolate(input int which, input int index, input real voltage);
        real place, fraction, low, high;
        int position;
        place = voltage / grid_step;
        if (place <= 0.0) place = 0.0;
        if (place >= points - 1) place = points - 1 - 1.0e-9;
        position = int'($floor(place));
        fraction = place - position;
        if (which < 2) begin
            low = table_prop(which, index, position);
            high = table_prop(which, index, position + 1);
        end else if (which == 2) begin
            low = int_up[position];
            high = int_up[position + 1];
        end else begin
            low = int_dn[position];
            high = int_dn[position + 1];
        end
        return low + fraction * (high - low);
    endfunction

    always @(up or dn or up_int or dn_int or code or vpf or vint or ready) begin
        real source, sink;
        source = up ? interpolate(0, code, vpf) : 0.0;
        sink = dn ? interpolate(1, code, vpf) : 0.0;
        current_prop = ready * (source - sink);
        current_int = ready * ((up_int ? interpolate(2, 0, vint) : 0.0) - (dn_int ? interpolate(3, 0, vint) : 0.0));

        // lowest current against the current at rest, while watched
        if (watch && up != dn) begin
            real ratio;
            ratio = up ? source / interpolate(0, code, rest) : sink / interpolate(1, code, rest);
            if (ratio < min_ratio) min_ratio = ratio;
        end
    end

endmodule
