// mudlark_ctrl: the logic of mudlark-phase (the architecture, sections 3 and 4), on the
// reference clock. Port list only: the body is being built (registers, sequencer, band search,
// frequency step, dlf, gear shift, lock and loss-of-lock detect, reference-loss detect, mode
// select, output enable, ACQUIRE restart). The analog top's pins are CMOS at VDD.
`timescale 1ps / 1fs
module mudlark_ctrl (
    input  logic        ref_clk,     // 25 MHz reference, before and while the PLL runs
    input  logic        rst_n,       // asynchronous reset, active low
    input  logic        en,          // enable pin: high starts OFF -> BIAS -> ... -> TRACK
    // register port, APB-style, clocked by ref_clk
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,       // byte address of a 32-bit register
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,     // a refused write (m, n out of range) answers with it
    // from the analog top
    input  logic        fb,          // divider output
    input  logic        early,       // BBPD decision, 1: fb before ref (DCO fast)
    input  logic [9:0]  count,       // cycle counter, read after cnt_gate falls
    // to the analog top
    output logic        bias_en,
    output logic        fast,
    output logic        dco_en,
    output logic [3:0]  band,
    output logic [11:0] fine,
    output logic [3:0]  d,           // m = 16 + d
    output logic [2:0]  n,
    output logic        frac_en,
    output logic        div_rst_n,
    output logic        cnt_gate,
    output logic        cnt_clear,
    output logic        oe,
    // status pins (also in the status register)
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);
endmodule
