// ctrl_tb: directed self-checking unit bench of mudlark_ctrl (the logic), in Icarus.
//
// A unit bench, not the specification's logic bench (which closes the loop around the
// real-number model).  Its stimulus is written here and kept minimal:
//   - ref_clk, 25 MHz, which a case may stop and restart;
//   - the DCO as a line: f = f_scale * 282 MHz * 1.058^band * (1 + 0.16 * fine / 4096)
//     (bands about 6 % apart, a fine range of 16 %, 23.4 kHz per LSB near 600 MHz: the dco
//     bench's figures in round numbers), times (1 + drift), and times (1 + slip) while the
//     loop is closed (ACQUIRE, TRACK: a DCO that the loop cannot pull, for the slipping cases);
//   - fb: held low while div_rst_n is low; its first rising edge one divider period
//     N / f (N = m + n/8) after the release, then every period, 50 % duty; the DCO's phase is
//     integrated across code changes; each edge 50 ps late with a seeded 8.5 ps rms jitter
//     (clipped to 0..100 ps), the jitter the architecture budgets;
//   - early: fb sampled on ref rising, passed on ref falling (the BBPD's retiming flop); a
//     case may force it;
//   - count: DCO cycles while cnt_gate is high, floor(f * t_gate + u) with a seeded u in [0, 1),
//     given 3 ns after the gate falls; 0 while cnt_clear is high.
// Monitors, all the time: no unknown output after reset; oe high only in TRACK with lock;
// band, d, n, frac_en and the divider's reset move only with oe low since the last edge.
// Each case prints "case NAME: pass" or "case NAME: miss (k failed checks)"; the last line is
// "ctrl_tb failures = N" (failed checks, all cases).
`timescale 1ps / 1fs
module ctrl_tb;
    // ---- states of mudlark_seq (as encoded there) ----
    localparam int S_OFF = 0, S_BIAS = 1, S_DCO = 2, S_SEARCH = 3, S_FREQ = 4, S_ARST = 5,
                   S_ACQ = 6, S_TRACK = 7, S_FAIL = 8, S_STOP = 9, S_HOLD = 10,
                   S_SHIFT = 11;
    localparam logic [7:0] A_CTRL = 8'h00, A_DIV = 8'h04, A_GAIN = 8'h08, A_SEARCH = 8'h0C,
                           A_FSTEP = 8'h10, A_LOCK = 8'h14, A_ACQ = 8'h18, A_MAN = 8'h1C,
                           A_STATUS = 8'h20, A_CAL = 8'h24;
    localparam real T_REF = 40000.0;          // ps

    // ---- DUT ----
    logic        ref_clk = 1'b0, rst_n, en = 1'b0;   // rst_n unknown until the first reset
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    wire  [31:0] prdata;
    wire         pready, pslverr;
    logic        fb = 1'b0, early = 1'b0;
    logic [9:0]  count = '0;
    wire         bias_en, fast, dco_en, div_rst_n, frac_en, cnt_gate, cnt_clear, oe;
    wire         lock, lol, cal_fail;
    wire  [3:0]  band, d;
    wire  [11:0] fine;
    wire  [2:0]  n;

    mudlark_ctrl dut (.*);

    // ---- stimulus: reference ----
    bit ref_on = 1'b1;
    always begin
        #(T_REF / 2);
        if (ref_on) ref_clk = ~ref_clk;
        else        ref_clk = 1'b0;
    end

    // ---- stimulus: DCO, divider, BBPD, cycle counter ----
    real f_scale = 1.0, drift = 0.0, slip = 0.0;
    int  seed = 7;

    function automatic int st();
        return int'(dut.u_seq.st);
    endfunction
    function automatic real f_line(input int b, input int c);
        return f_scale * 282.0e6 * (1.058 ** b) * (1.0 + 0.16 * c / 4096.0) * (1.0 + drift);
    endfunction
    function automatic real f_now();
        real f;
        f = f_line(band, fine);
        if (st() == S_ACQ || st() == S_SHIFT || st() == S_TRACK) f = f * (1.0 + slip);
        return f;
    endfunction
    function automatic real n_div();
        return 16.0 + d + (frac_en ? n / 8.0 : 0.0);
    endfunction

    // divider: fb low in reset; its first rise one period N / f after the release, then at
    // every N DCO cycles, 50 % duty.  The DCO's phase is integrated: the code, band and divider
    // setting change on reference edges, and the frequency with them, mid-period.
    event    f_changed;
    real     fb_jitter_ps = 8.5;      // rms, each fb edge (the architecture's jitter budget)
    int      jit_seed = 11;
    always @(posedge ref_clk) begin #1; -> f_changed; end
    always begin : divider
        real     ph, f_cur, thr, dt, jit;
        realtime t_upd;
        int      k_half;
        fb = 1'b0;
        wait (div_rst_n === 1'b1 && dco_en === 1'b1);
        ph = 0.0;  t_upd = $realtime;  f_cur = f_now();  k_half = 1;
        while (div_rst_n === 1'b1 && dco_en === 1'b1) begin
            thr = k_half * n_div() / 2.0;                  // DCO cycles to the next fb edge
            dt  = (thr - ph) / f_cur * 1.0e12;
            if (dt < 0.0) dt = 0.0;
            fork
                #(dt);
                @(f_changed or negedge div_rst_n or negedge dco_en);
            join_any
            disable fork;
            ph = ph + f_cur * ($realtime - t_upd) * 1.0e-12;
            t_upd = $realtime;
            if (ph >= thr - 1.0e-6) begin
                // rises at k N, falls at (k + 1/2) N; each edge 50 ps late with its jitter
                jit = 50.0 + $dist_normal(jit_seed, 0, $rtoi(fb_jitter_ps * 10.0)) / 10.0;
                jit = jit < 0.0 ? 0.0 : (jit > 100.0 ? 100.0 : jit);
                fb <= #(jit) (k_half % 2 == 0);
                k_half++;
            end
            f_cur = f_now();
        end
    end

    // BBPD: fb sampled on ref rising, retimed on ref falling; a case may force the decision
    bit   force_early = 1'b0, forced_value = 1'b0;
    logic bb_sample = 1'b0;
    always @(posedge ref_clk) bb_sample = fb;
    always @(negedge ref_clk) early <= force_early ? forced_value : bb_sample;

    // cycle counter
    realtime t_open;
    int      last_cnt_given;
    real     last_f_gate;
    always @(posedge cnt_gate) t_open = $realtime;
    always @(negedge cnt_gate) begin : counter_close
        real f;
        int  c;
        f = f_now();
        c = $rtoi($floor(($realtime - t_open) * 1.0e-12 * f + ($urandom(seed) % 1000) / 1000.0));
        seed = seed + 1;
        last_cnt_given = c;
        last_f_gate = f;
        #3000 count = c[9:0];
    end
    always @(posedge cnt_clear) count = '0;

    // ---- bookkeeping ----
    int failures = 0, case_fail = 0;
    string case_name;
    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_fail++;
            $display("  FAIL [%s] %s at %0.3f us", case_name, what, $realtime / 1.0e6);
        end
    endtask
    task automatic begin_case(input string name);
        case_name = name;
        case_fail = 0;
    endtask
    task automatic end_case();
        if (case_fail == 0) $display("case %s: pass", case_name);
        else                $display("case %s: miss (%0d failed checks)", case_name, case_fail);
    endtask

    // ---- monitors ----
    bit      mon_on = 1'b0;
    realtime t_oe_fall = 0;
    always @(negedge oe) t_oe_fall = $realtime;
    // no unknown output after reset
    always @(posedge ref_clk or negedge ref_clk)
        // (the reduction XOR is unknown when any bit is; Icarus 13's $isunknown misreads a
        // concatenation)
        if (mon_on && (^{prdata, pready, pslverr, bias_en, fast, dco_en, band, fine, d, n,
                         frac_en, div_rst_n, cnt_gate, cnt_clear, oe, lock, lol, cal_fail}) === 1'bx)
            check(1'b0, $sformatf("unknown output: prdata %h pready %b pslverr %b bias %b fast %b dco %b band %h fine %h d %h n %h frac %b drst %b gate %b clear %b oe %b lock %b lol %b cal_fail %b",
                                  prdata, pready, pslverr, bias_en, fast, dco_en, band, fine, d, n, frac_en,
                                  div_rst_n, cnt_gate, cnt_clear, oe, lock, lol, cal_fail));
    // oe only in TRACK with lock
    always @(posedge ref_clk)
        if (mon_on && oe === 1'b1) check(st() == S_TRACK && dut.lock_q, "oe high outside TRACK with lock");
    // the band, the divider setting and its reset move only with oe low since the last edge
    always @(band or d or n or frac_en or negedge div_rst_n)
        if (mon_on && rst_n) check(oe === 1'b0 && $realtime - t_oe_fall >= T_REF * 0.9,
                                   "band or divider moved without oe low a cycle before");

    // ---- APB ----
    task automatic apb_write(input logic [7:0] a, input logic [31:0] v, output bit err);
        @(negedge ref_clk);
        psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = v;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        err = pslverr;
        #1;
        @(negedge ref_clk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask
    task automatic wr(input logic [7:0] a, input logic [31:0] v);
        bit e;
        apb_write(a, v, e);
        check(!e, $sformatf("write of %h to %h answered pslverr", v, a));
    endtask
    task automatic apb_read(input logic [7:0] a, output logic [31:0] v);
        @(negedge ref_clk);
        psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        v = prdata;
        #1;
        @(negedge ref_clk);
        psel = 1'b0; penable = 1'b0;
    endtask

    // ---- helpers ----
    task automatic cycles(input int k);
        repeat (k) @(posedge ref_clk);
    endtask
    // wait for a state, at most max reference cycles; ok = reached
    task automatic wait_state(input int s, input int max, output bit ok);
        ok = 1'b0;
        for (int i = 0; i < max && !ok; i++) begin
            @(posedge ref_clk);
            #1;
            if (st() == s) ok = 1'b1;
        end
    endtask
    task automatic wait_lock(input int max, output bit ok);
        ok = 1'b0;
        for (int i = 0; i < max && !ok; i++) begin
            @(posedge ref_clk);
            #1;
            if (lock === 1'b1 && oe === 1'b1) ok = 1'b1;
        end
    endtask
    function automatic logic [31:0] div_word(input int m, input int nn, input bit fr);
        return {19'd0, fr, 1'b0, nn[2:0], 3'd0, m[4:0]};
    endfunction
    // fresh start: reset, default registers, stimulus knobs cleared
    task automatic restart_dut();
        mon_on = 1'b0;
        en = 1'b0; ref_on = 1'b1; f_scale = 1.0; drift = 0.0; slip = 0.0; force_early = 1'b0;
        rst_n = 1'b0;
        #(T_REF * 2.3);
        rst_n = 1'b1;
        cycles(3);
        mon_on = 1'b1;
    endtask
    task automatic start_and_lock(input int m, input int nn, input bit fr, output real t_us,
                                  output bit ok);
        realtime t0;
        wr(A_DIV, div_word(m, nn, fr));
        @(negedge ref_clk);
        en = 1'b1;
        t0 = $realtime;
        wait_lock(1000, ok);
        t_us = ($realtime - t0) / 1.0e6;
    endtask
    // the DCO's frequency against the target, in percent
    function automatic real freq_err_pct();
        return (f_line(band, fine) / (n_div() * 25.0e6) - 1.0) * 100.0;
    endfunction

    // The frequency step as the architecture states it (section 4), an independent
    // integer version of freq_calc for the exact check.
    function automatic int floor_div(input longint a, input longint b);
        longint q;
        q = a / b;
        if ((a % b != 0) && ((a < 0) != (b < 0))) q = q - 1;
        return int'(q);
    endfunction
    // the move by the nominal gain (1068 / 16 LSB a count), rounded half away from zero
    function automatic int nominal_move(input int e);
        int q;
        q = floor_div(longint'(e < 0 ? -e : e) * 1068 + 8, 16);
        return e < 0 ? -q : q;
    endfunction
    function automatic int clamp_code(input int x);
        return x < 0 ? 0 : (x > 4095 ? 4095 : x);
    endfunction

    // ---- cases ----
    bit ok, e;
    logic [31:0] v;
    real t_us;
    int k, b_exp, code_exp;

    // records made while the logic runs (filled by the watchers below)
    int      rel_band[$];          // band at each divider release in SEARCH
    realtime rel_time[$];
    int      cnt_c[$];             // counts given, and the code at each gate
    int      cnt_code[$];
    int      gate_cycles[$];
    bit      clr_before_gate[$];
    int      arst_code[$];
    int      arst_band[$];
    int      gear_without_pass = 0;
    int      lock_seen = 0, gear_seen = 0;
    always @(posedge div_rst_n) if (st() == S_SEARCH) begin
        rel_band.push_back(band);
        rel_time.push_back($realtime);
    end
    always @(posedge cnt_gate) begin : gate_watch
        int c;
        cnt_code.push_back(fine);
        clr_before_gate.push_back(cnt_clear === 1'b0);
        c = 0;
        while (cnt_gate === 1'b1) begin
            @(posedge ref_clk);
            #1;
            c++;
        end
        gate_cycles.push_back(c);
        #3500 cnt_c.push_back(count);
    end
    always @(posedge ref_clk) begin
        if (st() == S_ARST && dut.u_seq.ph == 3'd0) begin
            arst_code.push_back(fine);
            arst_band.push_back(band);
        end
    end
    // the gear shifts only on a passing acquisition window (design review R3)
    always @(posedge ref_clk) begin
        if (mon_on && dut.u_seq.st == S_ACQ && dut.u_seq.st_d == S_SHIFT && !dut.lk_pass) gear_without_pass++;
        if (lock === 1'b1) lock_seen++;
        if (dut.gear === 1'b1) gear_seen++;
    end
    task automatic clear_records();
        rel_band.delete(); rel_time.delete(); cnt_c.delete(); cnt_code.delete();
        gate_cycles.delete(); clr_before_gate.delete(); arst_code.delete(); arst_band.delete();
        gear_without_pass = 0; lock_seen = 0; gear_seen = 0;
    endtask

    // SAR as the architecture states it, on the line above: the expected trial bands
    // (into trials) and the band it ends on
    int trials[4];
    function automatic int sar_expect(input real target, input int code);
        int r;
        r = 0;
        for (int bit_i = 3; bit_i >= 0; bit_i--) begin
            trials[3 - bit_i] = r | (1 << bit_i);
            if (f_line(r | (1 << bit_i), code) <= target) r = r | (1 << bit_i);
        end
        return r;
    endfunction

    initial begin
        realtime t0, t1;
        int   be, de, fe;
        $timeformat(-6, 3, " us", 10);

        // ---------------------------------------------------------------------------------
        begin_case("registers");
        restart_dut();
        apb_read(A_CTRL, v);   check(v == 32'h1, $sformatf("CTRL reset %h", v));
        apb_read(A_DIV, v);    check(v == div_word(24, 0, 1), $sformatf("DIV reset %h", v));
        apb_read(A_GAIN, v);   check(v == 32'h389D, $sformatf("GAIN reset %h", v));
        apb_read(A_SEARCH, v); check(v == {4'd0, 12'd456, 12'd0, 4'd8}, $sformatf("SEARCH reset %h", v));
        apb_read(A_FSTEP, v);  check(v == 32'd1068, $sformatf("FSTEP reset %h", v));
        apb_read(A_LOCK, v);   check(v == {8'd32, 3'd0, 5'd20, 3'd0, 5'd6, 2'd0, 6'd32},
                                     $sformatf("LOCK reset %h", v));
        apb_read(A_ACQ, v);    check(v == 32'd8, $sformatf("ACQ reset %h", v));
        apb_read(A_MAN, v);    check(v == {4'd0, 12'd2048, 12'd0, 4'd8}, $sformatf("MAN reset %h", v));
        check(pready === 1'b1, "pready not 1");
        // refused writes: ignored, pslverr on that access, error bit set
        for (int i = 0; i < 4; i++) begin
            k = (i == 0) ? 15 : (i == 1) ? 25 : (i == 2) ? 0 : 31;
            apb_write(A_DIV, div_word(k, 0, 1), e);
            check(e, $sformatf("m %0d not answered with pslverr", k));
        end
        apb_write(A_DIV, div_word(24, 1, 1), e);  check(e, "(m, n) (24, 1) not refused");
        apb_write(A_DIV, div_word(24, 7, 0), e);  check(e, "(m, n) (24, 7), integer mode, not refused");
        apb_read(A_DIV, v);    check(v == div_word(24, 0, 1), $sformatf("DIV changed by a refused write: %h", v));
        apb_read(A_STATUS, v); check(v[3], "error bit not set by a refused write");
        wr(A_STATUS, 32'h8);
        apb_read(A_STATUS, v); check(!v[3], "error bit not cleared by writing 1");
        apb_write(A_DIV, div_word(16, 7, 1), e);  check(!e, "(m, n) (16, 7) refused");
        apb_read(A_DIV, v);    check(v == div_word(16, 7, 1), "(m, n) (16, 7) not taken");
        apb_write(A_DIV, div_word(23, 7, 0), e);  check(!e, "(m, n) (23, 7), integer mode, refused");
        apb_write(A_DIV, div_word(24, 0, 0), e);  check(!e, "(m, n) (24, 0) refused");
        apb_read(A_STATUS, v); check(!v[3], "error bit set by accepted writes");
        apb_write(A_SEARCH, 32'h01C8_0000, e);    check(e, "W 0 not refused");
        apb_write(A_LOCK, {8'd32, 3'd0, 5'd20, 3'd0, 5'd6, 2'd0, 6'd7}, e); check(e, "window 7 not refused");
        apb_write(A_LOCK, {8'd32, 3'd0, 5'd0, 3'd0, 5'd6, 2'd0, 6'd32}, e); check(e, "run limit 0 not refused");
        apb_write(A_FSTEP, 32'd0, e);             check(e, "gain 0 not refused");
        apb_write(A_ACQ, 32'd0, e);               check(e, "acquisition limit 0 not refused");
        apb_write(A_CAL, 32'd1, e);               check(e, "write to CAL (read only) not refused");
        apb_write(8'h40, 32'd1, e);               check(e, "write to an unmapped address not refused");
        apb_read(A_LOCK, v);   check(v[5:0] == 6'd32 && v[20:16] == 5'd20, "LOCK changed by a refused write");
        apb_read(A_STATUS, v); check(v[3], "error bit not set");
        check(st() == S_OFF && !bias_en && !dco_en, "writes started the loop");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("sequencer_timing");
        restart_dut();
        wr(A_DIV, div_word(24, 0, 1));
        @(negedge ref_clk);
        en = 1'b1;
        k = 0;
        while (bias_en !== 1'b1 && k < 10) begin @(posedge ref_clk); #1; k++; end
        check(k == 3, $sformatf("bias_en rose %0d edges after en (2 synchroniser + 1)", k));
        check(fast === 1'b1, "fast not high with bias_en");
        check(dco_en === 1'b0, "dco_en with bias_en");
        k = 0;
        while (dco_en !== 1'b1 && k < 40) begin @(posedge ref_clk); #1; k++; end
        check(k == 25, $sformatf("dco_en rose %0d cycles after bias_en (25)", k));
        k = 0;
        while (fast !== 1'b0 && k < 20) begin @(posedge ref_clk); #1; k++; end
        check(k == 8, $sformatf("fast fell %0d cycles after dco_en (8)", k));
        check(st() == S_SEARCH, "not in SEARCH at the DCO state's end");
        check(div_rst_n === 1'b0 && band == 4'd8 && fine == 12'd456,
              $sformatf("SEARCH entry: div_rst_n %b band %0d fine %0d", div_rst_n, band, fine));
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("band_search_sar");
        restart_dut();
        clear_records();
        start_and_lock(24, 0, 1, t_us, ok);
        b_exp = sar_expect(600.0e6, 456);
        check(rel_band.size() == 4, $sformatf("%0d divider releases in SEARCH (4)", rel_band.size()));
        for (int i = 0; i < 4 && i < rel_band.size(); i++)
            check(rel_band[i] == trials[i], $sformatf("step %0d: trial band %0d, expected %0d", i,
                                                      rel_band[i], trials[i]));
        for (int i = 1; i < rel_time.size(); i++)
            check(rel_time[i] - rel_time[i - 1] == 11 * T_REF,
                  $sformatf("step %0d: %0.1f cycles after the last (W + 3, 11)", i,
                            (rel_time[i] - rel_time[i - 1]) / T_REF));
        check(arst_band.size() > 0 && arst_band[0] == b_exp,
              $sformatf("search ended on band %0d, expected %0d", arst_band.size() ? arst_band[0] : -1, b_exp));
        $display("  search of 600 MHz: band %0d; lock in %0.2f us (unit bench stimulus)", b_exp, t_us);
        check(ok, "no lock at 600 MHz");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("freq_step_arithmetic");
        // the counts and codes of the last run: gate 16 cycles, clear before the gate, the
        // codes by the architecture's rule from the counts given, and the result within 0.5 %
        check(cnt_c.size() == 2, $sformatf("%0d counts (2)", cnt_c.size()));
        foreach (gate_cycles[i]) check(gate_cycles[i] == 16, $sformatf("gate %0d open %0d cycles (16)", i, gate_cycles[i]));
        foreach (clr_before_gate[i]) check(clr_before_gate[i], "cnt_clear high when the gate opened");
        if (cnt_c.size() == 2 && arst_code.size() > 0) begin
            int tgt, e0, e1, c1_exp, dfv, dcv, q, c2;
            tgt = 16 * 24;
            e0 = tgt - cnt_c[0];
            c1_exp = clamp_code(cnt_code[0] + nominal_move(e0));
            check(cnt_code[0] == 456, $sformatf("first count at code %0d (456)", cnt_code[0]));
            check(cnt_code[1] == c1_exp, $sformatf("first move to %0d, expected %0d (count %0d)",
                                                    cnt_code[1], c1_exp, cnt_c[0]));
            e1 = tgt - cnt_c[1];
            dfv = cnt_code[1] - cnt_code[0];
            dcv = cnt_c[1] - cnt_c[0];
            if ((dcv >= 2 && dfv > 0) || (dcv <= -2 && dfv < 0)) begin
                q = floor_div(longint'(e1 < 0 ? -e1 : e1) * (dfv < 0 ? -dfv : dfv) + (dcv < 0 ? -dcv : dcv) / 2,
                              dcv < 0 ? -dcv : dcv);
                c2 = cnt_code[1] + (e1 < 0 ? -q : q);
            end else begin
                c2 = cnt_code[1] + nominal_move(e1);
            end
            check(arst_code[0] == clamp_code(c2), $sformatf("last move to %0d, expected %0d (counts %0d %0d)",
                                                            arst_code[0], clamp_code(c2), cnt_c[0], cnt_c[1]));
            t_us = (f_line(arst_band[0], arst_code[0]) / 600.0e6 - 1.0) * 100.0;
            $display("  counts %0d, %0d at codes %0d, %0d; final code %0d: %+0.3f %% from 600 MHz",
                     cnt_c[0], cnt_c[1], cnt_code[0], cnt_code[1], arst_code[0], t_us);
            check(t_us < 0.5 && t_us > -0.5, "frequency step left the DCO more than 0.5 % off");
        end else check(1'b0, "no counts or no ARST recorded");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("acquire_entry_and_gear");
        // divider held one cycle and released on a reference edge; the dlf opened one cycle
        // after; the gear shifts only on a passing acquisition window; oe with lock in TRACK
        restart_dut();
        clear_records();
        wr(A_DIV, div_word(20, 3, 1));
        @(negedge ref_clk);
        en = 1'b1;
        wait_state(S_ARST, 400, ok);
        check(ok, "ARST not reached");
        check(div_rst_n === 1'b0 && dut.preset === 1'b1, "ARST: divider not held or loop not preset");
        @(posedge ref_clk); #1;
        check(div_rst_n === 1'b1 && dut.preset === 1'b1, "divider not released one cycle later, or dlf opened early");
        @(posedge ref_clk); #1;
        check(dut.preset === 1'b0 && st() == S_ACQ, "dlf not opened one cycle after the release");
        wait_lock(600, ok);
        check(ok, "no lock at (20, 3)");
        check(gear_without_pass == 0, $sformatf("gear shifted %0d times without a passing window", gear_without_pass));
        check(dut.gear === 1'b1 && st() == S_TRACK, "not in TRACK in the tracking gear with lock");
        t_us = freq_err_pct();
        $display("  locked at (20, 3): DCO %+0.4f %% from 503.125 MHz", t_us);
        check(t_us < 0.05 && t_us > -0.05, "locked DCO more than 0.05 % off target");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("lock_holds_two_bad_windows");
        // in lock, a run of 21 equal decisions, 21 of the other (the phase comes back), then
        // four alternating: each run breaks the limit of 20 at one decision only, so at most
        // two windows in a row fail: lock and oe stay, lol stays low
        cycles(100);
        @(negedge ref_clk);
        force_early = 1'b1; forced_value = 1'b1;
        repeat (21) @(negedge ref_clk);
        forced_value = 1'b0;
        repeat (21) @(negedge ref_clk);
        repeat (4) begin
            forced_value = ~forced_value;
            @(negedge ref_clk);
        end
        force_early = 1'b0;
        t0 = $realtime;
        k = 0;
        while ($realtime - t0 < 200 * T_REF) begin
            @(posedge ref_clk); #1;
            if (oe !== 1'b1 || lock !== 1'b1 || lol !== 1'b0) k++;
        end
        check(k == 0, $sformatf("lock, oe or lol moved for %0d cycles after two long runs", k));
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("lol_three_windows");
        // decisions stuck at one value: every window fails its run test; lol after the third
        // failed window (not at once), oe and lock fall with it; then the search restarts
        cycles(10);
        @(negedge ref_clk);
        force_early = 1'b1; forced_value = 1'b1;
        t0 = $realtime;
        k = 0;
        while (lol !== 1'b1 && k < 200) begin @(posedge ref_clk); #1; k++; end
        check(k >= 64 && k <= 120, $sformatf("lol rose %0d cycles after the decisions stuck (the third failed window: 64 to 120)", k));
        check(oe === 1'b0 && lock === 1'b0, "oe or lock still high with lol");
        @(negedge ref_clk);
        force_early = 1'b0;
        wait_state(S_SEARCH, 5, ok);
        check(ok, "search not restarted after the loss of lock");
        wait_lock(1000, ok);
        check(ok, "no relock after the loss of lock");
        check(lol === 1'b0, "lol not cleared by the new lock");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("lol_rail_at_once");
        // the code driven to its top rail (strong tracking gains, decisions stuck late):
        // lol after 16 cycles there, well before three windows
        wr(A_GAIN, {4'd15, 4'd15, 4'd9, 4'd12});
        @(negedge ref_clk);
        force_early = 1'b1; forced_value = 1'b0;
        k = 0;
        while (lol !== 1'b1 && k < 200) begin @(posedge ref_clk); #1; k++; end
        check(k >= 16 && k <= 40, $sformatf("lol rose %0d cycles after the push to the rail (16 at the rail)", k));
        check(oe === 1'b0, "oe high with lol");
        @(negedge ref_clk);
        force_early = 1'b0;
        wr(A_GAIN, 32'h389D);
        wait_lock(1000, ok);
        check(ok, "no relock after the rail");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("slip_runs_never_lock");
        // a loop that cannot pull the DCO (2.5 % off while closed, acquisition gains 1/64 LSB):
        // runs of about 20 decisions; lock never claimed, gear never shifted; FAIL after
        // three failed acquisitions (design review R3)
        restart_dut();
        clear_records();
        wr(A_GAIN, {4'd1, 4'd7, 4'd0, 4'd0});
        slip = 0.025;
        start_and_lock(22, 5, 1, t_us, ok);
        wait_state(S_FAIL, 3000, ok);
        check(lock_seen == 0, $sformatf("lock claimed for %0d cycles by a slipping loop", lock_seen));
        check(gear_seen == 0, "gear shifted in a slipping loop");
        check(ok && cal_fail === 1'b1, "no FAIL after three failed acquisitions");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("slip_count_never_lock");
        // 10 % off while closed: runs of about 5 pass the run test; only the edge count
        // (35 fb edges in 32 cycles) refuses lock
        restart_dut();
        clear_records();
        wr(A_GAIN, {4'd1, 4'd7, 4'd0, 4'd0});
        slip = 0.10;
        start_and_lock(22, 5, 1, t_us, ok);
        wait_state(S_FAIL, 3000, ok);
        check(lock_seen == 0, $sformatf("lock claimed for %0d cycles by a slipping loop", lock_seen));
        check(gear_seen == 0, "gear shifted in a slipping loop");
        check(ok && cal_fail === 1'b1, "no FAIL after three failed acquisitions");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("band_step_up");
        // search at the top code ends one band low: the frequency step saturates high and
        // moves one band up, then locks
        restart_dut();
        clear_records();
        wr(A_SEARCH, {4'd0, 12'd4095, 12'd0, 4'd8});
        start_and_lock(24, 0, 1, t_us, ok);
        b_exp = sar_expect(600.0e6, 4095);
        apb_read(A_CAL, v);
        check(v[13:12] == 2'd1, $sformatf("%0d band moves (1)", v[13:12]));
        check(arst_band.size() > 0 && arst_band[0] == b_exp + 1,
              $sformatf("ARST on band %0d, expected %0d", arst_band.size() ? arst_band[0] : -1, b_exp + 1));
        check(ok, "no lock after the band step");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("band_step_down");
        // the DCO drifts 8 % fast after the search: the frequency step saturates low and moves
        // one band down, then locks
        restart_dut();
        clear_records();
        wr(A_DIV, div_word(21, 1, 1));
        @(negedge ref_clk);
        en = 1'b1;
        wait_state(S_FREQ, 400, ok);
        b_exp = band;                   // the search's band
        drift = 0.08;
        wait_lock(1000, ok);
        apb_read(A_CAL, v);
        check(v[13:12] == 2'd1, $sformatf("%0d band moves (1)", v[13:12]));
        check(band == b_exp - 1, $sformatf("locked on band %0d, the search's was %0d", band, b_exp));
        check(ok, "no lock after the band step down");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("acquire_rail_band_move");
        // a target the frequency step leaves near the top of its band (search code 3500, so the
        // search picks band 10 for 568.75 MHz and the step ends near code 3800), and a DCO that
        // drifts 1.5 % slow as ACQUIRE begins: the target now lies 100 codes above the top,
        // the acquisition gear runs the code into its top rail, and after 16 cycles there the
        // logic moves one band up and repeats FREQ (a band move, not a failed acquisition)
        restart_dut();
        clear_records();
        wr(A_SEARCH, {4'd0, 12'd3500, 12'd0, 4'd8});
        wr(A_DIV, div_word(22, 6, 1));
        @(negedge ref_clk);
        en = 1'b1;
        wait_state(S_ARST, 400, ok);
        b_exp = band;
        drift = -(4195.0 - fine) / 25600.0;
        wait_state(S_FREQ, 400, ok);
        check(ok && band == b_exp + 1, $sformatf("FREQ again on band %0d after the rail (%0d expected)", band, b_exp + 1));
        apb_read(A_CAL, v);
        check(v[13:12] == 2'd1 && v[17:16] == 2'd0,
              $sformatf("%0d band moves (1), %0d failed acquisitions (0) as FREQ starts again", v[13:12], v[17:16]));
        wait_lock(1000, ok);
        check(ok, "no lock after the band move from ACQUIRE");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("cal_fail_band15");
        // the DCO too slow for 600 MHz: search ends on band 15, the step saturates high: FAIL
        restart_dut();
        f_scale = 0.55;
        wr(A_DIV, div_word(24, 0, 1));
        @(negedge ref_clk);
        en = 1'b1;
        wait_state(S_FAIL, 600, ok);
        check(ok, "no FAIL");
        cycles(2);
        check(cal_fail === 1'b1 && lock === 1'b0 && oe === 1'b0 && dco_en === 1'b0 && band == 4'd15,
              $sformatf("FAIL: cal_fail %b lock %b oe %b dco_en %b band %0d", cal_fail, lock, oe, dco_en, band));
        cycles(200);
        check(st() == S_FAIL, "FAIL left by itself");
        // a new target restarts the calibration, here one the DCO reaches
        f_scale = 1.0;
        wr(A_DIV, div_word(23, 0, 1));
        wait_lock(1000, ok);
        check(ok && cal_fail === 1'b0, "no lock after a new target from FAIL");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("cal_fail_band0");
        restart_dut();
        f_scale = 1.6;
        wr(A_DIV, div_word(16, 0, 1));
        @(negedge ref_clk);
        en = 1'b1;
        wait_state(S_FAIL, 600, ok);
        check(ok, "no FAIL");
        cycles(2);
        check(cal_fail === 1'b1 && band == 4'd0 && dco_en === 1'b0 && oe === 1'b0,
              $sformatf("FAIL: cal_fail %b band %0d dco_en %b", cal_fail, band, dco_en));
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("reference_loss");
        // the reference stops in lock: oe, lock fall and lol rises from the fb domain while
        // the reference is away; on its return the search restarts and the loop relocks
        restart_dut();
        start_and_lock(19, 3, 1, t_us, ok);
        check(ok, "no lock before the reference loss");
        cycles(50);
        @(negedge ref_clk);
        ref_on = 1'b0;
        t0 = $realtime;
        fork
            wait (oe === 1'b0);
            #(2.0e6);
        join_any
        disable fork;
        t1 = $realtime - t0;
        check(t1 < 700.0e3, $sformatf("oe fell %0.0f ns after the reference stopped", t1 / 1.0e3));
        #(3.0e6);
        check(oe === 1'b0 && lock === 1'b0 && lol === 1'b1,
              $sformatf("reference away: oe %b lock %b lol %b", oe, lock, lol));
        ref_on = 1'b1;
        wait_state(S_SEARCH, 10, ok);
        check(ok, "search not restarted on the reference's return");
        wait_lock(1000, ok);
        check(ok && lol === 1'b0, "no relock after the reference's return");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("retune_in_band");
        // (19,3) to (19,4), 0.65 %: the new target lies in the band: FREQ, not SEARCH
        cycles(20);
        k = 0;
        wr(A_DIV, div_word(19, 4, 1));
        t0 = $realtime;
        begin : watch_search
            bit relocked;
            relocked = 1'b0;
            for (int i = 0; i < 1000 && !relocked; i++) begin
                @(posedge ref_clk); #1;
                if (st() == S_SEARCH) k++;
                if (st() == S_TRACK && lock === 1'b1 && oe === 1'b1 && i > 5) relocked = 1'b1;
            end
            check(relocked, "no relock after the retune");
        end
        check(k == 0, "the retune went through SEARCH");
        t_us = freq_err_pct();
        check(t_us < 0.05 && t_us > -0.05, $sformatf("retuned DCO %+0.3f %% off", t_us));
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("mode_change");
        // fractional (19,4) to integer 19: frac_en low and n = 0 at the divider, relock at 475 MHz
        wr(A_DIV, div_word(19, 4, 0));
        cycles(4);                      // HOLD, FREQ's first cycle with the divider held
        check(frac_en === 1'b0 && n == 3'd0, $sformatf("integer mode: frac_en %b n %0d", frac_en, n));
        wait_lock(1000, ok);
        check(ok, "no relock in integer mode");
        t_us = (f_line(band, fine) / 475.0e6 - 1.0) * 100.0;
        check(t_us < 0.05 && t_us > -0.05, $sformatf("integer-mode DCO %+0.3f %% off 475 MHz", t_us));
        // back to fractional
        wr(A_DIV, div_word(19, 4, 1));
        cycles(4);
        check(frac_en === 1'b1 && n == 3'd4, "fractional mode not restored at the divider");
        wait_lock(1000, ok);
        check(ok, "no relock in fractional mode");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("retune_new_band");
        // (19,4) to (16,0), 16 % down: outside the band: SEARCH, relock at 400 MHz
        k = 0;
        wr(A_DIV, div_word(16, 0, 1));
        begin : watch_search2
            bit relocked;
            relocked = 1'b0;
            for (int i = 0; i < 1000 && !relocked; i++) begin
                @(posedge ref_clk); #1;
                if (st() == S_SEARCH) k++;
                if (st() == S_TRACK && lock === 1'b1 && oe === 1'b1 && i > 5) relocked = 1'b1;
            end
            check(relocked, "no relock at 400 MHz");
        end
        check(k > 0, "the large retune did not search");
        t_us = freq_err_pct();
        check(t_us < 0.05 && t_us > -0.05, $sformatf("400 MHz DCO %+0.3f %% off", t_us));
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("en_low");
        // en low: oe falls (third edge: two synchroniser flops), DCO and bias two cycles later
        @(negedge ref_clk);
        en = 1'b0;
        k = 0;
        while (oe !== 1'b0 && k < 10) begin @(posedge ref_clk); #1; k++; end
        check(k == 3, $sformatf("oe fell %0d edges after en (3)", k));
        check(dco_en === 1'b1 && bias_en === 1'b1, "DCO or bias off with oe");
        @(posedge ref_clk); #1;
        check(dco_en === 1'b1 && bias_en === 1'b1, "DCO or bias off one cycle after oe");
        @(posedge ref_clk); #1;
        check(dco_en === 1'b0 && bias_en === 1'b0 && lock === 1'b0,
              $sformatf("two cycles after oe: dco_en %b bias_en %b lock %b", dco_en, bias_en, lock));
        // the enable bit alone does the same
        @(negedge ref_clk);
        en = 1'b1;
        wait_lock(1000, ok);
        check(ok, "no lock after en rose again");
        wr(A_CTRL, 32'h0);
        k = 0;
        while (oe !== 1'b0 && k < 10) begin @(posedge ref_clk); #1; k++; end
        check(k <= 1, $sformatf("oe fell %0d edges after the enable bit", k));
        wait_state(S_OFF, 5, ok);
        check(ok && dco_en === 1'b0 && bias_en === 1'b0, "enable bit low: DCO or bias still on");
        end_case();

        // ---------------------------------------------------------------------------------
        begin_case("manual_start_in_tracking");
        // ovr with start_track: no search, no frequency step; the band and code from MAN;
        // the loop starts in the tracking gear and locks
        restart_dut();
        clear_records();
        wr(A_MAN, {4'd0, 12'd572, 12'd0, 4'd13});   // the line's code for 600 MHz: 572.4
        wr(A_CTRL, 32'h7);
        wr(A_DIV, div_word(24, 0, 1));
        @(negedge ref_clk);
        en = 1'b1;
        k = 0;
        be = 0;
        begin : watch_manual
            bit locked;
            locked = 1'b0;
            for (int i = 0; i < 1000 && !locked; i++) begin
                @(posedge ref_clk); #1;
                if (st() == S_SEARCH || st() == S_FREQ || st() == S_ACQ) k++;
                if (band != 4'd13) be++;
                if (lock === 1'b1) locked = 1'b1;
            end
            check(locked, "no lock from the manual preset");
        end
        check(k == 0, "SEARCH, FREQ or ACQUIRE entered with ovr and start_track");
        check(be == 0, "band moved from the manual band");
        check(arst_code.size() == 1 && arst_code[0] == 572, "ARST not at the manual code");
        check(dut.gear === 1'b1, "not in the tracking gear");
        end_case();

        $display("ctrl_tb failures = %0d", failures);
        if (failures != 0) $fatal(1, "ctrl_tb: %0d failed checks", failures);
        $finish;
    end

    // a bench that hangs is a failure, by count of reference cycles
    initial begin
        repeat (400000) @(posedge ref_clk or negedge ref_clk);
        $display("ctrl_tb: stopped at its cycle limit (400000 reference edges), counted a failure");
        $display("ctrl_tb failures = %0d", failures + 1);
        $fatal(1, "ctrl_tb: cycle limit");
    end
endmodule
