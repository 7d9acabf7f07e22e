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
    // 2 pi 0.509 MHz x (N + F/127) x 1.28 us. GAIN_TARGET is CAL_CODE times it,
    // in units of 1/2048 and per unit of 127 N + F, so the new code is
    // GAIN_TARGET (127 N + F) / (2048 difference).
    // The crossover is set to 0.509 MHz, not 0.6 MHz, because the calibration
    // reads K_P low. It lies in the middle of the range that keeps the loop
    // model's calibrated loops within their bandwidth and margin limits.
    localparam int CAL_CODE = 5;
    localparam int GAIN_TARGET = 330;
    localparam int GAIN_BITS = 9;

    // The scaling tries every code up to 17 whatever the difference, so SCALE
    // always takes CODE_STEPS + 3 cycles.
    localparam int CODE_STEPS = 17;

    // PRESET cycles (timer values, counting down) that build the targets
    localparam int STEP_RATIO = PRESET_HOLD - 1;
    localparam int STEP_FRACTION = PRESET_HOLD - 2;
    localparam int STEP_PRODUCT = PRESET_HOLD - 3;
    localparam int STEP_SEARCH = STEP_PRODUCT - GAIN_BITS;

    typedef enum logic [3:0] {
        BIAS, IDLE, PRESET, SEARCH, GAIN_UP, GAIN_DOWN, SCALE, RELEASE, CLOSED, FAILED
    } state_t;

    state_t state;
    logic [8:0] timer;
    logic go;
    logic running;

    // Every state from PRESET to RELEASE belongs to a start, and so does a start that waits for
    // the bias. The register block refuses words over all of them.
    assign go = enable && start;
    assign running = state == PRESET || state == SEARCH || state == GAIN_UP || state == GAIN_DOWN
                     || state == SCALE || state == RELEASE;
    assign busy = running || (go && (state == BIAS || state == IDLE));

    // targets, registered in PRESET; counts are scaled by 127 D so that both are whole numbers
    logic [10:0] ratio_127;
    logic [19:0] search_target;
    logic [19:0] gain_numerator;
    logic [3:0] product_bit;
    logic [GAIN_BITS-1:0] gain_target_bits;

    assign gain_target_bits = GAIN_BITS'(GAIN_TARGET);

    // search pipeline: scale the count, subtract both ways, then decide
    logic [1:0] stage;
    logic [19:0] scaled;
    logic [20:0] deficit;
    logic [19:0] excess;
    logic slow;
    logic [19:0] search_error;
    logic closer;


    // band search state
    logic [3:0] found;
    logic [3:0] trial;
    logic [1:0] bit_index;
    logic last_check;
    logic [3:0] best_band;
    logic [19:0] best_error;
    logic [3:0] found_next;
    logic [3:0] closest_band;

    assign slow = !deficit[20];
    assign search_error = slow ? deficit[19:0] : excess;
    assign closer = search_error < best_error;
    assign found_next = slow ? trial : found;
    assign closest_band = closer ? trial : best_band;

    // gain state
    logic [1:0] windows_left;
    logic [10:0] gain_sum;
    logic [10:0] count_up;
    logic signed [11:0] difference;
    logic [22:0] step;
    logic [22:0] accumulated;
    logic [4:0] code;
    logic [4:0] code_step;
    logic [1:0] scale_stage;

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
            ratio_127 <= 11'd0;
            search_target <= 20'd0;
            gain_numerator <= 20'd0;
            product_bit <= 4'd0;
            stage <= 2'd0;
            scaled <= 20'd0;
            deficit <= 21'd0;
            excess <= 20'd0;
            found <= 4'd0;
            trial <= 4'd0;
            bit_index <= 2'd0;
            last_check <= 1'b0;
            best_band <= 4'd0;
            best_error <= 20'd0;
            windows_left <= 2'd0;
            gain_sum <= 11'd0;
            count_up <= 11'd0;
            difference <= 12'sd0;
            step <= 23'd0;
            accumulated <= 23'd0;
            code <= 5'd0;
            code_step <= 5'd0;
            scale_stage <= 2'd0;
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

            // clearing start stops a sequence as clearing enable does, because the register
            // block takes such a CTRL write at any time
            end else if (!enable || (running && !start)) begin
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
                    // while the preset settles: 127 N, plus F, then the gain numerator bit by
                    // bit, then the search target; the search starts from band 8
                    PRESET: begin
                        if (timer == 9'(STEP_RATIO))
                            ratio_127 <= {n, 7'd0} - {7'd0, n};
                        if (timer == 9'(STEP_FRACTION) && frac_en)
                            ratio_127 <= ratio_127 + {4'd0, f};
                        if (timer == 9'(STEP_FRACTION)) begin
                            gain_numerator <= 20'd0;
                            product_bit <= 4'(GAIN_BITS - 1);
                        end
                        if (timer <= 9'(STEP_PRODUCT) && timer > 9'(STEP_SEARCH)) begin
                            gain_numerator <= (gain_numerator << 1)
                                              + (gain_target_bits[product_bit] ? {9'd0, ratio_127} : 20'd0);
                            product_bit <= product_bit - 4'd1;
                        end
                        if (timer == 9'(STEP_SEARCH))
                            search_target <= 20'(ratio_127) * 20'(SEARCH_WINDOW);

                        if (timer != 9'd0)
                            timer <= timer - 9'd1;
                        else begin
                            state <= SEARCH;
                            timer <= 9'(BAND_SETTLE - 1);
                            window <= 8'(SEARCH_WINDOW);
                            stage <= 2'd0;
                            found <= 4'd0;
                            trial <= 4'd8;
                            bit_index <= 2'd3;
                            last_check <= 1'b0;
                            best_error <= '1;
                            band_load <= 1'b1;
                            band_value <= 4'd8;
                        end
                    end

                    // one window a band, binary from the top bit, keeping the closest band; each
                    // count is scaled, then compared with the target, then decided on
                    SEARCH: begin
                        if (stage == 2'd1) begin
                            stage <= 2'd2;
                            deficit <= {1'b0, search_target} - {1'b0, scaled};
                            excess <= scaled - search_target;
                        end else if (stage == 2'd2) begin
                            stage <= 2'd0;
                            timer <= 9'(BAND_SETTLE - 1);
                            if (closer) begin
                                best_error <= search_error;
                                best_band <= trial;
                            end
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
                                stage <= 2'd3;
                                band_load <= 1'b1;
                                band_value <= closest_band;
                            end
                        end else if (stage == 2'd3) begin
                            if ({4'd0, best_error} * 24'(BAND_WINDOW) <= {4'd0, search_target}) begin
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
                        end else if (timer != 9'd0)
                            timer <= timer - 9'd1;
                        else if (!measure)
                            measure <= 1'b1;
                        else if (count_valid) begin
                            measure <= 1'b0;
                            stage <= 2'd1;
                            scaled <= ((20'(count) * 20'(OPEN_RATIO)) << 7) - 20'(count) * 20'(OPEN_RATIO);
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
                                    scale_stage <= 2'd0;
                                end
                            end
                        end
                    end

                    // code = round(GAIN_TARGET (127 N + F) / (2048 difference)), one trial a cycle;
                    // a rounded 16 is taken as 15
                    SCALE: begin
                        if (scale_stage == 2'd0) begin
                            scale_stage <= 2'd1;
                            difference <= $signed({1'b0, count_up}) - $signed({1'b0, gain_sum});
                        end else if (scale_stage == 2'd1) begin
                            scale_stage <= 2'd2;
                            code <= 5'd0;
                            code_step <= 5'd0;
                            step <= 23'(difference) << 11;
                            accumulated <= 23'(difference) << 10;
                            if (difference[11] || difference == 12'sd0) begin
                                state <= FAILED;
                                cal_fail <= 1'b1;
                            end
                        end else if (code_step != 5'(CODE_STEPS)) begin
                            code_step <= code_step + 5'd1;

                            // accumulated stops once past the numerator, so it never wraps
                            if (accumulated <= {3'd0, gain_numerator}) begin
                                code <= code + 5'd1;
                                accumulated <= accumulated + step;
                            end
                        end else if (code == 5'd0 || code == 5'(CODE_STEPS)) begin
                            state <= FAILED;
                            cal_fail <= 1'b1;
                        end else begin
                            state <= RELEASE;
                            timer <= 9'(GAIN_SETTLE - 1);
                            ip_load <= 1'b1;
                            ip_value <= code == 5'd16 ? 4'd15 : code[3:0];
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
