// dco_core: real-number view of the ring DCO core (the architecture, section 3).
//
//   f(t) = F_b(I) * (1 + p_ring * (vdd - VDD) / VDD) * (1 + shift) + noise(t)
//   phase(t) = integral of f dt (cycles)
//
// F_b(I): band b's tuning against the ring current I = vring (the DAC's current into the
// rail): ln f is the parabola in ln I through the band's three measured points (package
// ring_freq). p_ring: the ring's own share of the static pushing (the DAC's share comes in
// through vring). shift: a relative offset of the whole tuning, 0 in the product; a test
// hook of the top (an unreachable target, a slipping loop).
// noise: the free-running DCO's frequency noise, S_f(f) = W + F/f one-sided at f0 (noise JSON,
// every source summed), scaled as (f/f0)^2 (a constant fractional-frequency noise):
//   white: one normal sample a tick, variance W / (2 h), held for the tick (h = tick_s);
//   flicker: a sum of Ornstein-Uhlenbeck processes with corners two a decade from 1 kHz to
//   100 MHz, each of variance F ln(sqrt 10): their Lorentzians add to F/f within about
//   0.3 dB between the outer corners (the jitter band starts at 10 kHz). Process i is
//   updated every u_i ticks, u_i the largest power of two with u_i h <= tau_i / 4 (exact
//   discrete-time steps, so only the cost changes).
// The ring starts ring_start after its current appears and stops when the current is 0.
//
// The ring bus (model-only outputs): r_t (ps), r_ph (cycles) and r_f (cycles/ps) give the
// phase as r_ph + r_f (t - r_t) until r_seq next changes. Every view that needs an edge
// computes its time from the bus and waits for it, re-planning whenever r_seq moves, so no
// edge is generated that nobody reads. p0..p7 (ring node k at phase k/8, p_(k+4) its
// complement) toggle only while `edges` is 1.
`timescale 1ps / 1fs
module dco_core
    import mudlark_model_pkg::*;
(
    input  real    vring,               // A: the current fed into the ring's rail
    input  logic   b0, b1, b2, b3,      // band, 15 fastest
    output logic   p0, p1, p2, p3, p4, p5, p6, p7,
    input  real    vdd,                 // V
    input  real    vss,
    // model-only
    input  logic   tick,                // model time step
    input  logic   noise_on,
    input  integer seed_in,             // noise seed (fixed by the top)
    input  real    shift,               // relative tuning offset (test hook, 0 in the product)
    input  logic   edges,               // 1: drive p0..p7
    output real    r_t,
    output real    r_ph,
    output real    r_f,
    output integer r_seq
);
    localparam integer NFL = 11;        // Ornstein-Uhlenbeck processes of the flicker part
    logic [3:0] band;
    assign band = {b3, b2, b1, b0};

    real    fl_x[NFL];                  // flicker states, Hz at f0
    real    fl_a[NFL];                  // exp(-h / tau_i)
    real    fl_s[NFL];                  // innovation std
    integer fl_u[NFL];                  // ticks between updates
    integer ticks = 0;
    real    white_hz, flick_hz;         // present noise, Hz at f0
    real    h;
    logic   running;
    real    t_on;                       // ps: when the current appeared
    real    f_now;
    event   replan;                     // re-anchor the bus now

    initial begin
        r_t = 0.0; r_ph = 0.0; r_f = 0.0; r_seq = 0;
        running = 0; white_hz = 0.0; flick_hz = 0.0; t_on = -1.0;
        wait (loaded == 1);
        seed_stream(STREAM_DCO, seed_in);
        h = tick_s;
        for (int i = 0; i < NFL; i++) begin
            real fc, tau;
            fc = 1.0e3 * (10.0 ** (0.5 * i));          // 1 kHz .. 100 MHz
            tau = 1.0 / (6.283185307179586 * fc);
            fl_u[i] = 1;
            while (2 * fl_u[i] * h <= tau / 4.0) fl_u[i] = 2 * fl_u[i];
            fl_a[i] = $exp(-fl_u[i] * h / tau);
            fl_s[i] = $sqrt(noise_flicker * $ln($sqrt(10.0)) * (1.0 - fl_a[i] * fl_a[i]));
            fl_x[i] = $sqrt(noise_flicker * $ln($sqrt(10.0))) * gauss(STREAM_DCO);   // stationary start
        end
    end

    // One noise sample a tick.
    always @(posedge tick) if (noise_on) begin
        white_hz = $sqrt(noise_white / (2.0 * h)) * gauss(STREAM_DCO);
        flick_hz = 0.0;
        ticks = ticks + 1;
        for (int i = 0; i < NFL; i++) begin
            if (ticks % fl_u[i] == 0) fl_x[i] = fl_a[i] * fl_x[i] + fl_s[i] * gauss(STREAM_DCO);
            flick_hz = flick_hz + fl_x[i];
        end
    end else begin
        white_hz = 0.0;
        flick_hz = 0.0;
    end

    // The ring's frequency now, in Hz.
    function automatic real freq();
        real f;
        if (!running) return 0.0;
        f = ring_freq(band, vring) * (1.0 + ring_push * (vdd - vdd_nom) / vdd_nom) * (1.0 + shift);
        if (noise_on) f = f * (1.0 + (white_hz + flick_hz) / noise_f0);
        return f;
    endfunction

    // Start and stop: the ring runs ring_start after its current appears.
    always @(vring) begin
        if (vring > 0.0 && t_on < 0.0) t_on = $realtime;
        if (vring <= 0.0) t_on = -1.0;
    end
    always @(t_on) if (t_on >= 0.0) begin
        real t_mark;
        t_mark = t_on;
        #(ring_start * 1e12);
        if (t_on == t_mark) begin
            running = 1;
            -> replan;
        end
    end
    always @(vring) if (vring <= 0.0 && running) begin
        running = 0;
        -> replan;
    end

    // Re-anchor the bus: the phase advanced at the old frequency to now, then the new one.
    always @(vring or band or vdd or shift or white_hz or flick_hz or replan) begin
        f_now = freq();
        r_ph = r_ph + r_f * ($realtime - r_t);
        r_t = $realtime;
        r_f = f_now * 1e-12;
        r_seq = r_seq + 1;
    end

    // Checks: a known band, a current that is a number.
    always @(band) if (((^(band)) === 1'bx)) fail("dco_core", "band code unknown");
    always @(vring) if (vring != vring || vring < 0.0) fail("dco_core", "ring current not a number or negative");

    // Ring nodes, only while edges = 1.
    ring_node #(.K(0)) n0 (.r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq), .offset(0.0), .shift_s(0.0), .active(edges), .out(p0));
    ring_node #(.K(1)) n1 (.r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq), .offset(0.125), .shift_s(0.0), .active(edges), .out(p1));
    ring_node #(.K(2)) n2 (.r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq), .offset(0.25), .shift_s(0.0), .active(edges), .out(p2));
    ring_node #(.K(3)) n3 (.r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq), .offset(0.375), .shift_s(0.0), .active(edges), .out(p3));
    ring_node #(.K(4)) n4 (.r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq), .offset(0.5), .shift_s(0.0), .active(edges), .out(p4));
    ring_node #(.K(5)) n5 (.r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq), .offset(0.625), .shift_s(0.0), .active(edges), .out(p5));
    ring_node #(.K(6)) n6 (.r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq), .offset(0.75), .shift_s(0.0), .active(edges), .out(p6));
    ring_node #(.K(7)) n7 (.r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq), .offset(0.875), .shift_s(0.0), .active(edges), .out(p7));
endmodule

// ring_node: a square wave read off the ring bus: high while frac(phase(t - shift) - offset)
// lies in [0, 1/2). Edges come one at a time, each planned from the bus and re-planned when the
// bus moves, so an edge is exact for a phase that is linear between bus updates. Low while
// inactive or while the ring stands.
module ring_node #(parameter integer K = 0) (
    input  real    r_t, r_ph, r_f,
    input  integer r_seq,
    input  real    offset,              // cycles
    input  real    shift_s,             // s, added delay of the edges
    input  logic   active,
    output logic   out
);
    integer kk;                         // index of the last half-cycle boundary passed
    integer seq0;
    real    ph, dt;
    logic   fired;
    initial out = 1'b0;
    always begin
        if (active !== 1'b1 || r_f <= 0.0) begin
            out = 1'b0;
            @(r_seq or active);
        end else begin
            ph = r_ph + r_f * ($realtime - shift_s * 1e12 - r_t) - offset;
            kk = $rtoi($floor(2.0 * ph));
            out = (((kk % 2) + 2) % 2 == 0) ? 1'b1 : 1'b0;
            // follow the bus edge by edge until it stops or the view is switched off
            while (active === 1'b1 && r_f > 0.0) begin
                // plan, wait, fire if due under the bus as it is then (as phase_sel)
                seq0 = r_seq;
                dt = r_t + ((kk + 1) * 0.5 + offset - r_ph) / r_f + shift_s * 1e12 - $realtime;
                if (dt > 0.0) #(dt);
                fired = active === 1'b1 && r_f > 0.0;
                if (fired && r_seq != seq0)
                    fired = r_t + ((kk + 1) * 0.5 + offset - r_ph) / r_f + shift_s * 1e12 - $realtime < 1e-3;
                if (fired) begin
                    kk = kk + 1;
                    out = (((kk % 2) + 2) % 2 == 0) ? 1'b1 : 1'b0;
                end
            end
        end
    end
endmodule
