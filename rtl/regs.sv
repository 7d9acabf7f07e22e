module regs (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic       enable,
    output logic       frac_en,
    output logic       preset,
    output logic       start,
    output logic       start_pulse,
    output logic [3:0] n,
    output logic [6:0] f,
    output logic [3:0] band,
    output logic [3:0] ip,

    input  logic       band_load,
    input  logic [3:0] band_value,
    input  logic       ip_load,
    input  logic [3:0] ip_value,
    input  logic       busy,

    input  logic       locked,
    input  logic       lol,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic [9:0] count
);

    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_NINT   = 4'd1;
    localparam logic [3:0] ADDR_FRAC   = 4'd2;
    localparam logic [3:0] ADDR_BAND   = 4'd3;
    localparam logic [3:0] ADDR_IP     = 4'd4;
    localparam logic [3:0] ADDR_STATUS = 4'd5;
    localparam logic [3:0] ADDR_COUNT0 = 4'd6;
    localparam logic [3:0] ADDR_COUNT1 = 4'd7;

    logic bad_word;
    logic owned;
    logic [3:0] n_next;
    logic [6:0] f_next;
    logic ratio_ok;
    logic stops;
    logic refused;
    logic start_write;

    // From start to release the words belong to the sequence. A CTRL write that clears
    // enable or start is still taken, so a sequence can always be stopped.
    assign owned = busy || start_pulse;
    assign stops = !reg_wdata[0] || !reg_wdata[3];

    // N and F as they would stand after this write; F > 0 is refused with N = 8 whatever
    // frac_en, so the order of the writes does not matter
    assign n_next = reg_addr == ADDR_NINT ? reg_wdata[3:0] : n;
    assign f_next = reg_addr == ADDR_FRAC ? reg_wdata[6:0] : f;
    assign ratio_ok = !(n_next == 4'd8 && f_next != 7'd0);

    always_comb begin
        case (reg_addr)
            ADDR_CTRL: refused = (owned && !stops) || (reg_wdata[3] && !ratio_ok);
            ADDR_NINT: refused = owned || reg_wdata < 8'd6 || reg_wdata > 8'd8 || !ratio_ok;
            ADDR_FRAC: refused = owned || reg_wdata > 8'd126 || !ratio_ok;
            ADDR_BAND: refused = owned || reg_wdata > 8'd15;
            ADDR_IP: refused = owned || reg_wdata > 8'd15 || reg_wdata == 8'd0;
            default: refused = 1'b0;
        endcase
    end

    assign start_write = reg_we && reg_addr == ADDR_CTRL && reg_wdata[3] && !refused;

    // write port
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            frac_en <= 1'b0;
            preset <= 1'b0;
            start <= 1'b0;
            n <= 4'd7;
            f <= 7'd0;
            band <= 4'd8;
            ip <= 4'd5;
        end else begin
            if (reg_we && !refused) begin
                case (reg_addr)
                    ADDR_CTRL: {start, preset, frac_en, enable} <= reg_wdata[3:0];
                    ADDR_NINT: n <= reg_wdata[3:0];
                    ADDR_FRAC: f <= reg_wdata[6:0];
                    ADDR_BAND: band <= reg_wdata[3:0];
                    ADDR_IP:   ip <= reg_wdata[3:0];
                    default: ;
                endcase
            end
            if (band_load)
                band <= band_value;
            if (ip_load)
                ip <= ip_value;
        end
    end

    // refused words, kept until the next start
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            bad_word <= 1'b0;
        else if (start_write)
            bad_word <= 1'b0;
        else if (reg_we && refused)
            bad_word <= 1'b1;
    end

    // start strobe
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            start_pulse <= 1'b0;
        else
            start_pulse <= start_write;
    end

    // read-back
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {4'd0, start, preset, frac_en, enable};
            ADDR_NINT:   reg_rdata = {4'd0, n};
            ADDR_FRAC:   reg_rdata = {1'b0, f};
            ADDR_BAND:   reg_rdata = {4'd0, band};
            ADDR_IP:     reg_rdata = {4'd0, ip};
            ADDR_STATUS: reg_rdata = {3'd0, bad_word, cal_fail, cal_done, lol, locked};
            ADDR_COUNT0: reg_rdata = count[7:0];
            ADDR_COUNT1: reg_rdata = {6'd0, count[9:8]};
            default:     reg_rdata = 8'd0;
        endcase
    end

endmodule
