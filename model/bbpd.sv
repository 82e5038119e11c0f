// bbpd: real-number view of the bang-bang phase detector (the architecture, section 3).
//
//   at ref rising (time t_r):  decision = fb high at t_r + offset
//                              (1 when fb rose more than -offset before ref: fb early, DCO fast)
//   within the metastable window (an fb edge within +-window/2 of t_r + offset) the
//   decision is a fair coin from a seeded stream;
//   at ref falling:            early = decision         (the retiming flop)
// offset and window come from the model bench's bbpd deck at this corner (the sense amplifier
// and latch on ideal edges; the window is where the latch would not resolve before ref falls).
// Checks: early known after the first ref fall; ref and fb known at ref rising.
`timescale 1ps / 1fs
module bbpd
    import mudlark_model_pkg::*;
(
    input  logic   ref_clk,             // the cell's pin `ref` (a keyword in SystemVerilog)
    input  logic   fb,
    output logic   early,
    input  real    vdd, vss,
    // model-only
    input  integer seed_in
);
    real    edge_t[4];                  // the last four fb edges, newest first
    logic   edge_v[4];
    logic   decision = 1'b0;
    integer metastable = 0;             // decisions taken inside the window (printed by the top)

    initial begin
        early = 1'b0;
        for (int i = 0; i < 4; i++) begin edge_t[i] = -1.0e30; edge_v[i] = 1'b0; end
        #0 seed_stream(STREAM_BBPD, seed_in);
    end

    always @(fb) begin
        for (int i = 3; i > 0; i--) begin edge_t[i] = edge_t[i - 1]; edge_v[i] = edge_v[i - 1]; end
        edge_t[0] = $realtime;
        edge_v[0] = fb;
    end

    // fb's level at time tau (ps), from its edge history
    function automatic logic fb_at(input real tau);
        for (int i = 0; i < 4; i++) if (edge_t[i] <= tau) return edge_v[i];
        return 1'b0;
    endfunction

    always @(posedge ref_clk) begin : decide
        real tau, w;
        logic near;
        if (((^(fb)) === 1'bx)) fail("bbpd", "fb unknown at ref rising");
        tau = $realtime + bbpd_offset * 1e12;
        w = bbpd_window * 1e12;
        // look as far past ref as the offset and the window need
        if (bbpd_offset * 1e12 + w > 0.0) #(bbpd_offset * 1e12 + w);
        near = 1'b0;
        for (int i = 0; i < 4; i++) if ($abs(edge_t[i] - tau) < 0.5 * w) near = 1'b1;
        if (near) begin
            decision = uniform(STREAM_BBPD) < 0.5;
            metastable = metastable + 1;
        end else
            decision = fb_at(tau);
    end

    always @(negedge ref_clk) early = decision;
endmodule
