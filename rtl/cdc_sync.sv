// cdc_sync: two-flop synchroniser of a W-bit word into the clock domain of clk.  Used only on
// single bits and on Gray-coded counts, which change one bit at a time, so the word read is
// the old or the new value, never a mix.  NEG = 1 clocks both flops on the falling edge (the
// lock detector's fb count, sampled half a reference period from the locked fb edge: the
// design review, second turn, case 5).
`timescale 1ps / 1fs
module cdc_sync #(
    parameter int W   = 1,
    parameter bit NEG = 1'b0
) (
    input  logic         clk,
    input  logic         rst_n,   // asynchronous, active low
    input  logic [W-1:0] d,       // from another clock domain
    output logic [W-1:0] q
);
    logic [W-1:0] q1;
    if (NEG) begin : g_fall
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) {q, q1} <= '0;
            else        {q, q1} <= {q1, d};
    end else begin : g_rise
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) {q, q1} <= '0;
            else        {q, q1} <= {q1, d};
    end
endmodule
