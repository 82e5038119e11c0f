// phase_sel: real-number view of the 8:1 one-hot tap selector (the architecture, section 3).
//
//   mux_out = t_k for the selected k (s_k = 1): it rises when the ring's phase passes
//   j + k/8 (delayed by tap k's error e_k) and falls half a cycle later.
//
// Matched paths: the selector's own delay is common to every tap and left out. mux_out is
// made from the ring bus and the tap errors, so it runs in edge mode and in phase mode alike.
// mux_ph (model-only) is the ideal phase of mux_out's last rise, j + k/8 in cycles, which the
// divider's period check reads in taps.
// Checks: the select is one-hot; it changes only while the old and the new tap are both low
// (else mux_out would show a runt or an extra edge, which this view passes on as it would be),
// except when the divider's reset moves it (the counter is held then).
`timescale 1ps / 1fs
module phase_sel
    import mudlark_model_pkg::*;
(
    input  logic   t0, t1, t2, t3, t4, t5, t6, t7,   // taps (edge mode only; not read)
    input  logic   s0, s1, s2, s3, s4, s5, s6, s7,
    output logic   mux_out,
    input  real    vdd, vss,
    // model-only
    input  real    r_t, r_ph, r_f,
    input  integer r_seq,
    input  real    te0, te1, te2, te3, te4, te5, te6, te7,
    input  logic   run_n,               // the divider's rst_n: the window check holds while it is low
    output real    mux_ph
);
    logic [7:0] s;
    assign s = {s7, s6, s5, s4, s3, s2, s1, s0};
    integer sel;                        // selected tap
    integer kk;                         // last half-cycle boundary of the selected tap passed
    real    ph, dt;
    logic   fired;
    logic   resync;

    function automatic real terr(input integer k);
        case (k)
            0: return te0; 1: return te1; 2: return te2; 3: return te3;
            4: return te4; 5: return te5; 6: return te6; default: return te7;
        endcase
    endfunction

    // phase of tap k now, less its own offset: integer values are its rising edges
    function automatic real tap_phase(input integer k);
        return r_ph + r_f * ($realtime - terr(k) * 1e12 - r_t) - k / 8.0;
    endfunction

    function automatic integer onehot_index(input logic [7:0] v);
        for (int i = 0; i < 8; i++) if (v[i]) return i;
        return -1;
    endfunction

    initial begin
        mux_out = 1'b0; mux_ph = 0.0; sel = 0; resync = 1'b1;
    end
    always @(te0 or te1 or te2 or te3 or te4 or te5 or te6 or te7) resync = 1'b1;

    // Select changes: checked, then taken at once.
    always @(s) begin
        if (((^(s)) === 1'bx) || $countones(s) != 1)
            fail("phase_sel", $sformatf("select %b is not one-hot", s));
        else if (onehot_index(s) != sel) begin
            if (r_f > 0.0 && run_n === 1'b1) begin
                real po, pn;
                po = tap_phase(sel);
                pn = tap_phase(onehot_index(s));
                if (po - $floor(po) < 0.5 || pn - $floor(pn) < 0.5)
                    fail("phase_sel", $sformatf("select moved %0d -> %0d while a tap was high (old %.3f, new %.3f of a cycle)",
                                                sel, onehot_index(s), po - $floor(po), pn - $floor(pn)));
            end
            sel = onehot_index(s);
            resync = 1'b1;
        end
    end

    // mux_out: the selected tap's edges, one at a time from the ring bus. Tap `sel` reaches
    // half-cycle boundary kk at  r_t + ((kk/2 + sel/8) - r_ph) / r_f + e_sel.
    real off, sh;                       // the selected tap's phase offset (cycles) and error (ps)
    integer seq0;
    always begin
        if (r_f <= 0.0) begin
            resync = 1'b1;
            @(r_seq);
        end else begin
            if (resync) begin
                off = sel / 8.0;
                sh = terr(sel) * 1e12;
                ph = tap_phase(sel);
                kk = $rtoi($floor(2.0 * ph));
                mux_out = (((kk % 2) + 2) % 2 == 0) ? 1'b1 : 1'b0;
                resync = 1'b0;
            end
            // plan the next boundary, wait, and fire if it is due under the bus as it is then
            // (a bus that moved meanwhile re-plans a later edge exactly; an earlier one fires
            // now, late by at most |df/f| of the half cycle waited)
            seq0 = r_seq;
            dt = r_t + ((kk + 1) * 0.5 + off - r_ph) / r_f + sh - $realtime;
            if (dt > 0.0) #(dt);
            fired = !resync && r_f > 0.0;
            if (fired && r_seq != seq0)
                fired = r_t + ((kk + 1) * 0.5 + off - r_ph) / r_f + sh - $realtime < 1e-3;
            if (fired) begin
                kk = kk + 1;
                if (kk % 2 == 0) begin
                    mux_ph = kk * 0.5 + off;
                    mux_out = 1'b1;
                end else
                    mux_out = 1'b0;
            end
        end
    end
endmodule
