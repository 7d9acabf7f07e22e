`timescale 1ns/1fs

module ring_model #(
    parameter real STEP = 0.1
) (
    input  real        vint,
    input  real        vprop,
    input  logic [3:0] band,
    output logic       fvco
);

    // each band is a quadratic in vint about the middle tap, straight beyond its end points,
    // plus K_P times the offset of vprop from its rest value
    real centre;
    real reach_low;
    real reach_high;
    real vprop_rest;
    real coefficient_a [0:15];
    real coefficient_b [0:15];
    real coefficient_c [0:15];
    real gain_prop [0:15];
    real scale [0:15];
    real scale_all;
    logic running;

    real phase;
    real next_edge;
    real frequency;

    initial begin
        scale_all = 1.0;
        running = 1'b1;
        for (int index = 0; index < 16; index++)
            scale[index] = 1.0;
        restart();
    end

    function automatic real band_frequency(input int code, input real control, input real proportional);
        real offset, clipped, value;
        offset = control - centre;
        clipped = offset < reach_low ? reach_low : (offset > reach_high ? reach_high : offset);
        value = coefficient_a[code] + coefficient_b[code] * clipped + coefficient_c[code] * clipped * clipped;
        value += (coefficient_b[code] + 2.0 * coefficient_c[code] * clipped) * (offset - clipped);
        value += gain_prop[code] * (proportional - vprop_rest);
        value *= scale[code] * scale_all;
        return value > 1.0e6 ? value : 1.0e6;
    endfunction

    task automatic restart();
        phase = 0.0;
        next_edge = 0.5;
        fvco = 1'b0;
    endtask

    // phase advances at the frequency of the step's start, and each half cycle is placed in time by interpolation
    always #(STEP) if (running) begin
        real later;
        frequency = band_frequency(band, vint, vprop);
        later = phase + frequency * STEP * 1.0e-9;
        while (next_edge <= later) begin
            fvco <= #((next_edge - phase) / frequency * 1.0e9) ((int'(next_edge * 2.0) % 2) == 0);
            next_edge += 0.5;
        end
        phase = later;
    end

endmodule
