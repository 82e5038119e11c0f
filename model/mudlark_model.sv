// mudlark_model: the real-number model of mudlark-phase closed around the logic mudlark_ctrl
// (the architecture, sections 3, 4 and 6). Every analog block is its view in model/*.sv, wired
// as the analog top mudlark_analog (spice/mudlark_analog.sp) is; mudlark_ctrl is the RTL itself.
// No ports: a bench instantiates it and drives it through the hooks below.
//
// Parameters: +params=FILE (model/fit.py's text file for one corner) is read at time 0; the
// model stops with an error if it is missing or incomplete.
//
// Hooks for benches (variables and tasks of this module, by hierarchical name):
//   reference   ref_hz (25e6), ref_phase_ps (first rising edge), ref_jitter (1: the reference's
//               white phase floor from the parameter file), tasks ref_stop(), ref_start()
//               (restarts with the same period, first edge one period after the call);
//               ref_step_ps = X delays the next rising edge and every later one by X ps (a
//               phase step: fb - ref falls by X).
//   supply      ripple_v (peak, V) and ripple_hz: vdd = vdd_nom + ripple_v sin(2 pi ripple_hz t).
//   noise       noise_on (0/1), seed_value (fixed; every stream is derived from it).
//   DCO         dco_shift: relative offset of the whole tuning (0 in the product): a target the
//               DCO cannot reach (cal_fail), a DCO off its fit (a slipping loop, band step off).
//               ring_delay_ps: the ring's enable (dco_dac's en) follows dco_en this much later
//               (0 in the product): the ring starts that much later, so its phase against the
//               reference at every later time moves by ring_delay_ps times its start frequency
//               (the start phase of a lock case; the logic runs on the reference, so moving the
//               reference alone moves everything alike).
//   edge mode   edges (1): the ring nodes, taps and clk_out toggle (runt monitor on); 0: phase
//               mode, only mux_out and fb toggle (long jitter runs; the divider, the cycle
//               counter and the output time error run from the ring's phase in both modes).
//   pins        rst_n, en; task apb_write(addr, data, err), apb_read(addr, data) on the
//               register port (one access, two reference cycles); task set_divider(m, n, frac, err)
//               writes the DIV register (the logic's map: m [4:0], n [10:8], frac [12]).
//   monitors    fb_ref_ps: fb - ref of the last reference cycle (nearest fb rise, NaN-free:
//               1e6 when no fb rise within half a period); runts (clk_out pulses or gaps under
//               0.4 T); div_errors (divider periods not m + n/8 in taps); lock-time bookkeeping
//               (t_en_rise, t_lock_rise, t_last_bad: the last reference cycle with |fb - ref|
//               over 50 ps); task lock_time_us(out) gives the specification's lock time at the
//               present time; te_open(file, os) writes the output time error once a reference
//               cycle (os > 1: os samples a cycle) until te_close().
//   assertions  mudlark_model_pkg::assert_errors counts every view's failed checks.
// Output time error: the output clock is tap t0 through out_buf (its delay is constant and
// left out); at each ideal reference edge t_k (no reference jitter) the ring's phase gives
//   TE_k = (N k - (phase(t_k) - phase(t_0))) / (N f_ref),   N = m + n/8 (frac) or m,
// positive when the output lags the ideal clock.
`timescale 1ps / 1fs
module mudlark_model;
    import mudlark_model_pkg::*;

    // ------------------------------------------------------------------ bench controls
    real    ref_hz = 25.0e6;
    real    ref_phase_ps = 1000.0;
    logic   ref_jitter = 1'b0;
    real    ripple_v = 0.0;
    real    ripple_hz = 1.0e6;
    logic   noise_on = 1'b0;
    integer seed_value = 1;
    real    dco_shift = 0.0;
    real    ring_delay_ps = 0.0;
    logic   edges = 1'b1;
    logic   rst_n;                      // high at time 0, low from 1 ps: a clean falling edge for
    logic   en = 1'b0;                  // every asynchronous reset (a bench releases it)
    initial begin rst_n = 1'b1; #1 rst_n = 1'b0; end
    integer m_set = 24, n_set = 0;      // what set_divider() last wrote (for N and the checks)
    logic   frac_set = 1'b1;

    // ------------------------------------------------------------------ parameters
    string params_file;
    real   tick_ns;
    initial begin
        if (!$value$plusargs("params=%s", params_file)) begin
            $display("mudlark_model: no +params=FILE given");
            $finish(1);
        end
        if (load(params_file) != 0) $finish(1);
        if ($value$plusargs("tick_ns=%f", tick_ns)) tick_s = tick_ns * 1e-9;
    end

    // ------------------------------------------------------------------ nets
    logic ref_clk = 1'b0;
    logic tick = 1'b0;
    real  vdd, vss;
    logic psel = 0, penable = 0, pwrite = 0;
    logic [7:0] paddr = 0;
    logic [31:0] pwdata = 0;
    wire [31:0] prdata;
    wire pready, pslverr;
    wire fb, early;
    wire [9:0] count;
    wire bias_en, fast, dco_en, div_rst_n, cnt_gate, cnt_clear, oe, lock, lol, cal_fail, frac_en;
    wire [3:0] band, d;
    wire [11:0] fine;
    wire [2:0] n;
    real iref_dco, iref_aux, vring;
    wire [7:0] p, t, s;
    wire mux_out, clk_out;
    real r_t, r_ph, r_f;
    integer r_seq;
    real te[8];
    real mux_ph;

    // ------------------------------------------------------------------ the logic
    mudlark_ctrl ctrl (
        .ref_clk(ref_clk), .rst_n(rst_n), .en(en),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .fb(fb), .early(early), .count(count),
        .bias_en(bias_en), .fast(fast), .dco_en(dco_en), .band(band), .fine(fine), .d(d), .n(n),
        .frac_en(frac_en), .div_rst_n(div_rst_n), .cnt_gate(cnt_gate), .cnt_clear(cnt_clear),
        .oe(oe), .lock(lock), .lol(lol), .cal_fail(cal_fail));

    // ------------------------------------------------------------------ the analog top
    // dco_en as the ring sees it: ring_delay_ps later (a transport delay; 0 in the product)
    logic dco_en_ring = 1'b0;
    always @(dco_en) dco_en_ring <= #(ring_delay_ps) dco_en;
    bias_gen xbias (.en(bias_en), .fast(fast), .iref_dco(iref_dco), .iref_aux(iref_aux),
                    .vdd(vdd), .vss(vss), .tick(tick));
    dco_dac xdac (.en(dco_en_ring), .fast(fast), .iref(iref_dco),
                  .f0(fine[0]), .f1(fine[1]), .f2(fine[2]), .f3(fine[3]), .f4(fine[4]),
                  .f5(fine[5]), .f6(fine[6]), .f7(fine[7]), .f8(fine[8]), .f9(fine[9]),
                  .f10(fine[10]), .f11(fine[11]), .vring(vring), .vdd(vdd), .vss(vss), .tick(tick));
    dco_core xcore (.vring(vring), .b0(band[0]), .b1(band[1]), .b2(band[2]), .b3(band[3]),
                    .p0(p[0]), .p1(p[1]), .p2(p[2]), .p3(p[3]), .p4(p[4]), .p5(p[5]), .p6(p[6]), .p7(p[7]),
                    .vdd(vdd), .vss(vss), .tick(tick), .noise_on(noise_on), .seed_in(seed_value * 7 + 1),
                    .shift(dco_shift), .edges(edges),
                    .r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq));
    genvar k;
    generate for (k = 0; k < 8; k++) begin : taps
        tap_buf #(.K(k)) xtb (.in(p[k]), .inb(p[(k + 4) % 8]), .enb(~dco_en_ring), .out(t[k]), .vdd(vdd), .vss(vss),
                              .r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq), .active(edges),
                              .err(te[k]));
    end endgenerate
    phase_sel xsel (.t0(t[0]), .t1(t[1]), .t2(t[2]), .t3(t[3]), .t4(t[4]), .t5(t[5]), .t6(t[6]), .t7(t[7]),
                    .s0(s[0]), .s1(s[1]), .s2(s[2]), .s3(s[3]), .s4(s[4]), .s5(s[5]), .s6(s[6]), .s7(s[7]),
                    .mux_out(mux_out), .vdd(vdd), .vss(vss),
                    .r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq),
                    .te0(te[0]), .te1(te[1]), .te2(te[2]), .te3(te[3]),
                    .te4(te[4]), .te5(te[5]), .te6(te[6]), .te7(te[7]), .run_n(div_rst_n),
                    .mux_ph(mux_ph));
    pointer xptr (.t0(t[0]), .t1(t[1]), .t2(t[2]), .t3(t[3]), .t4(t[4]), .t5(t[5]), .t6(t[6]), .t7(t[7]),
                  .mux_out(mux_out), .fb(fb), .n0(n[0]), .n1(n[1]), .n2(n[2]), .frac_en(frac_en),
                  .rst_n(div_rst_n),
                  .s0(s[0]), .s1(s[1]), .s2(s[2]), .s3(s[3]), .s4(s[4]), .s5(s[5]), .s6(s[6]), .s7(s[7]),
                  .vdd(vdd), .vss(vss), .r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq),
                  .te0(te[0]), .te1(te[1]), .te2(te[2]), .te3(te[3]),
                  .te4(te[4]), .te5(te[5]), .te6(te[6]), .te7(te[7]));
    mod_counter xcnt (.mux_out(mux_out), .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]),
                      .rst_n(div_rst_n), .fb(fb), .vdd(vdd), .vss(vss));
    bbpd xpd (.ref_clk(ref_clk), .fb(fb), .early(early), .vdd(vdd), .vss(vss), .seed_in(seed_value * 7 + 2));
    cycle_counter xcc (.t0(t[0]), .gate(cnt_gate), .clear(cnt_clear),
                       .q0(count[0]), .q1(count[1]), .q2(count[2]), .q3(count[3]), .q4(count[4]),
                       .q5(count[5]), .q6(count[6]), .q7(count[7]), .q8(count[8]), .q9(count[9]),
                       .vdd(vdd), .vss(vss), .r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq),
                       .te0(te[0]));
    out_buf xout (.t0(t[0]), .t4(t[4]), .oe(oe), .clk_out(clk_out), .vdd(vdd), .vss(vss));

    // ------------------------------------------------------------------ model time step, supply
    initial begin
        vss = 0.0;
        vdd = 0.0;
        wait (loaded == 1);
        vdd = vdd_nom;
        forever begin
            #(tick_s * 0.5e12) tick = 1'b1;
            vdd = vdd_nom + ripple_v * $sin(6.283185307179586 * ripple_hz * $realtime * 1e-12);
            #(tick_s * 0.5e12) tick = 1'b0;
        end
    end

    // ------------------------------------------------------------------ reference
    logic   ref_run = 1'b1;
    real    ref_step_ps = 0.0;          // > 0: the next edge and every later one come this much later
    real    ref_t0;                     // ps, the ideal edge grid's origin
    longint ref_k = 0;                  // ideal rising edges so far
    event   ref_edge_ideal;             // at each ideal rising edge (time ref_ideal)
    real    ref_ideal;
    initial begin : refgen
        real period, j, sigma;
        wait (loaded == 1);
        seed_stream(STREAM_REF, seed_value * 7 + 3);
        ref_t0 = ref_phase_ps;
        #(ref_phase_ps);
        forever begin
            period = 1e12 / ref_hz;
            if (ref_run) begin
                ref_ideal = $realtime;
                -> ref_edge_ideal;
                // white phase floor: per-edge time jitter, variance S_phi f_ref / 2 / (2 pi f_ref)^2
                // the edge comes 5 sigma after the ideal grid plus the jitter (a fixed offset,
                // so that every delay is positive)
                j = 0.0;
                if (ref_jitter) begin
                    sigma = $sqrt(2.0 * (10.0 ** (ref_floor_dbc / 10.0)) * ref_hz / 2.0)
                            / (6.283185307179586 * ref_hz) * 1e12;
                    j = 5.0 * sigma + sigma * gauss(STREAM_REF);
                    if (j < 0.0) j = 0.0;
                end
                if (ref_step_ps > 0.0) begin          // a phase step: this edge and all after it
                    #(ref_step_ps);
                    ref_step_ps = 0.0;
                end
                if (j > 0.0) #(j);
                ref_clk = 1'b1;
                #(0.5 * period - j);
                ref_clk = 1'b0;
                #(0.5 * period);
                ref_k = ref_k + 1;
            end else begin
                ref_clk = 1'b0;
                @(posedge ref_run);
                #(period);
            end
        end
    end
    task automatic ref_stop();  ref_run = 1'b0; endtask
    task automatic ref_start(); ref_run = 1'b1; endtask

    // ------------------------------------------------------------------ register port
    task automatic apb_write(input logic [7:0] addr, input logic [31:0] data, output logic err);
        @(negedge ref_clk);
        psel = 1; penable = 0; pwrite = 1; paddr = addr; pwdata = data;
        @(negedge ref_clk);
        penable = 1;
        @(posedge ref_clk);
        err = pslverr;
        @(negedge ref_clk);
        psel = 0; penable = 0; pwrite = 0;
    endtask
    task automatic apb_read(input logic [7:0] addr, output logic [31:0] data);
        @(negedge ref_clk);
        psel = 1; penable = 0; pwrite = 0; paddr = addr;
        @(negedge ref_clk);
        penable = 1;
        @(posedge ref_clk);
        data = prdata;
        @(negedge ref_clk);
        psel = 0; penable = 0;
    endtask
    // writes DIV and reads it back; err is 1 when the write was refused (pslverr) or did not
    // take (the read-back differs)
    task automatic set_divider(input integer m, input integer nn, input logic frac, output logic err);
        logic [31:0] v, rd;
        v = (frac << 12) | ((nn & 7) << 8) | (m & 31);
        apb_write(8'h04, v, err);
        apb_read(8'h04, rd);
        if ((rd & 32'h171f) !== v) err = 1'b1;
        if (!err) begin m_set = m; n_set = nn; frac_set = frac; end
    endtask
    function automatic real n_div();
        return frac_set ? m_set + n_set / 8.0 : m_set;
    endfunction

    // ------------------------------------------------------------------ monitors
    // fb - ref, once a reference cycle, read at ref falling (nearest fb rise within T_ref/2)
    real fb_rise_t[2] = '{-1.0e30, -1.0e30};
    real ref_rise_t = -1.0e30;
    real fb_ref_ps = 1.0e6;
    always @(posedge fb) begin fb_rise_t[1] = fb_rise_t[0]; fb_rise_t[0] = $realtime; end
    always @(posedge ref_clk) ref_rise_t = $realtime;
    always @(negedge ref_clk) begin : fbref
        real a, b, half;
        half = 0.5e12 / ref_hz;
        a = fb_rise_t[0] - ref_rise_t;
        b = fb_rise_t[1] - ref_rise_t;
        fb_ref_ps = 1.0e6;
        if ($abs(a) < half) fb_ref_ps = a;
        if ($abs(b) < half && $abs(b) < $abs(fb_ref_ps)) fb_ref_ps = b;
    end

    // lock-time bookkeeping (the architecture, section 5: from en rising to the later of lock
    // rising for good and the first reference cycle after which every |fb - ref| stays within 50 ps)
    real t_en_rise = -1.0, t_lock_rise = -1.0, t_last_bad = -1.0;
    always @(posedge en) begin t_en_rise = $realtime; t_lock_rise = -1.0; t_last_bad = $realtime; end
    always @(posedge lock) t_lock_rise = $realtime;
    always @(negedge lock) t_lock_rise = -1.0;
    always @(negedge ref_clk) if (en) begin
        #1;                             // after fbref above
        if ($abs(fb_ref_ps) > 50.0) t_last_bad = ref_rise_t;
    end
    // lock time in us at the present time, or -1 when not locked by the specification's rule
    function automatic real lock_time_us();
        real t_ok;
        if (t_en_rise < 0.0 || t_lock_rise < 0.0 || lock !== 1'b1) return -1.0;
        t_ok = t_last_bad + 1e12 / ref_hz;          // the first cycle after the last bad one
        if ($realtime - t_ok < 1e12 / ref_hz) return -1.0;
        return ((t_ok > t_lock_rise ? t_ok : t_lock_rise) - t_en_rise) * 1e-6;
    endfunction

    // runt monitor on clk_out (edge mode): a pulse or gap under 0.4 T
    integer runts = 0;
    real    clk_edge_t = -1.0;
    logic   clk_seen = 1'b0;
    always @(clk_out) if (edges) begin
        if (clk_seen && r_f > 0.0 && ($realtime - clk_edge_t) < 0.4 / r_f && clk_out == 1'b0) begin
            runts = runts + 1;
            fail("clk_out", $sformatf("runt pulse of %.1f ps", $realtime - clk_edge_t));
        end
        clk_seen = 1'b1;
        clk_edge_t = $realtime;
    end

    // divider periods in taps: 8 m + n (frac) or 8 m, the settings before or after a change
    integer div_errors = 0;
    real    fb_ph_last = -1.0;
    integer exp_prev = 0;
    always @(negedge div_rst_n) fb_ph_last = -1.0;
    always @(posedge fb) begin : divcheck
        integer taps_now, expect_now;
        expect_now = frac_en ? 8 * (16 + d) + n : 8 * (16 + d);
        if (fb_ph_last >= 0.0) begin
            taps_now = $rtoi($floor((mux_ph - fb_ph_last) * 8.0 + 0.5));
            if (taps_now != expect_now && taps_now != exp_prev) begin
                div_errors = div_errors + 1;
                fail("divider", $sformatf("period of %0d taps, %0d expected", taps_now, expect_now));
            end
        end
        fb_ph_last = mux_ph;
        exp_prev = expect_now;
    end

    // output time error
    integer te_fd = 0, te_os = 1;
    real    te_ph0;
    longint te_k0;
    function automatic real ring_phase_now();
        return r_ph + r_f * ($realtime - r_t);
    endfunction
    task automatic te_open(input string fn, input integer os);
        te_fd = $fopen(fn, "w");
        if (te_fd == 0) begin
            $display("mudlark_model: cannot write %s", fn);
            $finish(1);
        end
        te_os = os;
        @(ref_edge_ideal);
        te_ph0 = ring_phase_now();
        te_k0 = ref_k;
        $fdisplay(te_fd, "# output time error: k, TE_k (ps, %0d samples a reference cycle), fb-ref (ps), fine", os);
    endtask
    task automatic te_close();
        if (te_fd != 0) $fclose(te_fd);
        te_fd = 0;
    endtask
    always @(ref_edge_ideal) if (te_fd != 0) begin : tewrite
        real nd, tk, ph;
        nd = n_div();
        for (int i = 0; i < te_os; i++) begin
            if (i > 0) #(1e12 / ref_hz / te_os);
            if (te_fd == 0) disable tewrite;
            ph = ring_phase_now() - te_ph0;
            tk = (nd * ((ref_k - te_k0) + i / (1.0 * te_os)) - ph) / (nd * ref_hz) * 1e12;
            $fdisplay(te_fd, "%0d %.6f %.3f %0d", (ref_k - te_k0) * te_os + i, tk, fb_ref_ps, fine);
        end
    end
endmodule
