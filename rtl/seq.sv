module seq #(
    parameter logic [3:0] OPEN_RATIO = 4'd4
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       frac_en,
    input  logic       preset,
    input  logic       start,
    input  logic       start_pulse,
    input  logic [3:0] n,
    input  logic [6:0] f,

    output logic       measure,
    output logic [7:0] window,
    input  logic [9:0] count,
    input  logic       count_valid,

    output logic       band_load,
    output logic [3:0] band_value,
    output logic       ip_load,
    output logic [3:0] ip_value,
    output logic       busy,

    output logic       loop_en,
    output logic       pre_mid,
    output logic       cal_up,
    output logic       cal_dn,
    output logic       mod_run,
    output logic       cal_done,
    output logic       cal_fail
);

    // timing in reference cycles
    localparam int BIAS_WAIT = 256;
    localparam int PRESET_HOLD = 32;
    localparam int MOD_LEAD = 8;
    localparam int BAND_SETTLE = 4;
    localparam int GAIN_SETTLE = 32;
    localparam int SEARCH_WINDOW = 64;
    localparam int GAIN_WINDOW = 128;
    localparam int GAIN_WINDOWS = 2;

    // band accepted within 1/BAND_WINDOW of the target count
    localparam int BAND_WINDOW = 16;

    // The gain is measured at CAL_CODE. The target count difference of UP
    // against DN over GAIN_WINDOWS x GAIN_WINDOW cycles at D = 4 is
    // 2 pi 0.56 MHz x (N + F/127) x 1.28 us. GAIN_TARGET is CAL_CODE times it,
    // in units of 1/2048 and per unit of 127 N + F, so the new code is
    // GAIN_TARGET (127 N + F) / (2048 difference).
    // The crossover is set to 0.56 MHz, not 0.6 MHz, because the calibration
    // reads K_P low. It lies inside the range that keeps the loop model's
    // calibrated loops within their bandwidth and margin limits.
    localparam int CAL_CODE = 5;
    localparam int GAIN_TARGET = 363;

    typedef enum logic [3:0] {
        BIAS, IDLE, PRESET, SEARCH, GAIN_UP, GAIN_DOWN, SCALE, RELEASE, CLOSED, FAILED
    } state_t;

    state_t state;
    logic [8:0] timer;
    logic go;

    assign go = enable && start;
    assign busy = state == SEARCH || state == GAIN_UP || state == GAIN_DOWN || state == SCALE;

    // targets, with the count scaled by 127 D so that both are whole numbers
    logic [10:0] ratio_127;
    logic [19:0] search_target;
    logic [19:0] search_scaled;
    logic [19:0] search_error;
    logic slow;
    logic [19:0] gain_numerator;

    assign ratio_127 = 11'd127 * {7'd0, n} + (frac_en ? {4'd0, f} : 11'd0);
    assign search_target = 20'(SEARCH_WINDOW) * {9'd0, ratio_127};
    assign search_scaled = 20'(127 * OPEN_RATIO) * {10'd0, count};
    assign slow = search_scaled <= search_target;
    assign search_error = slow ? search_target - search_scaled : search_scaled - search_target;
    assign gain_numerator = 20'(GAIN_TARGET) * {9'd0, ratio_127};

    // band search state
    logic [3:0] found;
    logic [3:0] trial;
    logic [1:0] bit_index;
    logic last_check;
    logic [3:0] best_band;
    logic [19:0] best_error;
    logic [3:0] found_next;
    logic [3:0] closest_band;
    logic [19:0] closest_error;
    logic band_fits;

    assign found_next = slow ? trial : found;
    assign closest_band = search_error < best_error ? trial : best_band;
    assign closest_error = search_error < best_error ? search_error : best_error;
    assign band_fits = {4'd0, closest_error} * 24'(BAND_WINDOW) <= {4'd0, search_target};

    // gain state
    logic [1:0] windows_left;
    logic [10:0] gain_sum;
    logic [10:0] count_up;
    logic signed [11:0] difference;
    logic [22:0] step;
    logic [22:0] accumulated;
    logic [4:0] code;
    logic primed;

    assign difference = $signed({1'b0, count_up}) - $signed({1'b0, gain_sum});

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= BIAS;
            timer <= 9'(BIAS_WAIT - 1);
            measure <= 1'b0;
            window <= 8'(SEARCH_WINDOW);
            band_load <= 1'b0;
            band_value <= 4'd0;
            ip_load <= 1'b0;
            ip_value <= 4'd0;
            loop_en <= 1'b0;
            pre_mid <= 1'b0;
            cal_up <= 1'b0;
            cal_dn <= 1'b0;
            mod_run <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            found <= 4'd0;
            trial <= 4'd0;
            bit_index <= 2'd0;
            last_check <= 1'b0;
            best_band <= 4'd0;
            best_error <= 20'd0;
            windows_left <= 2'd0;
            gain_sum <= 11'd0;
            count_up <= 11'd0;
            step <= 23'd0;
            accumulated <= 23'd0;
            code <= 5'd0;
            primed <= 1'b0;
        end else begin
            band_load <= 1'b0;
            ip_load <= 1'b0;

            if (state == BIAS) begin
                // a preset start needs no bias wait
                if (go && preset) begin
                    state <= RELEASE;
                    timer <= 9'(PRESET_HOLD - 1);
                end else if (timer == 9'd0)
                    state <= IDLE;
                else
                    timer <= timer - 9'd1;

            end else if (!enable) begin
                state <= IDLE;
                measure <= 1'b0;
                loop_en <= 1'b0;
                pre_mid <= 1'b0;
                cal_up <= 1'b0;
                cal_dn <= 1'b0;
                mod_run <= 1'b0;

            end else if (start_pulse || (state == IDLE && start)) begin
                if (preset)
                    state <= RELEASE;
                else
                    state <= PRESET;
                timer <= 9'(PRESET_HOLD - 1);
                measure <= 1'b0;
                loop_en <= 1'b0;

                // A preset start leaves C_I where it is, so a loop re-closed from stored
                // codes starts at its old lock voltage rather than pulling in from V_mid.
                pre_mid <= !preset;
                cal_up <= 1'b0;
                cal_dn <= 1'b0;
                mod_run <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;

            end else begin
                case (state)
                    // filter preset settles, then the search starts from band 8
                    PRESET: begin
                        if (timer != 9'd0)
                            timer <= timer - 9'd1;
                        else begin
                            state <= SEARCH;
                            timer <= 9'(BAND_SETTLE - 1);
                            window <= 8'(SEARCH_WINDOW);
                            found <= 4'd0;
                            trial <= 4'd8;
                            bit_index <= 2'd3;
                            last_check <= 1'b0;
                            best_error <= '1;
                            band_load <= 1'b1;
                            band_value <= 4'd8;
                        end
                    end

                    // one window a band, binary from the top bit, keeping the closest band
                    SEARCH: begin
                        if (timer != 9'd0)
                            timer <= timer - 9'd1;
                        else if (!measure)
                            measure <= 1'b1;
                        else if (count_valid) begin
                            measure <= 1'b0;
                            timer <= 9'(BAND_SETTLE - 1);
                            best_error <= closest_error;
                            best_band <= closest_band;
                            found <= found_next;

                            // band 0 is never a trial, so it is measured when band 1 is too fast
                            if (!last_check && bit_index != 2'd0) begin
                                bit_index <= bit_index - 2'd1;
                                trial <= found_next | (4'd1 << (bit_index - 2'd1));
                                band_load <= 1'b1;
                                band_value <= found_next | (4'd1 << (bit_index - 2'd1));
                            end else if (!last_check && found_next == 4'd0) begin
                                last_check <= 1'b1;
                                trial <= 4'd0;
                                band_load <= 1'b1;
                                band_value <= 4'd0;
                            end else begin
                                band_load <= 1'b1;
                                band_value <= closest_band;
                                if (band_fits) begin
                                    state <= GAIN_UP;
                                    timer <= 9'(GAIN_SETTLE - 1);
                                    window <= 8'(GAIN_WINDOW);
                                    windows_left <= 2'(GAIN_WINDOWS - 1);
                                    gain_sum <= 11'd0;
                                    ip_load <= 1'b1;
                                    ip_value <= 4'(CAL_CODE);
                                    cal_up <= 1'b1;
                                end else begin
                                    state <= FAILED;
                                    cal_fail <= 1'b1;
                                end
                            end
                        end
                    end

                    // proportional pump fully UP, then fully DN, each over two long windows
                    GAIN_UP, GAIN_DOWN: begin
                        if (timer != 9'd0)
                            timer <= timer - 9'd1;
                        else if (!measure)
                            measure <= 1'b1;
                        else if (count_valid) begin
                            if (windows_left != 2'd0) begin
                                windows_left <= windows_left - 2'd1;
                                gain_sum <= gain_sum + {1'b0, count};
                            end else begin
                                measure <= 1'b0;
                                timer <= 9'(GAIN_SETTLE - 1);
                                windows_left <= 2'(GAIN_WINDOWS - 1);
                                if (state == GAIN_UP) begin
                                    state <= GAIN_DOWN;
                                    count_up <= gain_sum + {1'b0, count};
                                    gain_sum <= 11'd0;
                                    cal_up <= 1'b0;
                                    cal_dn <= 1'b1;
                                end else begin
                                    state <= SCALE;
                                    gain_sum <= gain_sum + {1'b0, count};
                                    cal_dn <= 1'b0;
                                    code <= 5'd0;
                                    primed <= 1'b0;
                                end
                            end
                        end
                    end

                    // code = round(GAIN_TARGET (127 N + F) / (2048 difference)), one step a cycle
                    SCALE: begin
                        if (!primed) begin
                            primed <= 1'b1;
                            step <= 23'(difference) << 11;
                            accumulated <= 23'(difference) << 10;
                            if (difference <= 12'sd0) begin
                                state <= FAILED;
                                cal_fail <= 1'b1;
                            end
                        end else if (accumulated <= {3'd0, gain_numerator} && code != 5'd16) begin
                            code <= code + 5'd1;
                            accumulated <= accumulated + step;
                        end else if (code == 5'd0 || code == 5'd16) begin
                            state <= FAILED;
                            cal_fail <= 1'b1;
                        end else begin
                            state <= RELEASE;
                            timer <= 9'(GAIN_SETTLE - 1);
                            ip_load <= 1'b1;
                            ip_value <= code[3:0];
                            cal_done <= 1'b1;
                        end
                    end

                    // pumps off, modulator on MOD_LEAD cycles before the detector
                    RELEASE: begin
                        if (timer == 9'(MOD_LEAD))
                            mod_run <= 1'b1;
                        if (timer != 9'd0)
                            timer <= timer - 9'd1;
                        else begin
                            state <= CLOSED;
                            loop_en <= 1'b1;
                            pre_mid <= 1'b0;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
