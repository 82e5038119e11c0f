// The fractional spur's cases on the real-number model (model/mudlark_model.sv, closed around
// the logic), run by the taps bench's spur part (benches/taps/spur.py): one case a run, chosen
// by plusargs; results as "R name value" lines. Phase mode (only mux_out and fb toggle: the
// output time error runs from the ring's phase as in edge mode).
//
//   +params=FILE     the parameter file, with this sample's tap errors (spur.py writes it)
//   +noise=0|1       the model's noise (the DCO's and the reference's, at the parameter file's
//                    budgeted levels) off or on (default off)
//   +seed=S          the noise seed (fixed by spur.py)
//   +m=M +n=N        the fractional setting (frac = 1)
//   +settle=K        reference cycles waited after lock (1024)
//   +cycles=C        reference cycles recorded (4096)
//   +os=S            output time-error samples a reference cycle (8)
//   +case=closed     en rises at 2 us; once locked (or at en + 20 us: then "R no_lock 1" and
//                    the record is taken all the same) waits K cycles, then writes the
//                    output time error TE (mudlark_model's te_open: t0 against the ideal
//                    clock) for C cycles into +te=FILE
//   +case=open       the same start and lock, then the loop opened: the band and fine code are
//                    forced to their values at that moment (the DCO runs at one frequency),
//                    K cycles later the time of every fb rise is written for C fb periods
//                    into +fb=FILE (a known case: each fb edge is launched by one tap, so the
//                    fb edge times carry the tap errors' pattern and nothing else)
`timescale 1ps / 1fs
module spur_case;
    mudlark_model m();

    string  kind, te_file, fb_file;
    integer mm, nn, settle, cycles, os, fd, k, lol_rises, nz, sd;
    real    lt, t_end;
    logic   err;
    logic [11:0] fine_hold;
    logic [3:0]  band_hold, d_hold;
    logic [2:0]  n_hold;
    real         vring_hold;
    longint k0;

    initial lol_rises = 0;
    always @(posedge m.lol) lol_rises = lol_rises + 1;

    initial begin
        if (!$value$plusargs("case=%s", kind)) kind = "closed";
        if (!$value$plusargs("m=%d", mm)) mm = 23;
        if (!$value$plusargs("n=%d", nn)) nn = 7;
        if (!$value$plusargs("settle=%d", settle)) settle = 1024;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 4096;
        if (!$value$plusargs("os=%d", os)) os = 8;
        if (!$value$plusargs("te=%s", te_file)) te_file = "te.txt";
        if (!$value$plusargs("fb=%s", fb_file)) fb_file = "fb.txt";
        if (!$value$plusargs("noise=%d", nz)) nz = 0;
        if (!$value$plusargs("seed=%d", sd)) sd = 1;
        m.noise_on = nz[0];
        m.ref_jitter = nz[0];
        m.edges = 1'b0;
        m.seed_value = sd;
        #(500e3);
        m.rst_n = 1'b1;
        repeat (4) @(posedge m.ref_clk);            // the logic's reset synchroniser
        m.set_divider(mm, nn, 1'b1, err);
        if (err) begin
            $display("R refused 1");
            $finish(1);
        end
        #(2e6 - $realtime);
        m.en = 1'b1;
        t_end = $realtime + 20e6;
        while ($realtime < t_end && m.lock_time_us() < 0.0) #(40e3);
        lt = m.lock_time_us();
        $display("R lock_us %.4f", lt);
        if (lt < 0.0) $display("R no_lock 1");
        if (kind == "open") begin
            // the analog side held apart from the logic: the ring's current, the band and the
            // divider's pins keep their values (a logic that sees the loop open loses lock and
            // would restart the divider)
            band_hold = m.band;
            fine_hold = m.fine;
            vring_hold = m.vring;
            d_hold = m.d;
            n_hold = m.n;
            force m.vring = vring_hold;
            force m.band = band_hold;
            force m.d = d_hold;
            force m.n = n_hold;
            force m.frac_en = 1'b1;
            force m.div_rst_n = 1'b1;
            repeat (settle) @(posedge m.ref_clk);
            fd = $fopen(fb_file, "w");
            if (fd == 0) begin
                $display("spur_case: cannot write %s", fb_file);
                $finish(1);
            end
            $fdisplay(fd, "# fb rise times (ps), loop open at band %0d fine %0d", band_hold, fine_hold);
            for (k = 0; k < cycles; k++) begin
                @(posedge m.fb);
                $fdisplay(fd, "%0d %.6f", k, $realtime);
            end
            $fclose(fd);
            $display("R f_dco_hz %.6f", m.r_f * 1e12);
        end else begin
            repeat (settle) @(posedge m.ref_clk);
            lol_rises = 0;
            m.te_open(te_file, os);
            k0 = m.ref_k;
            wait (m.ref_k - k0 >= cycles);
            m.te_close();
            $display("R lock_end %0d", m.lock);
        end
        $display("R lol_rises %0d", lol_rises);
        $display("R div_errors %0d", m.div_errors);
        $display("R asserts %0d", mudlark_model_pkg::assert_errors);
        $display("R band %0d", m.band);
        $display("R fine %0d", m.fine);
        $display("R done 1");
        $finish;
    end
endmodule
