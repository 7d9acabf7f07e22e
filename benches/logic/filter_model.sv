`timescale 1ns/1fs

module filter_model #(
    parameter real STEP = 0.1
) (
    input  real  current_prop,
    input  real  current_int,
    input  logic pre_lo,
    input  logic pre_mid,
    input  logic pre_hi,
    input  real  reference_ready,
    output real  vint,
    output real  vpf,
    output real  vprop
);

    // C_I on vint with the preset ladder, R_P || C_P from vpf to the reference, R_3 and C_3 to vprop
    real c_int, r_prop, c_prop, r_third, c_third;
    real v_lo, v_mid, v_hi, v_ref, r_preset;
    real r_scale, c_scale;

    real across;
    real vref;
    real last;
    real held_prop, held_int;

    initial begin
        r_scale = 1.0;
        c_scale = 1.0;
        restart();
    end

    task automatic restart();
        vint = 0.0;
        vprop = 0.0;
        across = 0.0;
        vref = 0.0;
        vpf = 0.0;
        last = $realtime;
        held_prop = 0.0;
        held_int = 0.0;
    endtask

    // forward Euler in steps of at most STEP, far below the shortest time constant (R_3 with C_3 and C_P)
    task automatic advance(input real moment);
        real span, width, tap, into_int, rp, cp, c3, ci;
        rp = r_prop * r_scale;
        cp = c_prop * c_scale;
        c3 = c_third * c_scale;
        ci = c_int * c_scale;
        while (moment - last > 1.0e-6) begin
            width = moment - last > STEP ? STEP : moment - last;
            span = width * 1.0e-9;
            into_int = held_int;
            if (pre_lo || pre_mid || pre_hi) begin
                tap = pre_hi ? v_hi : (pre_mid ? v_mid : v_lo);
                into_int += (tap - vint) / r_preset;
            end
            vint += into_int * span / ci;
            vpf = vref + across;
            across += (held_prop - across / rp - (vpf - vprop) / r_third) * span / cp;
            vprop += (vpf - vprop) / r_third * span / c3;
            last += width;
        end
        last = moment;
        vref = v_ref * reference_ready;
        vpf = vref + across;
    endtask

    always @(current_prop or current_int or pre_lo or pre_mid or pre_hi) begin
        advance($realtime);
        held_prop = current_prop;
        held_int = current_int;
    end

    always #(STEP) advance($realtime);

endmodule
