// dco_dac: real-number view of the fine DAC and the ring's current feed (the architecture,
// section 3).
//
//   I_set(code) = (iref / I0) (I_0 + (I_4095 - I_0) sum_k bit_k w_k) G(t)
//   G(t) = (1 + fast_step) (1 + settle (1 - exp(-(t - t_open) / settle_tau)))  while fast = 0,
//          1 while fast = 1; t_open: the time fast last fell
//   I(t): first-order lag towards I_set with the running ring's code-step time constant tau
//   I_out = I(t) (1 + y_inf dv + (y0 - y_inf) lp(dv)),   dv = vdd - VDD,
//           lp: a first-order low-pass of time constant y_tau
// I_0 and I_4095 are the ring's currents at codes 0 and 4095 (the ring deck's ammeter), w_k the
// share of that span that bit k adds (held-rail operating points of bias_gen + dco_dac, so the
// steps at the carries and segment boundaries are the cell's), tau the code step on the running
// ring, fast_step the step when fast opens the gate filter and (settle, settle_tau) what follows
// it: the gate leakage on the filtered lines settling through the filters' resistors (dac deck,
// tens of microseconds after the opening), y0 the static supply admittance
// (dI/I per volt) and (y_inf, y_tau) the one-pole supply path whose value at 1 MHz is the .ac
// point of the model bench's dac deck (the supply tone, design review R5).
// vring carries I_out, the current into the ring's rail (A); the lag is exact at each tick or
// code change, and vring is the mean over the coming tick.
// The settling moves I_set at each tick (the tick's start value; a tick is far under settle_tau).
// Checks: code known; en only once bias is ready (iref within 0.1 %, "DCO not enabled before
// bias is ready") and settle_tau positive; iref present while en = 1.
`timescale 1ps / 1fs
module dco_dac
    import mudlark_model_pkg::*;
(
    input  logic   en,
    input  logic   fast,
    input  real    iref,
    input  logic   f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10, f11,
    output real    vring,
    input  real    vdd, vss,
    // model-only
    input  logic   tick
);
    logic [11:0] code;
    assign code = {f11, f10, f9, f8, f7, f6, f5, f4, f3, f2, f1, f0};
    real i_state = 0.0;                 // A, the lagging current
    real i_set = 0.0;
    real t_last = 0.0;                  // ps
    real lp = 0.0;                      // V, low-passed supply deviation
    real t_open = 0.0;                  // ps, fast's last fall
    event update;

    initial vring = 0.0;

    function automatic real target();
        real i;
        if (en !== 1'b1) return 0.0;
        i = (iref / bias_i0) * dac_current(code);
        if (fast === 1'b0)
            i = i * (1.0 + dac_fast_step)
                  * (1.0 + dac_settle * (1.0 - $exp(-($realtime - t_open) / (dac_settle_tau * 1e12))));
        return i;
    endfunction

    always @(negedge fast) t_open = $realtime;

    // advance the lag and the supply filter to now, take the new target, set vring
    always @(code or fast or en or iref or posedge tick or update) begin : step
        real dt, a, h, ia, dv;
        dt = $realtime - t_last;
        a = $exp(-dt / (dac_tau * 1e12));
        i_state = i_set + (i_state - i_set) * a;
        dv = vdd - vdd_nom;
        lp = dv + (lp - dv) * $exp(-dt / (dac_ytau * 1e12));
        t_last = $realtime;
        i_set = target();
        if (en !== 1'b1) i_state = 0.0;
        // mean over the coming tick
        h = tick_s * 1e12;
        ia = i_set + (i_state - i_set) * (dac_tau * 1e12 / h) * (1.0 - $exp(-h / (dac_tau * 1e12)));
        vring = ia * (1.0 + dac_yinf * dv + (dac_y0 - dac_yinf) * lp);
    end

    always @(code) if (((^(code)) === 1'bx) && en === 1'b1) fail("dco_dac", "fine code unknown");
    always @(posedge en) begin
        if (!(dac_settle_tau > 0.0)) fail("dco_dac", "dac_settle_tau is not positive");
        if (iref < 0.999 * bias_i0 || iref > 1.001 * bias_i0)
            fail("dco_dac", $sformatf("enabled with iref at %.2f %% of its settled value: bias not ready",
                                      iref / bias_i0 * 100.0));
    end
endmodule
