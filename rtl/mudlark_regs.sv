// mudlark_regs: the register block of mudlark_ctrl (the architecture, section 3), an APB-style
// port on the reference clock.  pready is always 1 (no wait state); a write takes effect in the
// access phase (psel & penable & pwrite).  prdata is the addressed register in any cycle with
// psel, else 0.  A refused write is ignored: the register keeps its value, the error bit in
// STATUS is set and pslverr answers that access.  The register map is in doc/logic.md.
//
//   0x00 CTRL    [0] enable (1)  [1] ovr, manual band/fine (0)  [2] start_track (0)
//   0x04 DIV     [4:0] m (24)  [10:8] n (0)  [12] frac, 1 fractional (1)
//                refused: m outside 16..24, or m = 24 with n != 0
//   0x08 GAIN    dlf exponents, 2^e/64 LSB: [3:0] kp_acq (13: 128 LSB)  [7:4] ki_acq (9: 8 LSB)
//                [11:8] kp_trk (8: 4 LSB)  [15:12] ki_trk (3: 1/8 LSB); refused: an exponent > 15
//                cannot be written (4 bits), so never.  Reset values for a DCO of 23-27 kHz per
//                LSB near 600 MHz (doc/logic.md: KP_acq above the frequency step's residual,
//                KP_trk the power of two nearest 80 kHz, KI = KP/16 and KP/32)
//   0x0C SEARCH  [3:0] W, band-search window in reference cycles (8; 0 refused)
//                [27:16] search code (456)
//   0x10 FSTEP   [11:0] nominal DCO gain for the frequency step, fine LSB per count of the
//                cycle counter, unsigned 8.4 fixed point (1068: 66.75; 0 refused)
//   0x14 LOCK    [5:0] window (32; under 8 refused)  [12:8] run limit, acquisition (6)
//                [20:16] run limit, tracking (20) (0 refused)  [31:24] rail margin, LSB (32)
//   0x18 ACQ     [4:0] acquisition limit, in 32-cycle units (8; 0 refused)
//   0x1C MAN     [3:0] manual band (8)  [27:16] manual fine code (2048)
//   0x20 STATUS  read: [0] lock [1] lol [2] cal_fail [3] err [7:4] band [19:8] fine
//                [23:20] state [24] ref_lost [25] tracking gear; write 1 to [3] clears err
//   0x24 CAL     read only: [9:0] last count of the cycle counter [13:12] band moves of this
//                calibration [17:16] failed acquisitions since the last lock
//   any other address, and a write to CAL: refused.
`timescale 1ps / 1fs
module mudlark_regs #(
    parameter logic [11:0] SEARCH_CODE_RST = 12'd456   // search code at reset (doc/logic.md)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // configuration to the logic
    output logic        enable,
    output logic        ovr,
    output logic        start_track,
    output logic [4:0]  m,
    output logic [2:0]  n,
    output logic        frac,
    output logic        div_wr,       // pulse: an accepted write changed m, n or frac
    output logic [3:0]  kp_acq,
    output logic [3:0]  ki_acq,
    output logic [3:0]  kp_trk,
    output logic [3:0]  ki_trk,
    output logic [3:0]  win_search,
    output logic [11:0] search_code,
    output logic [11:0] gain_nom,
    output logic [5:0]  lock_window,
    output logic [4:0]  run_acq,
    output logic [4:0]  run_trk,
    output logic [7:0]  rail_margin,
    output logic [4:0]  acq_limit,
    output logic [3:0]  man_band,
    output logic [11:0] man_fine,
    // status from the logic
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic        gear,
    input  logic [3:0]  band,
    input  logic [11:0] fine,
    input  logic [3:0]  state,
    input  logic [9:0]  last_count,
    input  logic [1:0]  band_moves,
    input  logic [1:0]  retries
);
    localparam logic [7:0] A_CTRL = 8'h00, A_DIV = 8'h04, A_GAIN = 8'h08, A_SEARCH = 8'h0C,
                           A_FSTEP = 8'h10, A_LOCK = 8'h14, A_ACQ = 8'h18, A_MAN = 8'h1C,
                           A_STATUS = 8'h20, A_CAL = 8'h24;

    logic err;
    logic wr;
    logic refused;
    assign wr     = psel & penable & pwrite;
    assign pready = 1'b1;

    // Fields of the word being written.
    logic [4:0] w_m, w_run_acq, w_run_trk, w_acq;
    logic [2:0] w_n;
    logic [3:0] w_win;
    logic [5:0] w_window;
    logic [11:0] w_gain;
    assign w_m       = pwdata[4:0];
    assign w_n       = pwdata[10:8];
    assign w_win     = pwdata[3:0];
    assign w_gain    = pwdata[11:0];
    assign w_window  = pwdata[5:0];
    assign w_run_acq = pwdata[12:8];
    assign w_run_trk = pwdata[20:16];
    assign w_acq     = pwdata[4:0];

    always_comb begin
        case (paddr)
            A_CTRL, A_GAIN, A_MAN, A_STATUS: refused = 1'b0;
            A_DIV:    refused = (w_m < 5'd16) || (w_m > 5'd24) || (w_m == 5'd24 && w_n != 3'd0);
            A_SEARCH: refused = (w_win == 4'd0);
            A_FSTEP:  refused = (w_gain == 12'd0);
            A_LOCK:   refused = (w_window < 6'd8) || (w_run_acq == 5'd0) || (w_run_trk == 5'd0);
            A_ACQ:    refused = (w_acq == 5'd0);
            default:  refused = 1'b1;                  // CAL (read only) and unmapped addresses
        endcase
    end
    assign pslverr = wr & refused;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable      <= 1'b1;
            ovr         <= 1'b0;
            start_track <= 1'b0;
            m           <= 5'd24;
            n           <= 3'd0;
            frac        <= 1'b1;
            div_wr      <= 1'b0;
            kp_acq      <= 4'd13;
            ki_acq      <= 4'd9;
            kp_trk      <= 4'd8;
            ki_trk      <= 4'd3;
            win_search  <= 4'd8;
            search_code <= SEARCH_CODE_RST;
            gain_nom    <= 12'd1068;
            lock_window <= 6'd32;
            run_acq     <= 5'd6;
            run_trk     <= 5'd20;
            rail_margin <= 8'd32;
            acq_limit   <= 5'd8;
            man_band    <= 4'd8;
            man_fine    <= 12'd2048;
            err         <= 1'b0;
        end else begin
            div_wr <= 1'b0;
            if (wr && refused) begin
                err <= 1'b1;
            end else if (wr) begin
                case (paddr)
                    A_CTRL: {start_track, ovr, enable} <= pwdata[2:0];
                    A_DIV: begin
                        m      <= w_m;
                        n      <= w_n;
                        frac   <= pwdata[12];
                        div_wr <= (w_m != m) || (w_n != n) || (pwdata[12] != frac);
                    end
                    A_GAIN:   {ki_trk, kp_trk, ki_acq, kp_acq} <= pwdata[15:0];
                    A_SEARCH: begin
                        win_search  <= pwdata[3:0];
                        search_code <= pwdata[27:16];
                    end
                    A_FSTEP:  gain_nom <= pwdata[11:0];
                    A_LOCK: begin
                        lock_window <= pwdata[5:0];
                        run_acq     <= pwdata[12:8];
                        run_trk     <= pwdata[20:16];
                        rail_margin <= pwdata[31:24];
                    end
                    A_ACQ: acq_limit <= pwdata[4:0];
                    A_MAN: begin
                        man_band <= pwdata[3:0];
                        man_fine <= pwdata[27:16];
                    end
                    A_STATUS: if (pwdata[3]) err <= 1'b0;
                    default: ;
                endcase
            end
        end

    always_comb begin
        prdata = '0;
        if (psel) begin
            case (paddr)
                A_CTRL:   prdata[2:0] = {start_track, ovr, enable};
                A_DIV:    begin prdata[4:0] = m; prdata[10:8] = n; prdata[12] = frac; end
                A_GAIN:   prdata[15:0] = {ki_trk, kp_trk, ki_acq, kp_acq};
                A_SEARCH: begin prdata[3:0] = win_search; prdata[27:16] = search_code; end
                A_FSTEP:  prdata[11:0] = gain_nom;
                A_LOCK:   begin
                    prdata[5:0]   = lock_window;
                    prdata[12:8]  = run_acq;
                    prdata[20:16] = run_trk;
                    prdata[31:24] = rail_margin;
                end
                A_ACQ:    prdata[4:0] = acq_limit;
                A_MAN:    begin prdata[3:0] = man_band; prdata[27:16] = man_fine; end
                A_STATUS: prdata[25:0] = {gear, ref_lost, state, fine, band, err, cal_fail, lol, lock};
                A_CAL:    begin prdata[9:0] = last_count; prdata[13:12] = band_moves;
                                prdata[17:16] = retries; end
                default:  prdata = '0;
            endcase
        end
    end
endmodule
