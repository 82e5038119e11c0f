// reset_sync: the reference domain's reset.  rst_n (the pin) asserts the domain's reset at
// once and asynchronously; its release is taken through two flops on ref_clk, so that every
// flop of the domain leaves reset on the same reference edge.
`timescale 1ps / 1fs
module reset_sync (
    input  logic clk,        // ref_clk
    input  logic arst_n,     // the rst_n pin, asynchronous
    output logic rst_n       // the domain's reset: asserted at once, released on clk
);
    logic q1;
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) {rst_n, q1} <= 2'b00;
        else         {rst_n, q1} <= {q1, 1'b1};
endmodule
