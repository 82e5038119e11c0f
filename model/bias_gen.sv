// bias_gen: real-number view of the beta-multiplier bias (the architecture, section 3).
//
//   en = 1:  iref(t) = I0 (1 - exp(-(t - t_en) / tau)),  tau = t_ready / ln(1000)
//   en = 0:  iref = 0
// so iref is within 0.1 % of I0 at the measured ready time t_ready (bias_gen and dco_dac
// enabled together with fast = 1, the model bench's dac deck). iref_aux, the spare sink,
// follows alike. The update runs on the model's tick until iref is within 1e-9 of I0.
// fast shorts the bias filters during start-up; its step when it opens is carried by dco_dac.
// Checks: en and fast known.
`timescale 1ps / 1fs
module bias_gen
    import mudlark_model_pkg::*;
(
    input  logic   en,
    input  logic   fast,
    output real    iref_dco,
    output real    iref_aux,
    input  real    vdd, vss,
    // model-only
    input  logic   tick
);
    real t_en = -1.0;
    logic settling = 1'b0;
    initial begin iref_dco = 0.0; iref_aux = 0.0; end

    function automatic real iref_now();
        real tau;
        tau = bias_ready / $ln(1000.0) * 1e12;
        return bias_i0 * (1.0 - $exp(-($realtime - t_en) / tau));
    endfunction

    always @(en) begin
        if (((^(en)) === 1'bx)) fail("bias_gen", "en unknown");
        if (en === 1'b1) begin
            t_en = $realtime;
            settling = 1'b1;
            iref_dco = 0.0;
        end else begin
            settling = 1'b0;
            iref_dco = 0.0;
        end
        iref_aux = iref_dco;
    end
    always @(posedge tick) if (settling) begin
        iref_dco = iref_now();
        if (bias_i0 - iref_dco < 1e-9 * bias_i0) begin
            iref_dco = bias_i0;
            settling = 1'b0;
        end
        iref_aux = iref_dco;
    end
    always @(fast) if (((^(fast)) === 1'bx) && en === 1'b1) fail("bias_gen", "fast unknown");
endmodule
