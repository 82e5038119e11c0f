// freq_calc: the arithmetic of the frequency step FREQ (the architecture, section 4; design
// review R1), combinational.  The cycle counter counts DCO cycles over 16 reference cycles, so
// the target count is 16 (m + n/8) = 16 m + 2 n (integer mode: 16 m); one count is 1/16 of the
// reference, 1.5625 MHz of DCO frequency.
//
//   first move:  code1 = code0 + round(err0 * G_nom),       err0 = target - c0
//   last move:   code2 = code1 + round(err1 * dF / dC),      err1 = target - c1,
//                dF = code1 - code0, dC = c1 - c0  (the measured gain, LSB per count)
//
// G_nom is the register's nominal gain (LSB per count, 8.4 fixed point).  The measured gain is
// used when it is sound: |dC| >= 2 counts and dF of the same sign as dC (a larger code runs
// faster); else the last move uses G_nom too.  The guard band 4 * margin keeps the final code
// far enough from the rails for the acquisition gear's swing and the count's +-1 (the lock
// detector asks for margin); a code beyond it is a saturation: sat_hi (the target lies above
// this band) or sat_lo (below).  code1_out flags a first move beyond the guard (used when a
// retune asks whether the new target lies inside the present band).
`timescale 1ps / 1fs
module freq_calc (
    input  logic [4:0]  m,
    input  logic [2:0]  n,
    input  logic        frac,
    input  logic [9:0]  c0,          // first count, at code0
    input  logic [9:0]  c1,          // second count, at code1
    input  logic [11:0] code0,
    input  logic [11:0] code1,
    input  logic [11:0] gain_nom,    // LSB per count, 8.4 fixed point
    input  logic [7:0]  margin,      // the lock detector's rail margin, LSB
    output logic [9:0]  target,
    output logic [11:0] move1_code,  // code1 to use, clamped to 0..4095
    output logic        code1_out,   // the first move lands beyond the guard band
    output logic [11:0] final_code,  // code2, clamped
    output logic        sat_hi,
    output logic        sat_lo
);
    localparam int CW = 24;                          // signed width of the code sums
    logic signed [CW-1:0] guard, top;
    assign guard = CW'(margin) <<< 2;
    assign top   = CW'(4095) - guard;

    assign target = frac ? ({1'b0, m, 4'b0} + {6'b0, n, 1'b0}) : {1'b0, m, 4'b0};

    // round(e * g / 16) for a signed count error e (11 bits) and the 8.4 gain g
    function automatic logic signed [CW-1:0] nominal_move(input logic signed [10:0] e);
        logic signed [23:0] p;
        p = e * $signed({1'b0, gain_nom});
        return CW'((p + 24'sd8) >>> 4);
    endfunction

    function automatic logic [11:0] clamp(input logic signed [CW-1:0] x);
        if (x < 0)              return 12'd0;
        else if (x > CW'(4095)) return 12'd4095;
        else                    return x[11:0];
    endfunction

    // First move.
    logic signed [10:0]   err0;
    logic signed [CW-1:0] code1_raw;
    assign err0       = $signed({1'b0, target}) - $signed({1'b0, c0});
    assign code1_raw  = CW'(code0) + nominal_move(err0);
    assign move1_code = clamp(code1_raw);
    assign code1_out  = (code1_raw < guard) || (code1_raw > top);

    // Last move.
    logic signed [10:0]   err1, d_c;
    logic signed [12:0]   d_f;
    logic [9:0]           a_err1, a_dc;
    logic [11:0]          a_df;
    logic [21:0]          num, quo;
    logic [9:0]           den;
    logic                 gain_ok;
    logic signed [CW-1:0] move2, code2_raw;
    assign err1    = $signed({1'b0, target}) - $signed({1'b0, c1});
    assign d_c     = $signed({1'b0, c1}) - $signed({1'b0, c0});
    assign d_f     = $signed({1'b0, code1}) - $signed({1'b0, code0});
    assign a_err1  = err1 < 0 ? 10'(-err1) : 10'(err1);
    assign a_dc    = d_c < 0 ? 10'(-d_c) : 10'(d_c);
    assign a_df    = d_f < 0 ? 12'(-d_f) : 12'(d_f);
    assign gain_ok = (d_c >= 11'sd2 && d_f > 13'sd0) || (d_c <= -11'sd2 && d_f < 13'sd0);
    // |err1| * |dF| / |dC|, rounded to nearest; its sign is err1's (dF and dC agree).
    assign num  = a_err1 * a_df;
    assign den  = gain_ok ? a_dc : 10'd1;
    assign quo  = (num + 22'(den >> 1)) / 22'(den);
    assign move2     = gain_ok ? (err1 < 0 ? -CW'(quo) : CW'(quo)) : nominal_move(err1);
    assign code2_raw = CW'(code1) + move2;
    assign final_code = clamp(code2_raw);
    assign sat_hi     = code2_raw > top;
    assign sat_lo     = code2_raw < guard;
endmodule
