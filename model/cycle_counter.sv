// cycle_counter: real-number view of the DCO cycle counter (the architecture, section 3).
//
//   count = number of t0 rises while the gate (retimed on t0) is open
//         = floor(phase_t0(gate fall)) - floor(phase_t0(gate rise)),   q = count mod 1024,
// with phase_t0(t) = the ring's phase at t less t0's error. q settles at the first t0 rise
// after the gate falls (the retiming flop); clear high sets q to 0. The count is read from the
// ring bus, so it runs in edge mode and phase mode alike.
// Checks: gate and clear known; a count of 1024 or more (the 10-bit counter wraps) is an error.
`timescale 1ps / 1fs
module cycle_counter
    import mudlark_model_pkg::*;
(
    input  logic   t0,                  // edge mode only; not read
    input  logic   gate,
    input  logic   clear,
    output logic   q0, q1, q2, q3, q4, q5, q6, q7, q8, q9,
    input  real    vdd, vss,
    // model-only
    input  real    r_t, r_ph, r_f,
    input  integer r_seq,
    input  real    te0
);
    logic [9:0] q = 10'd0;
    assign {q9, q8, q7, q6, q5, q4, q3, q2, q1, q0} = q;
    real j_up;
    integer gen = 0;

    function automatic real phase_t0();
        return r_ph + r_f * ($realtime - te0 * 1e12 - r_t);
    endfunction

    task automatic settle(input integer cnt, input real dt, input integer g);
        #(dt);
        if (g == gen && !clear) q = q + cnt[9:0];
    endtask

    always @(clear) if (clear) begin
        gen = gen + 1;
        q = 10'd0;
    end else if (((^(clear)) === 1'bx)) fail("cycle_counter", "clear unknown");

    always @(posedge gate) j_up = $floor(phase_t0());

    always @(negedge gate) begin
        real j_dn, dt;
        integer cnt;
        j_dn = $floor(phase_t0());
        cnt = $rtoi(j_dn - j_up);
        if (cnt >= 1024) fail("cycle_counter", $sformatf("count %0d overflows 10 bits", cnt));
        dt = (r_f > 0.0) ? (j_dn + 1.0 - phase_t0()) / r_f : 0.0;
        fork settle(cnt, dt, gen); join_none
    end
    always @(gate) if (((^(gate)) === 1'bx)) fail("cycle_counter", "gate unknown");
endmodule
