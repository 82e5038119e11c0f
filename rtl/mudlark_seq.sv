// mudlark_seq: the sequencer of mudlark_ctrl (the architecture, section 4), on the reference
// clock.  It owns every control pin of the analog top except the fine code (the dlf's output,
// preset from here) and holds the band search (SAR) and the frequency step's counts.
//
//   OFF -> BIAS (bias_en, fast; 25 cycles) -> DCO (dco_en; 8 cycles, fast = 0 at its end)
//       -> SEARCH -> FREQ -> ARST (divider restart) -> ACQUIRE -> SHIFT -> TRACK;
//   FAIL;  STOP;  HOLD
//
// SEARCH: 4-bit SAR from band 8 at the search code.  A step sets the trial band with the
//   divider held (div_rst_n = 0), releases the divider on the next reference edge, and reads
//   the fb edge count sampled on the reference edge W cycles after the release (through the
//   rising-edge synchroniser, two cycles later): a count below W keeps the trial bit (the band
//   at the search code runs at or below the target).  W + 3 cycles a step.
// FREQ: a count is: code set (cnt_clear = 1), clear released, gate open for 16 reference
//   cycles, read one cycle after the gate falls, then the move (freq_calc): 20 cycles; the last
//   move waits 7 more for the divider when it uses the measured gain.  Two
//   counts; a final code inside the guard band goes to ARST; a saturation moves one band that
//   way and repeats FREQ from the search code (at most two band moves a calibration); at band
//   0 or 15, or with the moves spent, FAIL.  A retune (m, n or mode written while the loop
//   runs) enters FREQ at the present code; if its first move leaves the guard band the new
//   target is not inside this band's fine range, and the search starts instead.
// ARST: the divider is held one cycle and released on a reference edge (fb's first edge one
//   divider period later: the divider cell's reset state cancels its release latency); the dlf
//   stays preset until the first decision that compares a running fb (one cycle after the
//   release), then ACQUIRE.  With ovr and start_track, TRACK directly in the tracking gear.
// ACQUIRE: the dlf in the acquisition gear; the lock detector's acquisition test (run limit 6)
//   starts the gear shift (SHIFT).  The code held at a rail for 16 cycles means the target lies
//   beyond this band (the frequency step's last move extrapolated the measured gain too far):
//   one band that way and FREQ again, as a saturated frequency step does (a band move; at band 0
//   or 15, or with both moves spent, a failed acquisition).
// SHIFT: the gains step from the acquisition gear's exponents to the tracking gear's, given to
//   the dlf on its acquisition-gain inputs: every GEAR_STEP (5) cycles KP and KI each step one
//   exponent toward their tracking values while KP differs from its own; once KP is there, KI
//   takes its tracking value at the next step (KP 128 -> 4 LSB with KI 8 -> 1/4 LSB, then
//   KI 1/8 LSB: 6 steps, 31 cycles); then the dlf's tracking gear (gear = 1) and TRACK.  While
//   KP and KI step together, the loop keeps KP/KI = 16, so the integrator converges in about 16
//   cycles and follows each halving of KP; taken at once, the shift leaves it where the
//   acquisition gear's limit cycle happened to be, tens of LSB off, far outside the tracking
//   KP (doc/calc/gear_shift.py).  The lock qualification window (the tracking gear's rules: run
//   limit 20, windows back to back) starts with the shift and spans it; lock and oe rise at its
//   end if it passed (or at a later pass).  Three failed windows in a row in SHIFT are a failed
//   acquisition.  No pass within acq_limit x 32 cycles, or the code at a rail for 16 cycles
//   with no band move left, is a failed acquisition: the search restarts; the third in a row
//   is FAIL.
// TRACK: lock set (from the shift's window, or the first passing window), and oe with it.  Three failed windows in a
//   row, or the code at a rail for 16 cycles, is a loss of lock: lol (if lock was set) and the
//   search restarts.  Before lock, such a loss is a failed acquisition.
// HOLD: one cycle with oe low and the loop open (dlf preset to the present code) before any
//   restart from ACQUIRE or TRACK, so oe falls before the band, code or divider move.
// STOP: run fell (the en pin or the enable bit): oe low at once, two cycles later the DCO and
//   the bias off (OFF).
// FAIL: cal_fail = 1, lock = 0, oe = 0; the DCO is parked: dco_en = 0 with band and code held
//   (read in STATUS); the bias stays on.  A write of m, n or mode restarts from DCO; run low
//   leaves through STOP.
// Reference loss (ref_lost, from the fb domain, synchronised): acknowledged on the reference's
//   return; if the loop was running, a loss of lock and a restart from SEARCH.
`timescale 1ps / 1fs
module mudlark_seq #(
    parameter logic [11:0] SEARCH_CODE_RST = 12'd456   // the register's reset value
) (
    input  logic        clk,           // ref_clk
    input  logic        rst_n,
    input  logic        run,           // en pin (synchronised) and the enable bit
    // registers
    input  logic        ovr,           // manual band/fine: no search, no frequency step
    input  logic        start_track,   // with ovr: start in the tracking gear
    input  logic [3:0]  man_band,
    input  logic [11:0] man_fine,
    input  logic        div_wr,        // an accepted write changed m, n or mode
    input  logic [4:0]  m_reg,
    input  logic [2:0]  n_reg,
    input  logic        frac_reg,
    input  logic [3:0]  win_search,
    input  logic [11:0] search_code,
    input  logic [11:0] gain_nom,
    input  logic [7:0]  margin,
    input  logic [4:0]  acq_limit,
    input  logic [3:0]  kp_acq,        // gear exponents (registers)
    input  logic [3:0]  ki_acq,
    input  logic [3:0]  kp_trk,
    input  logic [3:0]  ki_trk,
    // measurements
    input  logic [7:0]  fb_count_r,    // fb edges since the divider's release, sampled on ref rising
    input  logic [9:0]  count,         // cycle counter, read after the gate falls
    input  logic [11:0] fine,          // the code at the DAC (dlf output)
    input  logic        lk_pass,
    input  logic        lk_fail,
    input  logic        lk_rail,
    input  logic        ref_lost,      // synchronised from the fb domain
    output logic        ref_ack,
    // pins
    output logic        bias_en,
    output logic        fast,
    output logic        dco_en,
    output logic [3:0]  band,
    output logic        div_rst_n,
    output logic        cnt_gate,
    output logic        cnt_clear,
    output logic        oe,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic [4:0]  m_act,         // divider setting in use
    output logic [2:0]  n_act,
    output logic        frac_act,
    // to the dlf and the lock detector
    output logic        preset,
    output logic [11:0] preset_fine,
    output logic        gear,          // 1: tracking
    output logic [3:0]  kp_use,        // to the dlf's acquisition-gain inputs (stepped in SHIFT)
    output logic [3:0]  ki_use,
    output logic        ld_run,        // the lock detector runs
    output logic        ld_gear,       // ... by the tracking gear's rules (SHIFT, TRACK)
    // status
    output logic [3:0]  state,
    output logic [9:0]  last_count,
    output logic [1:0]  band_moves,
    output logic [1:0]  retries
);
    typedef enum logic [3:0] {
        S_OFF = 4'd0, S_BIAS = 4'd1, S_DCO = 4'd2, S_SEARCH = 4'd3, S_FREQ = 4'd4,
        S_ARST = 4'd5, S_ACQ = 4'd6, S_TRACK = 4'd7, S_FAIL = 4'd8, S_STOP = 4'd9, S_HOLD = 4'd10,
        S_SHIFT = 4'd11
    } st_t;
    typedef enum logic [2:0] {
        F_SET = 3'd0, F_OPEN = 3'd1, F_GATE = 3'd2, F_WAIT = 3'd3, F_CALC = 3'd4, F_DIV = 3'd5
    } fph_t;
    typedef enum logic [1:0] {T_SEARCH = 2'd0, T_FREQ = 2'd1, T_ARST = 2'd2} hold_t;
    typedef enum logic [2:0] {
        GO_NONE, GO_STOP, GO_HOLD, GO_SEARCH, GO_FREQ, GO_ARST, GO_FAIL, GO_DCO
    } go_t;

    localparam logic [3:0] BAND_MID   = 4'd8;
    localparam logic [9:0] GEAR_STEP  = 10'd5;     // cycles per exponent step in SHIFT (KP/KI = 16: tau 16 cycles)

    // State and its working registers.
    st_t         st, st_d;
    logic [2:0]  ph, ph_d;             // phase inside SEARCH, FREQ, ARST
    logic [9:0]  tmr, tmr_d;           // cycle timer
    logic [1:0]  bit_i, bit_i_d;       // SAR: index of the trial bit
    logic [3:0]  res, res_d;           // SAR: bits kept so far
    logic        cidx, cidx_d;         // FREQ: 0 first count, 1 second
    logic        retune, retune_d;     // FREQ entered by a retune
    logic [9:0]  c0, c0_d, c1, c1_d;   // FREQ: counts
    logic [11:0] code0, code0_d;       // FREQ: code of the first count
    logic [1:0]  moves_d, retries_d;
    logic [1:0]  fails, fails_d;       // SHIFT, TRACK: failed windows in a row
    logic        qual, qual_d;         // SHIFT: the qualifying window passed
    hold_t       hold_to, hold_to_d;
    logic        ack_d;
    // pins, next values
    logic        bias_en_d, fast_d, dco_en_d, div_rst_n_d, cnt_gate_d, cnt_clear_d;
    logic        lock_d, lol_d, cal_fail_d, preset_d, gear_d;
    logic [3:0]  band_d;
    logic [11:0] preset_fine_d;
    logic [4:0]  m_act_d;
    logic [2:0]  n_act_d;
    logic        frac_act_d;
    logic [9:0]  last_count_d;
    logic [3:0]  kp_use_d, ki_use_d;

    // Frequency-step arithmetic.
    logic [9:0]  target;
    logic [11:0] code_new;
    logic        sat_hi, sat_lo, need_div, div_done, div_start;
    freq_calc u_calc (
        .clk, .rst_n, .second(cidx), .div_start, .m(m_act), .n(n_act), .frac(frac_act),
        .c0(c0), .c1(c1), .code0(cidx ? code0 : preset_fine), .code1(preset_fine),
        .gain_nom(gain_nom), .margin(margin), .kp_acq(kp_acq), .target(target), .need_div, .div_done,
        .code_new, .sat_hi, .sat_lo
    );

    logic running;                     // the loop is calibrating or running
    assign running = (st == S_SEARCH) || (st == S_FREQ) || (st == S_ARST) || (st == S_ACQ)
                     || (st == S_TRACK) || (st == S_HOLD) || (st == S_SHIFT);
    assign ld_run  = (st == S_ACQ) || (st == S_SHIFT) || (st == S_TRACK);
    assign ld_gear = (st == S_SHIFT) || (st == S_TRACK);
    assign state   = st;

    go_t         go;
    hold_t       go_hold_to;
    logic        go_retune;            // GO_FREQ: entered by a retune
    logic [3:0]  go_band;              // GO_ARST: band and code
    logic [11:0] go_code;
    logic [3:0]  res_new;
    logic        lost;                 // a loss of lock or a failed acquisition this cycle
    logic        lost_acq;             // ... counted as a failed acquisition
    logic        ref_event;            // ... by a lost reference (not counted)
    logic        reopen;               // ACQUIRE left for FREQ in the next band (code at a rail)

    always_comb begin
        // hold everything by default
        st_d = st;  ph_d = ph;  tmr_d = tmr;  bit_i_d = bit_i;  res_d = res;
        cidx_d = cidx;  retune_d = retune;  c0_d = c0;  c1_d = c1;  code0_d = code0;
        moves_d = band_moves;  retries_d = retries;  fails_d = fails;  hold_to_d = hold_to;
        qual_d = qual;
        ack_d = ref_ack;
        bias_en_d = bias_en;  fast_d = fast;  dco_en_d = dco_en;  band_d = band;
        div_rst_n_d = div_rst_n;  cnt_gate_d = cnt_gate;  cnt_clear_d = cnt_clear;
        lock_d = lock;  lol_d = lol;  cal_fail_d = cal_fail;  preset_d = preset;
        preset_fine_d = preset_fine;  gear_d = gear;
        m_act_d = m_act;  n_act_d = n_act;  frac_act_d = frac_act;
        last_count_d = last_count;
        kp_use_d = kp_acq;  ki_use_d = ki_acq;
        go = GO_NONE;  go_hold_to = T_SEARCH;  go_retune = 1'b0;
        go_band = band;  go_code = preset_fine;
        div_start = 1'b0;
        res_new = res;  lost = 1'b0;  lost_acq = 1'b0;  ref_event = 1'b0;  reopen = 1'b0;

        // Reference-loss handshake: one event for each loss, taken when the reference is back.
        if (ref_lost && !ref_ack)      ack_d = 1'b1;
        else if (!ref_lost && ref_ack) ack_d = 1'b0;

        if (!run && st != S_OFF && st != S_STOP) begin
            go = GO_STOP;
        end else if (ref_lost && !ref_ack && running) begin
            lost = 1'b1;  ref_event = 1'b1;
        end else if (div_wr && running) begin
            // retune: from the present band (FREQ) unless the search is under way
            case (st)
                S_SEARCH: begin go = GO_HOLD; go_hold_to = T_SEARCH; end
                S_HOLD:   begin
                    go = GO_HOLD;
                    if (hold_to == T_SEARCH) go_hold_to = T_SEARCH;
                    else if (ovr)             go_hold_to = T_ARST;
                    else                      go_hold_to = T_FREQ;
                end
                default:  begin go = GO_HOLD; go_hold_to = hold_t'(ovr ? T_ARST : T_FREQ); end
            endcase
        end else if (div_wr && st == S_FAIL) begin
            go = GO_DCO;
        end else begin
            case (st)
                S_OFF: if (run) begin
                    st_d = S_BIAS;  tmr_d = '0;  bias_en_d = 1'b1;  fast_d = 1'b1;
                    lol_d = 1'b0;  retries_d = '0;  moves_d = '0;
                end
                S_BIAS: begin
                    tmr_d = tmr + 10'd1;
                    if (tmr == 10'd24) begin
                        st_d = S_DCO;  tmr_d = '0;  dco_en_d = 1'b1;
                    end
                end
                S_DCO: begin
                    tmr_d = tmr + 10'd1;
                    if (tmr == 10'd7) begin
                        fast_d = 1'b0;
                        if (ovr) begin go = GO_ARST; go_band = man_band; go_code = man_fine; end
                        else     go = GO_SEARCH;
                    end
                end
                S_SEARCH: begin
                    if (ph == 3'd0) begin
                        // release the divider: the count window starts at this edge
                        div_rst_n_d = 1'b1;  tmr_d = '0;  ph_d = 3'd1;
                    end else begin
                        tmr_d = tmr + 10'd1;
                        if (tmr == {6'd0, win_search} + 10'd1) begin
                            // fb_count_r holds the count sampled W cycles after the release
                            res_new = (fb_count_r < {4'd0, win_search}) ? band : res;
                            res_d   = res_new;
                            if (bit_i != 2'd0) begin
                                band_d      = res_new | (4'd1 << (bit_i - 2'd1));
                                bit_i_d     = bit_i - 2'd1;
                                div_rst_n_d = 1'b0;
                                ph_d        = 3'd0;
                            end else begin
                                band_d = res_new;
                                go     = GO_FREQ;
                            end
                        end
                    end
                end
                S_FREQ: begin
                    case (fph_t'(ph))
                        F_SET:  begin cnt_clear_d = 1'b0;  ph_d = F_OPEN; end
                        F_OPEN: begin cnt_gate_d = 1'b1;  div_rst_n_d = 1'b1;  tmr_d = '0;  ph_d = F_GATE; end
                        F_GATE: begin
                            tmr_d = tmr + 10'd1;
                            if (tmr == 10'd15) begin cnt_gate_d = 1'b0;  ph_d = F_WAIT; end
                        end
                        F_WAIT: begin
                            if (cidx) c1_d = count; else c0_d = count;
                            last_count_d = count;
                            cnt_clear_d  = 1'b1;
                            ph_d         = F_CALC;
                        end
                        default: begin // F_CALC, F_DIV
                            if (!cidx) begin
                                if (retune && (sat_hi || sat_lo)) begin
                                    go = GO_SEARCH;
                                end else begin
                                    code0_d = preset_fine;  preset_fine_d = code_new;
                                    cidx_d = 1'b1;  ph_d = F_SET;
                                end
                            end else if (fph_t'(ph) == F_CALC && need_div) begin
                                div_start = 1'b1;  ph_d = F_DIV;   // the measured gain's quotient
                            end else if (fph_t'(ph) == F_DIV && !div_done) begin
                                ;                                  // dividing
                            end else if (sat_hi || sat_lo) begin
                                if (band_moves != 2'd2 && (sat_hi ? band != 4'd15 : band != 4'd0)) begin
                                    band_d  = sat_hi ? band + 4'd1 : band - 4'd1;
                                    moves_d = band_moves + 2'd1;
                                    go      = GO_FREQ;
                                end else begin
                                    go = GO_FAIL;
                                end
                            end else begin
                                go = GO_ARST;  go_code = code_new;
                            end
                        end
                    endcase
                end
                S_ARST: begin
                    if (ph == 3'd0) begin
                        div_rst_n_d = 1'b1;  ph_d = 3'd1;           // release on this edge
                    end else begin
                        // the dlf loads the preset once more on this edge; from the next edge
                        // it takes the decision on fb's first edge
                        preset_d = 1'b0;  tmr_d = '0;
                        if (ovr && start_track) begin st_d = S_TRACK;  gear_d = 1'b1; end
                        else                      st_d = S_ACQ;
                        fails_d = '0;
                    end
                end
                S_ACQ: begin
                    tmr_d = tmr + 10'd1;
                    if (lk_pass) begin
                        st_d = S_SHIFT;  tmr_d = '0;  qual_d = 1'b0;  fails_d = '0;
                    end else if (lk_rail && !ovr && band_moves != 2'd2
                                 && (fine == 12'd4095 ? band != 4'd15 : band != 4'd0)) begin
                        // the acquisition gear ran the code into a rail: the target lies beyond
                        // this band's fine range (the frequency step's last move extrapolated
                        // the measured gain too far): one band that way, FREQ again
                        band_d  = (fine == 12'd4095) ? band + 4'd1 : band - 4'd1;
                        moves_d = band_moves + 2'd1;
                        go      = GO_FREQ;
                        reopen  = 1'b1;
                    end else if (lk_rail || tmr == {acq_limit, 5'd0} - 10'd1) begin
                        lost = 1'b1;
                    end
                end
                S_SHIFT: begin
                    kp_use_d = kp_use;  ki_use_d = ki_use;
                    tmr_d = tmr + 10'd1;
                    // the lock qualification runs through the shift, by the tracking rules
                    if (lk_rail) begin
                        lost = 1'b1;
                    end else if (lk_pass) begin
                        qual_d = 1'b1;  fails_d = '0;
                    end else if (lk_fail) begin
                        qual_d = 1'b0;
                        if (fails == 2'd2) lost = 1'b1;
                        else               fails_d = fails + 2'd1;
                    end
                    if (kp_use == kp_trk && ki_use == ki_trk) begin
                        st_d = S_TRACK;  gear_d = 1'b1;
                        if (qual_d) begin
                            lock_d = 1'b1;  lol_d = 1'b0;  retries_d = '0;
                        end
                    end else if (tmr == GEAR_STEP - 10'd1) begin
                        tmr_d = '0;
                        if (kp_use == kp_trk) begin
                            ki_use_d = ki_trk;             // KP there: KI to its tracking value
                        end else begin
                            kp_use_d = (kp_use > kp_trk) ? kp_use - 4'd1 : kp_use + 4'd1;
                            if (ki_use > ki_trk)      ki_use_d = ki_use - 4'd1;
                            else if (ki_use < ki_trk) ki_use_d = ki_use + 4'd1;
                        end
                    end
                end
                S_TRACK: begin
                    if (lk_rail) begin
                        lost = 1'b1;
                    end else if (lk_pass) begin
                        lock_d = 1'b1;  lol_d = 1'b0;  fails_d = '0;  retries_d = '0;
                    end else if (lk_fail) begin
                        if (fails == 2'd2) lost = 1'b1;
                        else               fails_d = fails + 2'd1;
                    end
                end
                S_HOLD: begin
                    case (hold_to)
                        T_FREQ:  begin go = GO_FREQ;  go_retune = 1'b1; end
                        T_ARST:  begin go = GO_ARST;  go_band = man_band;  go_code = man_fine; end
                        default: go = GO_SEARCH;
                    endcase
                end
                S_STOP: begin
                    tmr_d = tmr + 10'd1;
                    if (tmr == 10'd1) begin
                        st_d = S_OFF;  bias_en_d = 1'b0;  fast_d = 1'b0;  dco_en_d = 1'b0;
                        div_rst_n_d = 1'b0;  cal_fail_d = 1'b0;
                    end
                end
                default: ;                                         // S_FAIL: parked
            endcase
        end

        // A loss of lock, a failed acquisition or a lost reference: restart.
        if (lost) begin
            lost_acq = !lock && !ref_event;
            lol_d    = lol | lock;
            if (lost_acq && retries == 2'd2) begin
                go = GO_FAIL;
            end else begin
                if (lost_acq) retries_d = retries + 2'd1;
                go = GO_HOLD;  go_hold_to = hold_t'(ovr ? T_ARST : T_SEARCH);
            end
        end

        // Transitions.
        case (go)
            GO_STOP: begin
                st_d = S_STOP;  tmr_d = '0;
            end
            GO_HOLD: begin
                st_d = S_HOLD;  hold_to_d = go_hold_to;
            end
            GO_SEARCH: begin
                st_d = S_SEARCH;  ph_d = 3'd0;  band_d = BAND_MID;  div_rst_n_d = 1'b0;
                res_d = '0;  bit_i_d = 2'd3;  preset_fine_d = search_code;  moves_d = '0;
            end
            GO_FREQ: begin
                st_d = S_FREQ;  ph_d = F_SET;  cidx_d = 1'b0;  retune_d = go_retune;
                // a retune holds the divider while its new m and n reach the pins (F_SET) and
                // releases it in F_OPEN: never a change inside a running period, where the
                // modulus counter and the pointer would take them a flop delay apart
                div_rst_n_d = !go_retune;
                if (go_retune) moves_d = '0;
                else           preset_fine_d = search_code;
            end
            GO_ARST: begin
                st_d = S_ARST;  ph_d = 3'd0;  div_rst_n_d = 1'b0;
                band_d = go_band;  preset_fine_d = go_code;
            end
            GO_FAIL: begin
                st_d = S_FAIL;  cal_fail_d = 1'b1;  dco_en_d = 1'b0;  div_rst_n_d = 1'b0;
            end
            GO_DCO: begin
                st_d = S_DCO;  tmr_d = '0;  dco_en_d = 1'b1;  fast_d = 1'b1;  cal_fail_d = 1'b0;
                band_d = ovr ? man_band : BAND_MID;
                preset_fine_d = ovr ? man_fine : search_code;
            end
            default: ;
        endcase
        // Leaving the running loop: open it at the present code, close the count, drop lock.
        if (go == GO_STOP || go == GO_HOLD || go == GO_FAIL || reopen) begin
            preset_d = 1'b1;  gear_d = 1'b0;  lock_d = 1'b0;
            cnt_gate_d = 1'b0;  cnt_clear_d = 1'b1;
            if (preset == 1'b0 && !reopen) preset_fine_d = fine;
        end
        // The divider setting: followed while stopped; taken at each (re)start.
        if (st_d == S_OFF || st_d == S_BIAS || st_d == S_DCO || st_d == S_STOP || st_d == S_FAIL
            || go == GO_SEARCH || (st == S_FREQ && retune && !cidx && fph_t'(ph) == F_SET)
            || go == GO_ARST) begin
            m_act_d = m_reg;  n_act_d = n_reg;  frac_act_d = frac_reg;
        end
        // Stopped: the codes the DCO will start from.
        if (st_d == S_OFF || st_d == S_BIAS) begin
            band_d        = ovr ? man_band : BAND_MID;
            preset_fine_d = ovr ? man_fine : search_code;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            st <= S_OFF;  ph <= '0;  tmr <= '0;  bit_i <= '0;  res <= '0;
            cidx <= 1'b0;  retune <= 1'b0;  c0 <= '0;  c1 <= '0;  code0 <= '0;
            band_moves <= '0;  retries <= '0;  fails <= '0;  hold_to <= T_SEARCH;  qual <= 1'b0;
            ref_ack <= 1'b0;
            bias_en <= 1'b0;  fast <= 1'b0;  dco_en <= 1'b0;  band <= BAND_MID;
            div_rst_n <= 1'b0;  cnt_gate <= 1'b0;  cnt_clear <= 1'b1;
            oe <= 1'b0;  lock <= 1'b0;  lol <= 1'b0;  cal_fail <= 1'b0;
            preset <= 1'b1;  preset_fine <= SEARCH_CODE_RST;  gear <= 1'b0;
            m_act <= 5'd24;  n_act <= '0;  frac_act <= 1'b1;
            last_count <= '0;
            kp_use <= 4'd13;  ki_use <= 4'd9;
        end else begin
            st <= st_d;  ph <= ph_d;  tmr <= tmr_d;  bit_i <= bit_i_d;  res <= res_d;
            cidx <= cidx_d;  retune <= retune_d;  c0 <= c0_d;  c1 <= c1_d;  code0 <= code0_d;
            band_moves <= moves_d;  retries <= retries_d;  fails <= fails_d;  qual <= qual_d;
            hold_to <= hold_to_d;  ref_ack <= ack_d;
            bias_en <= bias_en_d;  fast <= fast_d;  dco_en <= dco_en_d;  band <= band_d;
            div_rst_n <= div_rst_n_d;  cnt_gate <= cnt_gate_d;  cnt_clear <= cnt_clear_d;
            // oe: only in TRACK with lock; it falls on the edge that leaves TRACK or drops lock
            oe <= (st_d == S_TRACK) && lock_d;
            lock <= lock_d;  lol <= lol_d;  cal_fail <= cal_fail_d;
            preset <= preset_d;  preset_fine <= preset_fine_d;  gear <= gear_d;
            m_act <= m_act_d;  n_act <= n_act_d;  frac_act <= frac_act_d;
            last_count <= last_count_d;
            kp_use <= kp_use_d;  ki_use <= ki_use_d;
        end
endmodule
