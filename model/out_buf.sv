// out_buf: real-number view of the output buffer (the architecture, section 3).
//
//   g  = oe after ob_sync flops clocked on t0's falling edge (cleared from the start, so
//        they read 0 from the ring's first edge)
//   clk_out = t0 while g = 1, else 0; g moves only on a falling edge of t0, while t0 is low,
//   so clk_out starts and stops with whole pulses.
// The differential input (t0, t4) sets the duty; the view passes t0 and leaves the buffer's
// delay out (common to every edge). Runs in edge mode only (the taps toggle only there).
// Checks: g changes only while t0 is low; oe known.
`timescale 1ps / 1fs
module out_buf
    import mudlark_model_pkg::*;
(
    input  logic   t0, t4,
    input  logic   oe,
    output logic   clk_out,
    input  real    vdd, vss
);
    logic [7:0] sync = 8'd0;            // oe's synchroniser, cleared
    logic g;
    assign g = sync[ob_sync - 1];
    assign clk_out = t0 & g;

    always @(negedge t0) begin
        if (((^(oe)) === 1'bx) && $realtime > 0.0) fail("out_buf", "oe unknown at a t0 fall");
        sync = {sync[6:0], oe === 1'b1};
    end
    always @(g) if (t0 === 1'b1) fail("out_buf", "gate moved while t0 was high");
endmodule
