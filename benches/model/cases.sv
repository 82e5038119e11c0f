// The model bench's cases on the real-number model (model/mudlark_model.sv): one case a run,
// chosen by plusargs, its results printed as "R name value" lines for benches/model/bench.py.
//
//   +params=FILE       the fitted parameters (model/fit.py)
//   +m=M +n=N +frac=F  the setting (DIV register: m, n, 1 fractional / 0 integer)
//   +ref_phase_ps=P    the reference's first rising edge
//   +ring_delay_ps=D   the ring starts D ps later against dco_en (the start phase: the ring's
//                      phase against the reference moves by D times its start frequency)
//   +case=lock         edge mode, noise on: en rises at 2 us; runs to en + +run_us=U (30 us:
//                      long enough past a first lock near 8 us to see a loss, and the relock
//                      after it); prints the lock time by the specification's rule (the
//                      architecture, section 5: lock for good), or -1 when not locked at the
//                      end, the first rise of lock (first_lock_us, -1 when none), the
//                      assertion count, runts and lol rises (each a loss after a lock)
//   +case=jitter       phase mode, noise on: en at 2 us; once locked (or at en + 20 us) waits
//                      +settle=K reference cycles (1024), then writes the output time error for
//                      +cycles=C cycles (65536) into +te=FILE (+os=S samples a cycle); prints
//                      the lol rises and the assertion count over the record
//   +ripple_mv=A +ripple_hz=F   supply ripple (peak mV) for either case
//   +seed=S            the noise seed (fixed by the bench); +noise=0: no noise (the DCO's, the
//                      reference's), for the noiseless comparison runs
//   +man_band=B +man_fine=C   start at band B and fine code C with no band search or frequency
//                      step: MAN written with (B, C) and CTRL with enable and ovr before en rises
//                      (doc/logic.md, Registers), so the sequencer runs BIAS -> DCO -> ARST ->
//                      ACQUIRE -> SHIFT -> TRACK at that band and code (the supply bench: only the
//                      measured band runs; with start_track too the tracking gear could not pull
//                      in the release's phase error, doc/failures.md)
`timescale 1ps / 1fs
module cases;
    mudlark_model m();

    string  kind, te_file;
    integer mm, nn, fr, settle, cycles, os, lol_rises, sd, nz, mb, mf;
    real    phase, ring_dly, ripple_mv, ripple_hz, t_end, lt, run_us, t_en, t_first_lock;
    logic   err;
    longint k0;

    initial lol_rises = 0;
    always @(posedge m.lol) lol_rises = lol_rises + 1;
    initial t_first_lock = -1.0;
    always @(posedge m.lock) if (t_first_lock < 0.0) t_first_lock = $realtime;

    initial begin
        if (!$value$plusargs("case=%s", kind)) kind = "lock";
        if (!$value$plusargs("m=%d", mm)) mm = 23;
        if (!$value$plusargs("n=%d", nn)) nn = 7;
        if (!$value$plusargs("frac=%d", fr)) fr = 1;
        if (!$value$plusargs("ref_phase_ps=%f", phase)) phase = 1000.0;
        if (!$value$plusargs("ring_delay_ps=%f", ring_dly)) ring_dly = 0.0;
        if (!$value$plusargs("ripple_mv=%f", ripple_mv)) ripple_mv = 0.0;
        if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 1.0e6;
        if (!$value$plusargs("seed=%d", sd)) sd = 1;
        m.seed_value = sd;
        if (!$value$plusargs("run_us=%f", run_us)) run_us = 30.0;
        if (!$value$plusargs("settle=%d", settle)) settle = 1024;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 65536;
        if (!$value$plusargs("os=%d", os)) os = 1;
        if (!$value$plusargs("te=%s", te_file)) te_file = "te.txt";
        m.ref_phase_ps = phase;
        m.ring_delay_ps = ring_dly;
        m.ripple_v = ripple_mv * 1e-3;
        m.ripple_hz = ripple_hz;
        if (!$value$plusargs("noise=%d", nz)) nz = 1;
        m.noise_on = nz[0];
        m.ref_jitter = nz[0];
        m.edges = (kind == "lock");
        #(500e3);
        m.rst_n = 1'b1;
        repeat (4) @(posedge m.ref_clk);            // the logic's reset synchroniser
        m.set_divider(mm, nn, fr[0], err);
        if (err) begin
            $display("R refused 1");
            $finish(1);
        end
        if ($value$plusargs("man_band=%d", mb)) begin
            if (!$value$plusargs("man_fine=%d", mf)) begin
                $display("R refused 1");
                $finish(1);
            end
            m.apb_write(8'h1C, ((mf & 12'hfff) << 16) | (mb & 15), err);     // MAN: band, fine
            if (!err) m.apb_write(8'h00, 32'h3, err);                       // CTRL: enable, ovr
            if (err) begin
                $display("R refused 1");
                $finish(1);
            end
        end
        #(2e6 - $realtime);
        m.en = 1'b1;
        t_en = $realtime;
        if (kind == "lock") begin
            #(run_us * 1e6);
            lt = m.lock_time_us();
            $display("R lock_us %.4f", lt);
            $display("R first_lock_us %.4f", t_first_lock < 0.0 ? -1.0 : (t_first_lock - t_en) * 1e-6);
        end else begin
            t_end = $realtime + 20e6;
            while ($realtime < t_end && m.lock_time_us() < 0.0) #(40e3);
            lt = m.lock_time_us();
            $display("R lock_us %.4f", lt);
            // not locked by en + 20 us: the record is taken all the same (the figure is then a
            // miss, not a crash)
            if (lt < 0.0) $display("R no_lock 1");
            repeat (settle) @(posedge m.ref_clk);
            lol_rises = 0;
            m.te_open(te_file, os);
            k0 = m.ref_k;
            wait (m.ref_k - k0 >= cycles);
            m.te_close();
            $display("R lock_end %0d", m.lock);
        end
        $display("R lol_rises %0d", lol_rises);
        $display("R runts %0d", m.runts);
        $display("R div_errors %0d", m.div_errors);
        $display("R metastable %0d", m.xpd.metastable);
        $display("R asserts %0d", mudlark_model_pkg::assert_errors);
        $display("R band %0d", m.band);
        $display("R fine %0d", m.fine);
        $display("R cal_fail %0d", m.cal_fail);
        $finish;
    end
endmodule
