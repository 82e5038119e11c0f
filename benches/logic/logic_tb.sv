// logic_tb: the logic bench of mudlark-phase (the specification: "the logic has a self-checking
// bench that closes its loops around the model, with a case where calibration can't succeed";
// the architecture, section 6, the `logic` bench).  The logic mudlark_ctrl (the RTL itself)
// inside the real-number model mudlark_model (model/*.sv), driven through the model's hooks.
// One case a run, chosen by +case=NAME; benches/logic/bench.py runs every case and counts.
//
//   +params=FILE   the model's parameters (tests/cases/logic_params_tt.txt without its header)
//   +case=NAME     the case (below)        +seed=S   the model's noise seed (fixed by the driver)
//
// Output, one line each: "C <case> <check> pass|miss <what was seen>" for every check, text
// lines "I <case> <note>", and "E <case> end <failed checks>" as the last line; a run without
// its E line has crashed (the driver counts it so and exits non-zero).
//
// Monitors, all the time, each a check at the case's end:
//   oe_rule      oe high only in TRACK with lock (sampled each reference cycle);
//   oe_first     band, d, n, frac_en and div_rst_n change only after oe has been low for a
//                whole reference cycle (oe falls before any retune, relock or disable);
//   runts        no clk_out pulse or gap under 0.4 T (the model's monitor, edge mode);
//   asserts      no failed assertion of any model view;
//   div_periods  every divider period m + n/8 (the model's monitor).
//
// Cases (the logic's cases of the architecture, sections 4 and 6; the design review's R1, R3, R7
// and the second turn's cases):
//   r1_band_low, r1_band_high   a target just above the bottom and just below the top of the
//                fine range of the band whose range tops out nearest below 600 MHz (the model
//                bench's band cases); r1_step_off  a target just below the next band's frequency
//                at the search code: the search ends on the lower band, whose search code lies a
//                whole band step below the target, and the frequency step moves it (R1); each
//                locks on a band whose fitted range holds the target, and stays locked
//   r3_slip_runs, r3_slip_count a loop that cannot pull: acquisition gains 1/64 LSB and the
//                DCO 2.5 % (runs of about 20) or 10 % (runs of about 5, only the count test
//                refuses) off its calibration from each divider restart on (R3); lock, oe and
//                the gear shift never, FAIL after three failed acquisitions
//   r7_low_fast, r7_high_slow  406.25 MHz with the tuning 13.7 % fast (the fast corner's band
//                floor over the typical, dco bench) and 596.875 MHz with it 5.3 % slow (the slow
//                corner's band ceiling over the typical): both lock (R7). The dco bench's figures
//                on the cells of commit 32a1774 (build/run/hv/dco_fast, dco_tt, dco_slow)
//   r7_unreachable  600 MHz with the tuning 30 % slow (top of band 15 about 496 MHz): cal_fail,
//                lock 0, oe 0, the DCO parked on band 15
//   retune_in_band  locked at (23,4), a write of (23,5): FREQ from the present band, no
//                search, relock; retune_new_band  locked at (23,4), a write of (17,0): the
//                search again, relock on another band
//   mode_change  locked at (22,4) fractional, to integer 22 and back: relock each time,
//                frac_en follows, no runt on clk_out
//   enable_cycle locked; the en pin low: oe low within 3 reference cycles, the DCO and the bias
//                off 2 cycles later; high again: relock; then the same with the enable bit
//   ref_loss     locked; the reference stops: oe and lock low, lol high within 1 us (the fb
//                domain's detector); it returns after 2 us: the search again, relock, lol clear
//   refused_writes  locked; DIV writes of m = 15, m = 25 and (24, 3): each answered with
//                pslverr, the error bit set, DIV unchanged, the loop undisturbed; a good write
//                of the same value answers without pslverr
//   false_trip   phase mode (only mux_out and fb toggle), the budgeted noise and 2 mV of 1 MHz
//                supply ripple; once locked, 2^16 reference cycles: no lol, lock held, the
//                failed windows counted (printed with the window count)
`timescale 1ps / 1fs
module logic_tb;
    mudlark_model m();

    localparam real T_REF = 40000.0;            // ps
    localparam int  S_SEARCH = 3, S_FREQ = 4, S_ARST = 5, S_ACQ = 6, S_TRACK = 7, S_FAIL = 8,
                    S_HOLD = 10, S_SHIFT = 11;
    localparam logic [7:0] A_CTRL = 8'h00, A_DIV = 8'h04, A_GAIN = 8'h08, A_STATUS = 8'h20;

    // the cases by number (Icarus does not compare strings in a case statement)
    localparam int C_R1_BAND_LOW = 0, C_R1_BAND_HIGH = 1, C_R1_STEP_OFF = 2, C_R3_SLIP_RUNS = 3,
                   C_R3_SLIP_COUNT = 4, C_R7_LOW_FAST = 5, C_R7_HIGH_SLOW = 6,
                   C_R7_UNREACHABLE = 7, C_RETUNE_IN_BAND = 8, C_RETUNE_NEW_BAND = 9,
                   C_MODE_CHANGE = 10, C_ENABLE_CYCLE = 11, C_REF_LOSS = 12, C_REFUSED_WRITES = 13,
                   C_FALSE_TRIP = 14;
    string  cname;
    integer nfail = 0;
    integer sd;

    // ------------------------------------------------------------------ checks
    task automatic check(input bit ok, input string what, input string seen);
        $display("C %s %s %s %s", cname, what, ok ? "pass" : "miss", seen);
        if (!ok) nfail = nfail + 1;
    endtask
    task automatic note(input string s);
        $display("I %s %s", cname, s);
    endtask

    // ------------------------------------------------------------------ monitors
    integer oe_bad = 0, oe_first_bad = 0;
    logic   oe_cycle = 1'b0;                    // oe during the last whole reference cycle
    integer lock_rises = 0, lol_rises = 0, oe_rises = 0, cal_rises = 0;
    integer seen_search = 0, seen_shift = 0, seen_track = 0, seen_freq = 0;
    integer fails_in_track = 0, windows_in_track = 0;
    always @(posedge m.ref_clk) begin
        #1;
        if (m.oe === 1'b1 && !(m.lock === 1'b1 && m.ctrl.state == S_TRACK)) begin
            oe_bad = oe_bad + 1;
            if (oe_bad <= 3) $display("I %s oe high in state %0d with lock %b at %.3f us", cname,
                                      m.ctrl.state, m.lock, $realtime / 1e6);
        end
        oe_cycle = m.oe;
        if (m.ctrl.state == S_SEARCH) seen_search = seen_search + 1;
        if (m.ctrl.state == S_FREQ)   seen_freq = seen_freq + 1;
        if (m.ctrl.state == S_SHIFT)  seen_shift = seen_shift + 1;
        if (m.ctrl.state == S_TRACK)  seen_track = seen_track + 1;
    end
    // the lock detector's window verdicts in TRACK (valid at the reference edge they concern)
    always @(posedge m.ref_clk) if (m.ctrl.state == S_TRACK && m.lock === 1'b1) begin
        if (m.ctrl.lk_pass === 1'b1 || m.ctrl.lk_fail === 1'b1) windows_in_track = windows_in_track + 1;
        if (m.ctrl.lk_fail === 1'b1) fails_in_track = fails_in_track + 1;
    end
    always @(m.band or m.d or m.n or m.frac_en or m.div_rst_n) if ($realtime > 0) begin
        if (oe_cycle === 1'b1 || m.oe === 1'b1) begin
            oe_first_bad = oe_first_bad + 1;
            if (oe_first_bad <= 3) $display("I %s band/divider pins moved with oe high or just low at %.3f us",
                                            cname, $realtime / 1e6);
        end
    end
    always @(posedge m.lock)     lock_rises = lock_rises + 1;
    always @(posedge m.lol)      lol_rises = lol_rises + 1;
    always @(posedge m.oe)       oe_rises = oe_rises + 1;
    always @(posedge m.cal_fail) cal_rises = cal_rises + 1;

    task automatic clear_counts();
        lock_rises = 0; lol_rises = 0; oe_rises = 0; cal_rises = 0;
        seen_search = 0; seen_shift = 0; seen_track = 0; seen_freq = 0;
        fails_in_track = 0; windows_in_track = 0;
    endtask

    // ------------------------------------------------------------------ helpers
    task automatic ref_cycles(input integer k);
        repeat (k) @(posedge m.ref_clk);
    endtask
    // waits up to t_us for lock = 1, then for |fb - ref| within 50 ps over 32 cycles in a row;
    // ok when both came; t_lock is the time lock rose (us, absolute)
    task automatic wait_lock(input real t_us, output bit ok, output real t_lock);
        real t_end;
        integer good;
        t_end = $realtime + t_us * 1e6;
        ok = 1'b0; t_lock = -1.0;
        while ($realtime < t_end && m.lock !== 1'b1) @(posedge m.ref_clk);
        if (m.lock !== 1'b1) return;
        t_lock = $realtime / 1e6;
        good = 0;
        while ($realtime < t_end && good < 32 && m.lock === 1'b1) begin
            @(negedge m.ref_clk); #2;
            good = ($abs(m.fb_ref_ps) <= 50.0) ? good + 1 : 0;
        end
        ok = (good >= 32) && m.lock === 1'b1;
    endtask
    task automatic wait_state(input integer s, input real t_us, output bit ok);
        real t_end;
        t_end = $realtime + t_us * 1e6;
        while ($realtime < t_end && m.ctrl.state != s) @(posedge m.ref_clk);
        ok = (m.ctrl.state == s);
    endtask
    // reset released, DIV written, en high at 2 us (as the model bench's cases)
    task automatic start(input integer mm, input integer nn, input logic fr);
        logic err;
        #(500e3);
        m.rst_n = 1'b1;
        ref_cycles(4);
        m.set_divider(mm, nn, fr, err);
        check(!err, "div_write", $sformatf("(%0d, %0d) %s written and read back", mm, nn, fr ? "fractional" : "integer"));
        #(2e6 - $realtime);
        m.en = 1'b1;
    endtask
    // start, then lock within 20 us of en: one check
    task automatic start_and_lock(input integer mm, input integer nn, input logic fr, output bit ok);
        real t_lock;
        start(mm, nn, fr);
        wait_lock(20.0, ok, t_lock);
        if (ok) check(1'b1, "lock", $sformatf("(%0d, %0d) locked %.3f us after en, band %0d fine %0d",
                                             mm, nn, t_lock - 2.0, m.band, m.fine));
        else    check(1'b0, "lock", $sformatf("(%0d, %0d) not locked by en + 20 us (state %0d, band %0d)",
                                             mm, nn, m.ctrl.state, m.band));
    endtask
    // lock held over k reference cycles: no lol, lock stays 1, |fb - ref| within 50 ps at the end
    task automatic hold_check(input integer k);
        integer l0, drops;
        l0 = lol_rises; drops = 0;
        for (int i = 0; i < k; i++) begin
            @(posedge m.ref_clk); #1;
            if (m.lock !== 1'b1) drops = drops + 1;
        end
        @(negedge m.ref_clk); #2;
        check(drops == 0 && lol_rises == l0 && $abs(m.fb_ref_ps) <= 50.0, "holds",
              $sformatf("%0d cycles: lock low in %0d, lol rises %0d, fb - ref %.1f ps at the end",
                        k, drops, lol_rises - l0, m.fb_ref_ps));
    endtask
    // the end of every case: the monitors' checks, then the E line
    task automatic finish_case();
        check(oe_bad == 0, "oe_rule", $sformatf("oe high outside TRACK with lock in %0d cycles", oe_bad));
        check(oe_first_bad == 0, "oe_first", $sformatf("%0d pin changes with oe high in the cycle before", oe_first_bad));
        if (m.edges) check(m.runts == 0, "runts", $sformatf("%0d runt pulses on clk_out", m.runts));
        check(mudlark_model_pkg::assert_errors == 0, "asserts",
              $sformatf("%0d failed model assertions", mudlark_model_pkg::assert_errors));
        check(m.div_errors == 0, "div_periods", $sformatf("%0d divider periods not m + n/8", m.div_errors));
        $display("E %s end %0d", cname, nfail);
        $finish;
    endtask

    // the band whose fine range tops out nearest below 600 MHz (0.5 % margin), as the model
    // bench's band cases: side 0, a setting just above the bottom of its fine range; side 1, just
    // below its top; side 2, just below the next band's frequency at the search code (the
    // search then ends on this band, and the frequency step moves a whole band step)
    function automatic real f_at(input integer bb, input integer code);
        return mudlark_model_pkg::ring_freq(bb, mudlark_model_pkg::dac_current(code[11:0])
                                                * (1.0 + mudlark_model_pkg::dac_fast_step)
                                                * (1.0 + mudlark_model_pkg::dac_settle));
    endfunction
    task automatic band_target(input integer side, output integer mm, output integer nn, output integer b);
        real best, f, n8;
        b = -1; best = 0.0;
        for (int k = 0; k < 16; k++)
            if (mudlark_model_pkg::ring_f[k][2] <= 600e6 * 0.995 && mudlark_model_pkg::ring_f[k][2] > best) begin
                best = mudlark_model_pkg::ring_f[k][2]; b = k;
            end
        if (side == 0) begin
            f = mudlark_model_pkg::ring_f[b][0] * 1.004;
            n8 = $ceil(f / 25e6 * 8.0);
        end else if (side == 1) begin
            f = mudlark_model_pkg::ring_f[b][2] * 0.996;
            n8 = $floor(f / 25e6 * 8.0);
        end else begin
            f = f_at(b + 1, 456) * 0.998;
            n8 = $floor(f / 25e6 * 8.0);
        end
        mm = $rtoi(n8) / 8;
        nn = $rtoi(n8) % 8;
    endtask
    // the bands whose fitted fine range (codes 0 to 4095) holds f
    function automatic bit in_band(input integer bb, input real f);
        return f >= f_at(bb, 0) && f <= f_at(bb, 4095);
    endfunction

    // ------------------------------------------------------------------ the cases
    initial begin
        bit ok;
        real t_lock, t0;
        integer mm, nn, b, k, b0, s0, cid;
        logic err;
        logic [31:0] v, v2;
        if (!$value$plusargs("case=%s", cname)) cname = "none";
        if (!$value$plusargs("seed=%d", sd)) sd = 1;
        m.seed_value = sd;
        m.noise_on = 1'b1;                      // the budgeted noise of the parameter file
        m.ref_jitter = 1'b1;
        m.edges = 1'b1;

        cid = -1;
        if (cname == "r1_band_low") cid = C_R1_BAND_LOW;
        if (cname == "r1_band_high") cid = C_R1_BAND_HIGH;
        if (cname == "r1_step_off") cid = C_R1_STEP_OFF;
        if (cname == "r3_slip_runs") cid = C_R3_SLIP_RUNS;
        if (cname == "r3_slip_count") cid = C_R3_SLIP_COUNT;
        if (cname == "r7_low_fast") cid = C_R7_LOW_FAST;
        if (cname == "r7_high_slow") cid = C_R7_HIGH_SLOW;
        if (cname == "r7_unreachable") cid = C_R7_UNREACHABLE;
        if (cname == "retune_in_band") cid = C_RETUNE_IN_BAND;
        if (cname == "retune_new_band") cid = C_RETUNE_NEW_BAND;
        if (cname == "mode_change") cid = C_MODE_CHANGE;
        if (cname == "enable_cycle") cid = C_ENABLE_CYCLE;
        if (cname == "ref_loss") cid = C_REF_LOSS;
        if (cname == "refused_writes") cid = C_REFUSED_WRITES;
        if (cname == "false_trip") cid = C_FALSE_TRIP;
        case (cid)
        // ---------------------------------------------------------------------------------
        C_R1_BAND_LOW, C_R1_BAND_HIGH, C_R1_STEP_OFF: begin
            if (cid == C_R1_BAND_LOW)       band_target(0, mm, nn, b);
            else if (cid == C_R1_BAND_HIGH) band_target(1, mm, nn, b);
            else                              band_target(2, mm, nn, b);
            note($sformatf("band %0d: %.2f MHz at fine 0, %.2f at the search code 456, %.2f at 4095; band %0d at 456: %.2f MHz; target (%0d, %0d) %.3f MHz",
                           b, f_at(b, 0) / 1e6, f_at(b, 456) / 1e6, f_at(b, 4095) / 1e6, b + 1,
                           f_at(b + 1, 456) / 1e6, mm, nn, (mm + nn / 8.0) * 25.0));
            start_and_lock(mm, nn, 1'b1, ok);
            check(m.cal_fail === 1'b0, "no_cal_fail", $sformatf("cal_fail %b", m.cal_fail));
            check(in_band(m.band, (mm + nn / 8.0) * 25e6), "band",
                  $sformatf("locked on band %0d at fine %0d; the target lies in its fitted range", m.band, m.fine));
            begin
                logic [31:0] cal;
                m.apb_read(8'h24, cal);
                note($sformatf("band moves of this calibration %0d; last count %0d", cal[13:12], cal[9:0]));
            end
            hold_check(200);
            check(m.oe === 1'b1, "oe", $sformatf("oe %b while locked", m.oe));
        end
        // ---------------------------------------------------------------------------------
        C_R3_SLIP_RUNS, C_R3_SLIP_COUNT: begin
            real slip;
            if (cid == C_R3_SLIP_RUNS) slip = 0.025; else slip = 0.10;
            note($sformatf("acquisition gains 1/64 LSB; the DCO %.1f %% fast from each divider restart on (0 during the search and the frequency step)", slip * 100.0));
            #(500e3);
            m.rst_n = 1'b1;
            ref_cycles(4);
            m.apb_write(A_GAIN, {16'd0, 4'd3, 4'd8, 4'd0, 4'd0}, err);
            m.set_divider(22, 5, 1'b1, err);
            #(2e6 - $realtime);
            m.en = 1'b1;
            // the DCO jumps off its calibration from each ARST on
            t0 = $realtime;
            while ($realtime < t0 + 60e6 && m.ctrl.state != S_FAIL) begin
                @(posedge m.ref_clk); #2;
                s0 = m.ctrl.state;
                m.dco_shift = (s0 == S_ARST || s0 == S_ACQ || s0 == S_SHIFT || s0 == S_TRACK || s0 == S_HOLD) ? slip : 0.0;
            end
            m.dco_shift = 0.0;
            check(lock_rises == 0 && oe_rises == 0, "never_lock",
                  $sformatf("lock rose %0d times, oe %0d times", lock_rises, oe_rises));
            check(seen_shift == 0 && seen_track == 0, "never_shift",
                  $sformatf("%0d cycles in SHIFT, %0d in TRACK", seen_shift, seen_track));
            check(m.ctrl.state == S_FAIL && m.cal_fail === 1'b1, "fail_after_three",
                  $sformatf("state %0d, cal_fail %b at %.1f us after en", m.ctrl.state, m.cal_fail,
                            ($realtime - 2e6) / 1e6));
        end
        // ---------------------------------------------------------------------------------
        C_R7_LOW_FAST, C_R7_HIGH_SLOW: begin
            if (cid == C_R7_LOW_FAST) begin
                m.dco_shift = 336.123 / 295.500 - 1.0; mm = 16; nn = 2;
            end else begin
                m.dco_shift = 668.449 / 706.165 - 1.0; mm = 23; nn = 7;
            end
            note($sformatf("tuning moved %+.1f %% (the dco bench's band floor at fast, or ceiling at slow, over tt's)",
                           m.dco_shift * 100.0));
            start_and_lock(mm, nn, 1'b1, ok);
            check(m.cal_fail === 1'b0 && cal_rises == 0, "no_cal_fail", $sformatf("cal_fail rose %0d times", cal_rises));
            hold_check(200);
        end
        // ---------------------------------------------------------------------------------
        C_R7_UNREACHABLE: begin
            m.dco_shift = -0.30;
            note("tuning 30 % slow: band 15 tops out near 496 MHz; target (24, 0) 600 MHz");
            start(24, 0, 1'b1);
            wait_state(S_FAIL, 20.0, ok);
            ref_cycles(4);
            check(ok && m.cal_fail === 1'b1, "cal_fail", $sformatf("state %0d, cal_fail %b at %.2f us after en",
                                                                   m.ctrl.state, m.cal_fail, ($realtime - 2e6) / 1e6));
            check(m.dco_en === 1'b0 && m.band == 4'd15, "parked", $sformatf("dco_en %b, band %0d", m.dco_en, m.band));
            ref_cycles(100);
            check(lock_rises == 0 && oe_rises == 0 && m.lock === 1'b0 && m.oe === 1'b0, "no_lock_no_oe",
                  $sformatf("lock rose %0d times, oe %0d times; lock %b oe %b", lock_rises, oe_rises, m.lock, m.oe));
            check(m.ctrl.state == S_FAIL, "stays_failed", $sformatf("state %0d 100 cycles later", m.ctrl.state));
        end
        // ---------------------------------------------------------------------------------
        C_RETUNE_IN_BAND, C_RETUNE_NEW_BAND: begin
            start_and_lock(23, 4, 1'b1, ok);
            ref_cycles(64);
            b0 = m.band;
            clear_counts();
            if (cid == C_RETUNE_IN_BAND) begin mm = 23; nn = 5; end else begin mm = 17; nn = 0; end
            m.set_divider(mm, nn, 1'b1, err);
            t0 = $realtime;
            check(!err, "div_write", $sformatf("(%0d, %0d) written while locked", mm, nn));
            wait_lock(20.0, ok, t_lock);
            if (ok) check(1'b1, "relock", $sformatf("relocked %.3f us after the write, band %0d (was %0d)",
                                                    t_lock - t0 / 1e6, m.band, b0));
            else    check(1'b0, "relock", $sformatf("not relocked within 20 us of the write (state %0d)", m.ctrl.state));
            if (cid == C_RETUNE_IN_BAND)
                check(seen_search == 0 && seen_freq > 0 && m.band == b0, "path_freq",
                      $sformatf("%0d cycles in SEARCH, %0d in FREQ; band %0d, was %0d", seen_search, seen_freq, m.band, b0));
            else
                check(seen_search > 0 && m.band != b0, "path_search",
                      $sformatf("%0d cycles in SEARCH; band %0d, was %0d", seen_search, m.band, b0));
            hold_check(100);
        end
        // ---------------------------------------------------------------------------------
        C_MODE_CHANGE: begin
            start_and_lock(22, 4, 1'b1, ok);
            // to integer 22, then back to (22, 4) fractional: each relocks in its mode
            for (int k = 0; k < 2; k++) begin
                ref_cycles(64);
                m.set_divider(22, (k == 0) ? 0 : 4, (k == 1), err);
                t0 = $realtime;
                wait_lock(20.0, ok, t_lock);
                check(ok && m.frac_en === (k == 1) && m.n == ((k == 0) ? 3'd0 : 3'd4),
                      (k == 0) ? "to_integer" : "to_fractional",
                      $sformatf("%s: relocked %b %.3f us after the write, frac_en %b n %0d",
                                (k == 0) ? "integer 22" : "(22, 4)", ok, t_lock - t0 / 1e6,
                                m.frac_en, m.n));
            end
            hold_check(100);
        end
        // ---------------------------------------------------------------------------------
        C_ENABLE_CYCLE: begin
            start_and_lock(20, 4, 1'b1, ok);
            ref_cycles(64);
            // the en pin
            @(negedge m.ref_clk);
            m.en = 1'b0;
            k = 0;
            while (m.oe === 1'b1 && k < 10) begin @(posedge m.ref_clk); #1; k++; end
            check(m.oe === 1'b0 && k <= 3, "pin_oe_low", $sformatf("oe low on the %0d-th reference edge after en fell", k));
            mm = k;
            while ((m.dco_en === 1'b1 || m.bias_en === 1'b1) && k < 20) begin @(posedge m.ref_clk); #1; k++; end
            check(m.dco_en === 1'b0 && m.bias_en === 1'b0 && k - mm == 2, "pin_dco_off",
                  $sformatf("dco_en and bias_en low %0d edges after oe", k - mm));
            #(2e6);
            clear_counts();
            m.en = 1'b1;
            t0 = $realtime;
            wait_lock(20.0, ok, t_lock);
            check(ok, "pin_relock", $sformatf("relocked %.3f us after en rose", t_lock - t0 / 1e6));
            ref_cycles(64);
            // the enable bit (CTRL[0])
            m.apb_write(A_CTRL, 32'd0, err);
            k = 0;
            while (m.oe === 1'b1 && k < 10) begin @(posedge m.ref_clk); #1; k++; end
            check(m.oe === 1'b0 && m.lock === 1'b0, "bit_oe_low", $sformatf("oe %b lock %b %0d edges after the write", m.oe, m.lock, k));
            ref_cycles(8);
            check(m.dco_en === 1'b0 && m.bias_en === 1'b0, "bit_dco_off", $sformatf("dco_en %b bias_en %b", m.dco_en, m.bias_en));
            #(1e6);
            m.apb_write(A_CTRL, 32'd1, err);
            t0 = $realtime;
            wait_lock(20.0, ok, t_lock);
            check(ok, "bit_relock", $sformatf("relocked %.3f us after the bit's write", t_lock - t0 / 1e6));
            hold_check(100);
        end
        // ---------------------------------------------------------------------------------
        C_REF_LOSS: begin
            start_and_lock(21, 3, 1'b1, ok);
            ref_cycles(64);
            clear_counts();
            m.ref_stop();
            t0 = $realtime;
            while ($realtime < t0 + 1e6 && !(m.oe === 1'b0 && m.lock === 1'b0 && m.lol === 1'b1)) #(1000);
            check(m.oe === 1'b0 && m.lock === 1'b0 && m.lol === 1'b1, "loss_seen",
                  $sformatf("oe %b lock %b lol %b %.0f ns after the reference's last edge", m.oe, m.lock, m.lol,
                            ($realtime - t0) / 1e3));
            #(2e6);
            check(m.oe === 1'b0 && oe_rises == 0, "oe_stays_low", $sformatf("oe %b, rose %0d times while the reference was away", m.oe, oe_rises));
            m.ref_start();
            t0 = $realtime;
            wait_lock(20.0, ok, t_lock);
            check(ok && seen_search > 0, "relock_from_search",
                  $sformatf("relocked %b %.3f us after the reference returned, %0d cycles in SEARCH", ok,
                            t_lock - t0 / 1e6, seen_search));
            check(m.lol === 1'b0, "lol_cleared", $sformatf("lol %b after the relock", m.lol));
            hold_check(100);
        end
        // ---------------------------------------------------------------------------------
        C_REFUSED_WRITES: begin
            start_and_lock(23, 7, 1'b1, ok);
            ref_cycles(64);
            clear_counts();
            m.apb_read(A_DIV, v2);
            for (int w = 0; w < 3; w++) begin
                logic [31:0] word;
                string label;
                case (w)
                    0: begin word = {19'd0, 1'b1, 1'b0, 3'd0, 3'd0, 5'd15}; label = "m = 15"; end
                    1: begin word = {19'd0, 1'b1, 1'b0, 3'd0, 3'd0, 5'd25}; label = "m = 25"; end
                    default: begin word = {19'd0, 1'b1, 1'b0, 3'd3, 3'd0, 5'd24}; label = "m = 24, n = 3"; end
                endcase
                m.apb_write(A_DIV, word, err);
                m.apb_read(A_DIV, v);
                m.apb_read(A_STATUS, v);
                begin
                    logic [31:0] dv;
                    m.apb_read(A_DIV, dv);
                    check(err === 1'b1 && v[3] === 1'b1 && dv == v2, "refused",
                          $sformatf("%s: pslverr %b, error bit %b, DIV %h (was %h)", label, err, v[3], dv, v2));
                end
                m.apb_write(A_STATUS, 32'h8, err);           // clear the error bit
                m.apb_read(A_STATUS, v);
                check(v[3] === 1'b0, "err_clear", $sformatf("error bit %b after its clear", v[3]));
            end
            m.apb_write(A_DIV, v2, err);
            check(err === 1'b0, "good_write", $sformatf("the value in place written again: pslverr %b", err));
            check(seen_freq == 0 && seen_search == 0 && m.lock === 1'b1 && lock_rises == 0, "undisturbed",
                  $sformatf("%0d cycles in FREQ, %0d in SEARCH, lock %b (rose %0d times)", seen_freq, seen_search,
                            m.lock, lock_rises));
            hold_check(64);
        end
        // ---------------------------------------------------------------------------------
        C_FALSE_TRIP: begin
            integer cyc, lock_low;
            m.edges = 1'b0;                         // phase mode: only mux_out and fb toggle
            m.ripple_v = 2e-3;
            m.ripple_hz = 1e6;
            note("phase mode; the parameter file's budgeted noise; 2 mV peak of 1 MHz on the supply");
            start_and_lock(23, 7, 1'b1, ok);
            ref_cycles(64);
            clear_counts();
            lock_low = 0;
            for (cyc = 0; cyc < 65536; cyc++) begin
                @(posedge m.ref_clk); #1;
                if (m.lock !== 1'b1) lock_low = lock_low + 1;
            end
            note($sformatf("2^16 reference cycles in lock: %0d windows closed, %0d failed, %0d lol rises, lock low in %0d cycles",
                           windows_in_track, fails_in_track, lol_rises, lock_low));
            check(lol_rises == 0 && lock_low == 0, "no_lol",
                  $sformatf("lol rises %0d, lock low in %0d cycles of 65536", lol_rises, lock_low));
            check(windows_in_track >= 2040, "windows", $sformatf("%0d lock windows closed (2048 expected)", windows_in_track));
        end
        // ---------------------------------------------------------------------------------
        default: begin
            $display("logic_tb: unknown case %s", cname);
            $finish(1);
        end
        endcase
        finish_case();
    end
endmodule
