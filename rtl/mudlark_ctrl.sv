// mudlark_ctrl: the logic of mudlark-phase (the architecture, sections 3 and 4), on the
// reference clock, with a small domain on fb.  Blocks, one a file:
//   reset_sync   the reference domain's reset (asserted at once, released on ref_clk)
//   cdc_sync     two-flop synchronisers (en; the fb count on ref rising and on ref falling;
//                ref_lost)
//   mudlark_regs the APB-style register block
//   mudlark_seq  the sequencer: start-up, band search, frequency step, divider restart,
//                gears, restarts, oe
//   freq_calc    the frequency step's arithmetic (inside mudlark_seq)
//   lock_detect  lock and loss-of-lock tests
//   fb_monitor   the fb domain: fb edge counter (Gray), reference-loss detector
//   dlf          the loop filter (two gears, preset), unchanged
// The loop runs while the en pin (synchronised) and the enable bit are both high.  oe, lock and
// lol also follow the fb domain's ref_lost at once, since the reference domain stops with the
// reference.  The analog top's pins are CMOS at VDD.  The register map is in doc/logic.md.
`timescale 1ps / 1fs
module mudlark_ctrl (
    input  logic        ref_clk,     // 25 MHz reference, before and while the PLL runs
    input  logic        rst_n,       // asynchronous reset, active low
    input  logic        en,          // enable pin: high starts OFF -> BIAS -> ... -> TRACK
    // register port, APB-style, clocked by ref_clk
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,       // byte address of a 32-bit register
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,     // a refused write (m, n out of range) answers with it
    // from the analog top
    input  logic        fb,          // divider output
    input  logic        early,       // BBPD decision, 1: fb before ref (DCO fast)
    input  logic [9:0]  count,       // cycle counter, read after cnt_gate falls
    // to the analog top
    output logic        bias_en,
    output logic        fast,
    output logic        dco_en,
    output logic [3:0]  band,
    output logic [11:0] fine,
    output logic [3:0]  d,           // m = 16 + d
    output logic [2:0]  n,
    output logic        frac_en,
    output logic        div_rst_n,
    output logic        cnt_gate,
    output logic        cnt_clear,
    output logic        oe,
    // status pins (also in the status register)
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);
    // The search code at reset: the fine code about 2 % in frequency above the fine range's
    // bottom (the design review, second turn, case 1; its derivation in doc/logic.md).
    localparam logic [11:0] SEARCH_CODE_RST = 12'd456;

    // ---- reference domain: reset, enable ----
    logic rst_ref_n, en_s;
    reset_sync u_rst (.clk(ref_clk), .arst_n(rst_n), .rst_n(rst_ref_n));
    cdc_sync #(.W(1)) u_en (.clk(ref_clk), .rst_n(rst_ref_n), .d(en), .q(en_s));

    // ---- registers ----
    logic        enable, ovr, start_track, frac_reg, div_wr;
    logic [4:0]  m_reg;
    logic [2:0]  n_reg;
    logic [3:0]  kp_acq, ki_acq, kp_trk, ki_trk, win_search, man_band;
    logic [11:0] search_code, gain_nom, man_fine;
    logic [5:0]  lock_window;
    logic [4:0]  run_acq, run_trk, acq_limit;
    logic [7:0]  rail_margin;
    logic        lock_q, lol_q, cal_fail_q, oe_q, gear, ref_lost_fb, ref_lost_s, ref_ack;
    logic [3:0]  state;
    logic [9:0]  last_count;
    logic [1:0]  band_moves, retries;
    mudlark_regs #(.SEARCH_CODE_RST(SEARCH_CODE_RST)) u_regs (
        .clk(ref_clk), .rst_n(rst_ref_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .pready, .pslverr, .enable, .ovr, .start_track, .m(m_reg), .n(n_reg), .frac(frac_reg),
        .div_wr, .kp_acq, .ki_acq, .kp_trk, .ki_trk, .win_search, .search_code, .gain_nom,
        .lock_window, .run_acq, .run_trk, .rail_margin, .acq_limit, .man_band, .man_fine,
        .lock, .lol, .cal_fail, .ref_lost(ref_lost_s), .gear, .band, .fine, .state, .last_count,
        .band_moves, .retries
    );

    // ---- fb domain and its synchronisers ----
    logic [2:0] ref_gray;           // reference edges, Gray code, for the reference-loss detector
    logic [2:0] ref_bin;
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            ref_bin  <= '0;
            ref_gray <= '0;
        end else begin
            ref_bin  <= ref_bin + 3'd1;
            ref_gray <= (ref_bin + 3'd1) ^ ((ref_bin + 3'd1) >> 1);
        end

    logic [7:0] fb_gray, gray_r, gray_f, fb_count_r, fb_count_f;
    fb_monitor u_fb (
        .fb, .div_rst_n, .dco_en, .ref_gray, .ref_ack, .fb_gray, .ref_lost(ref_lost_fb)
    );
    // band search: sampled on ref rising (the edges the divider is released and read on)
    cdc_sync #(.W(8)) u_cnt_r (.clk(ref_clk), .rst_n(rst_ref_n), .d(fb_gray), .q(gray_r));
    // lock detect: sampled on ref falling (second review, case 5)
    cdc_sync #(.W(8), .NEG(1'b1)) u_cnt_f (.clk(ref_clk), .rst_n(rst_ref_n), .d(fb_gray),
                                           .q(gray_f));
    cdc_sync #(.W(1)) u_rl (.clk(ref_clk), .rst_n(rst_ref_n), .d(ref_lost_fb), .q(ref_lost_s));

    function automatic logic [7:0] gray2bin(input logic [7:0] g);
        logic [7:0] b;
        b[7] = g[7];
        for (int i = 6; i >= 0; i--) b[i] = b[i + 1] ^ g[i];
        return b;
    endfunction
    assign fb_count_r = gray2bin(gray_r);
    assign fb_count_f = gray2bin(gray_f);

    // ---- sequencer, lock detector, loop filter ----
    logic        run, preset, ld_run, ld_gear, lk_pass, lk_fail, lk_rail, frac_act;
    logic [11:0] preset_fine;
    logic [3:0]  kp_use, ki_use;
    logic [4:0]  m_act;
    logic [2:0]  n_act;
    assign run = en_s & enable;

    mudlark_seq #(.SEARCH_CODE_RST(SEARCH_CODE_RST)) u_seq (
        .clk(ref_clk), .rst_n(rst_ref_n), .run, .ovr, .start_track, .man_band, .man_fine,
        .div_wr, .m_reg, .n_reg, .frac_reg, .win_search, .search_code, .gain_nom,
        .margin(rail_margin), .acq_limit, .kp_acq, .ki_acq, .kp_trk, .ki_trk, .fb_count_r, .count, .fine, .lk_pass, .lk_fail,
        .lk_rail, .ref_lost(ref_lost_s), .ref_ack, .bias_en, .fast, .dco_en, .band, .div_rst_n,
        .cnt_gate, .cnt_clear, .oe(oe_q), .lock(lock_q), .lol(lol_q), .cal_fail(cal_fail_q),
        .m_act, .n_act, .frac_act, .preset, .preset_fine, .gear, .kp_use, .ki_use, .ld_run, .ld_gear, .state, .last_count,
        .band_moves, .retries
    );

    lock_detect u_lock (
        .clk(ref_clk), .rst_n(rst_ref_n), .run(ld_run), .gear(ld_gear), .early, .fine,
        .fb_count(fb_count_f), .window(lock_window), .run_acq, .run_trk, .margin(rail_margin),
        .pass(lk_pass), .fail(lk_fail), .rail_hold(lk_rail)
    );

    logic dlf_dn, dlf_track;
    dlf u_dlf (
        .clk(ref_clk), .rst_n(rst_ref_n), .early, .gear, .preset,
        .start_track(ovr & start_track), .preset_fine, .kp_acq(kp_use), .ki_acq(ki_use), .kp_trk,
        .ki_trk,
        .fine, .dn(dlf_dn), .track(dlf_track)
    );

    // ---- pins ----
    assign d        = 4'(m_act - 5'd16);
    assign n        = frac_act ? n_act : 3'd0;     // integer mode: n = 0 at the divider
    assign frac_en  = frac_act;                    // 0 holds the pointer
    assign oe       = oe_q & ~ref_lost_fb;
    assign lock     = lock_q & ~ref_lost_fb;
    assign lol      = lol_q | ref_lost_fb;
    assign cal_fail = cal_fail_q;
endmodule
