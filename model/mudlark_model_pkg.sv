// mudlark_model_pkg: the fitted parameters of the real-number model of mudlark-phase, the
// model's time step, its seeded noise generators and its assertion counter.
//
// Parameters come from one text file of "key value ..." lines that model/fit.py writes from
// the model bench's own block decks at one corner (the architecture, section 6: benches share
// no results).  load() reads it; a key the model needs and the file lacks is an error, and so
// is a key the model does not know.  Units are SI (seconds, hertz, amperes, volts) in the file;
// the views convert seconds to the simulator's picoseconds where they wait.
`timescale 1ps / 1fs
package mudlark_model_pkg;

    // ---------------------------------------------------------------- fitted parameters
    // corner
    real vdd_nom;                   // V, the corner's supply
    // bias_gen
    real bias_i0;                   // A, iref_dco once settled
    real bias_ready;                // s, en rising to iref within 0.1 % (fast = 1)
    // dco_dac: code -> current into the ring's rail, with its lag and supply paths
    real dac_i0;                    // A, ring current at code 0 (the ring deck's ammeter)
    real dac_i1;                    // A, ring current at code 4095
    real dac_w[12];                 // share of (i1 - i0) that bit k adds (held-rail operating points)
    real dac_tau;                   // s, first-order lag of a code step on the running ring
    real dac_fast_step;             // relative current step when fast falls
    real dac_settle;                // relative current change after fast falls, once settled (the
                                    // gate leakage on the filtered lines settling through the filters)
    real dac_settle_tau;            // s, its time constant
    real dac_y0;                    // 1/V, (dI/I)/dVDD static (.ac at 1 Hz, fast = 0)
    real dac_yinf;                  // 1/V, the supply path's fast part (fit of the 1 MHz .ac point)
    real dac_ytau;                  // s, the supply path's pole (fit of the 1 MHz .ac point)
    // dco_core: frequency from band and ring current: ln f is a parabola in ln I through the
    // three measured points of each band (fine codes 0, 2048, 4095 of the ring deck)
    real ring_i[16][3];             // A
    real ring_f[16][3];             // Hz
    real ring_push;                 // (df/f)/(dV/V) of the ring itself (total static pushing less the DAC's)
    real ring_start;                // s, dco_dac en rising to the ring running
    // tap_buf: each tap's time error (its edge against k*T/8 after t0)
    real tap_err[8];                // s
    // phase_sel / pointer / mod_counter
    real div_fb_delay;              // s, fb rising after the mux_out edge that launches it
    integer div_first_rises;        // mux_out rises from the release's first to fb's first rise
    integer div_first_hops;         // pointer hops before fb's first rise after a release
    // the divider's (m, n) at which the two above were measured; 0 (absent): the release's
    // latency is fixed, the same for every (m, n); else the first period follows the setting:
    // (m - div_first_m) more mux cycles and (n - div_first_n) more hops than measured, since the
    // cell counts its release as a period boundary (spice/divider.sp)
    integer div_first_m = 0;
    integer div_first_n = 0;
    real ptr_delay;                 // s, select flop delay after its tap's falling edge
    // bbpd
    real bbpd_offset;               // s, fb - ref at which the decision flips (early for fb - ref below it)
    real bbpd_window;               // s, width of the metastable window about the offset
    // out_buf
    integer ob_sync;                // t0 falling edges through oe's synchroniser
    // noise of the free-running DCO at f0 (one-sided frequency-noise PSD, S_f = white + flicker/f)
    real noise_f0;                  // Hz
    real noise_white;               // Hz^2/Hz, sum of every source's white part
    real noise_flicker;             // Hz^2, sum of every source's flicker part
    real ref_floor_dbc;             // dBc/Hz, the reference's phase-noise floor

    // ---------------------------------------------------------------- model settings
    real    tick_s   = 10e-9;       // time step of the continuous parts (DAC lag, supply, noise):
                                    // white frequency noise up to 50 MHz, 100 supply samples a
                                    // period of a 1 MHz tone; +tick_ns=X sets it
    integer assert_errors = 0;      // assertion failures of every view
    integer assert_limit  = 20;     // failures printed in full; the rest only counted

    // One assertion failure: printed (up to assert_limit) and counted; the top prints the count.
    function automatic void fail(input string who, input string what);
        assert_errors = assert_errors + 1;
        if (assert_errors <= assert_limit)
            $display("ASSERT %s at %0.3f ns: %s", who, $realtime / 1000.0, what);
    endfunction

    // ---------------------------------------------------------------- seeded normal numbers
    // One xorshift32 stream a user (0: the DCO's noise, 1: the BBPD's window, 2: the reference's
    // jitter, 3..7: benches); seed_stream() fixes a stream, so fixed seeds give the same sequence on
    // every run. Normal numbers by Box-Muller.
    localparam integer STREAM_DCO = 0, STREAM_BBPD = 1, STREAM_REF = 2;
    logic [31:0] rng_s[8];
    real  g_spare[8];                   // Box-Muller gives two: the second waits here
    logic [7:0] g_have = 8'd0;

    function automatic void seed_stream(input integer stream, input integer value);
        rng_s[stream] = 32'h9e3779b9 ^ value;
        g_have[stream] = 1'b0;
        if (rng_s[stream] == 32'd0) rng_s[stream] = 32'h1234567;
        for (int i = 0; i < 8; i++) void'(uniform(stream));        // leave the seed's neighbourhood
    endfunction

    function automatic real uniform(input integer stream);
        logic [31:0] x;
        x = rng_s[stream];
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        rng_s[stream] = x;
        return (x + 0.5) / 4294967296.0;                       // (0, 1)
    endfunction

    function automatic real gauss(input integer stream);
        real u1, u2, r;
        if (g_have[stream]) begin
            g_have[stream] = 1'b0;
            return g_spare[stream];
        end
        u1 = uniform(stream);
        u2 = uniform(stream);
        r = $sqrt(-2.0 * $ln(u1));
        g_spare[stream] = r * $sin(6.283185307179586 * u2);
        g_have[stream] = 1'b1;
        return r * $cos(6.283185307179586 * u2);
    endfunction

    // ---------------------------------------------------------------- parameter file
    integer loaded = 0;

    // the keys every parameter file must hold (div_first_m and div_first_n may be left out)
    localparam int NKEYS = 28;
    string keys_needed[NKEYS] = '{
        "vdd_nom", "bias_i0", "bias_ready", "dac_i0", "dac_i1", "dac_w", "dac_tau", "dac_fast_step",
        "dac_settle", "dac_settle_tau", "dac_y0", "dac_yinf", "dac_ytau", "ring", "ring_push",
        "ring_start", "tap_err", "div_fb_delay", "div_first_rises", "div_first_hops", "ptr_delay",
        "bbpd_offset", "bbpd_window", "ob_sync", "noise_f0", "noise_white", "noise_flicker",
        "ref_floor_dbc"};

    function automatic integer load(input string fn);
        integer fd, r, i, j, seen;
        string key;
        real v;
        bit got[NKEYS];
        fd = $fopen(fn, "r");
        if (fd == 0) begin
            $display("mudlark_model_pkg: cannot open parameter file %s", fn);
            return -1;
        end
        seen = 0;
        while (1) begin
            r = $fscanf(fd, "%s", key);
            if (r != 1) break;
            seen = seen + 1;
            for (int k = 0; k < NKEYS; k++) if (keys_needed[k] == key) got[k] = 1'b1;
            if      (key == "vdd_nom")        r = $fscanf(fd, "%f", vdd_nom);
            else if (key == "bias_i0")        r = $fscanf(fd, "%f", bias_i0);
            else if (key == "bias_ready")     r = $fscanf(fd, "%f", bias_ready);
            else if (key == "dac_i0")         r = $fscanf(fd, "%f", dac_i0);
            else if (key == "dac_i1")         r = $fscanf(fd, "%f", dac_i1);
            else if (key == "dac_w")        begin r = $fscanf(fd, "%d %f", i, v); dac_w[i] = v; end
            else if (key == "dac_tau")        r = $fscanf(fd, "%f", dac_tau);
            else if (key == "dac_fast_step")  r = $fscanf(fd, "%f", dac_fast_step);
            else if (key == "dac_settle")     r = $fscanf(fd, "%f", dac_settle);
            else if (key == "dac_settle_tau") r = $fscanf(fd, "%f", dac_settle_tau);
            else if (key == "dac_y0")         r = $fscanf(fd, "%f", dac_y0);
            else if (key == "dac_yinf")       r = $fscanf(fd, "%f", dac_yinf);
            else if (key == "dac_ytau")       r = $fscanf(fd, "%f", dac_ytau);
            else if (key == "ring")         begin
                r = $fscanf(fd, "%d %d", i, j);
                r = $fscanf(fd, "%f", v);
                ring_i[i][j] = v;
                r = $fscanf(fd, "%f", v);
                ring_f[i][j] = v;
            end
            else if (key == "ring_push")      r = $fscanf(fd, "%f", ring_push);
            else if (key == "ring_start")     r = $fscanf(fd, "%f", ring_start);
            else if (key == "tap_err")      begin r = $fscanf(fd, "%d %f", i, v); tap_err[i] = v; end
            else if (key == "div_fb_delay")   r = $fscanf(fd, "%f", div_fb_delay);
            else if (key == "div_first_rises") r = $fscanf(fd, "%d", div_first_rises);
            else if (key == "div_first_hops") r = $fscanf(fd, "%d", div_first_hops);
            else if (key == "div_first_m")    r = $fscanf(fd, "%d", div_first_m);
            else if (key == "div_first_n")    r = $fscanf(fd, "%d", div_first_n);
            else if (key == "ptr_delay")      r = $fscanf(fd, "%f", ptr_delay);
            else if (key == "bbpd_offset")    r = $fscanf(fd, "%f", bbpd_offset);
            else if (key == "bbpd_window")    r = $fscanf(fd, "%f", bbpd_window);
            else if (key == "ob_sync")        r = $fscanf(fd, "%d", ob_sync);
            else if (key == "noise_f0")       r = $fscanf(fd, "%f", noise_f0);
            else if (key == "noise_white")    r = $fscanf(fd, "%f", noise_white);
            else if (key == "noise_flicker")  r = $fscanf(fd, "%f", noise_flicker);
            else if (key == "ref_floor_dbc")  r = $fscanf(fd, "%f", ref_floor_dbc);
            else if (key == "end")            begin loaded = 1; break; end
            else begin
                $display("mudlark_model_pkg: unknown key %s in %s", key, fn);
                $fclose(fd);
                return -1;
            end
            if (r < 1) begin
                $display("mudlark_model_pkg: no value for key %s in %s", key, fn);
                $fclose(fd);
                return -1;
            end
        end
        $fclose(fd);
        if (!loaded) begin
            $display("mudlark_model_pkg: %s has no closing 'end' line (%0d keys read)", fn, seen);
            return -1;
        end
        for (int k = 0; k < NKEYS; k++) if (!got[k]) begin
            $display("mudlark_model_pkg: %s lacks the key %s", fn, keys_needed[k]);
            return -1;
        end
        return 0;
    endfunction

    // ---------------------------------------------------------------- the DCO's tuning
    // ln f of band b at ring current i: the parabola in ln i through the band's three points.
    function automatic real ring_freq(input integer b, input real i);
        real x, x0, x1, x2, y0, y1, y2;
        if (i <= 0.0) return 0.0;
        x  = $ln(i);
        x0 = $ln(ring_i[b][0]); x1 = $ln(ring_i[b][1]); x2 = $ln(ring_i[b][2]);
        y0 = $ln(ring_f[b][0]); y1 = $ln(ring_f[b][1]); y2 = $ln(ring_f[b][2]);
        return $exp(y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                  + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                  + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)));
    endfunction

    // The DAC's static current at a code (no lag, nominal supply, fast = 0).
    function automatic real dac_current(input logic [11:0] code);
        real x;
        x = 0.0;
        for (int k = 0; k < 12; k++) if (code[k]) x = x + dac_w[k];
        return dac_i0 + (dac_i1 - dac_i0) * x;
    endfunction
endpackage
