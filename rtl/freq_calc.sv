// freq_calc: the arithmetic of the frequency step FREQ (the architecture, section 4; design
// review R1).  The cycle counter counts DCO cycles over 16 reference cycles, so the target count
// is 16 (m + n/8) = 16 m + 2 n (integer mode: 16 m); one count is 1/16 of the reference,
// 1.5625 MHz of DCO frequency.
//
//   first move (second = 0): code = code0 + s(err0) * floor((|err0| * G + 8) / 16)
//   last move  (second = 1): code = code1 + s(err1) * floor((|err1| * |dF| + |dC|/2) / |dC|)
//       err = target - count,  dF = code1 - code0,  dC = c1 - c0  (the measured gain dF/dC)
//
// G is the register's nominal gain (LSB per count, 8.4 fixed point).  The measured gain is used
// when it is sound: |dC| >= 2 counts and dF of the same sign as dC (a larger code runs faster);
// else the last move uses G too.  Rounding is to nearest, half away from zero, on the
// magnitude.  One 10 x 12 multiplier serves every move.  The measured-gain quotient comes from a
// restoring divider, two quotient bits a cycle (7 cycles, started by div_start; need_div says
// when it is used); it saturates at 16383, far beyond the code range.  Every other result is
// ready in the cycle its inputs are.
//
// The guard band, KP_acq + 4 * margin (256 LSB at reset), keeps the final code far enough from
// the rails for the acquisition gear: its limit cycle swings the code by KP_acq about the
// target, the target lies within about one count (67-100 LSB) of the final code, and the lock
// detector's rail test asks for the margin beyond that; a final code nearer a rail would hold the
// acquisition test off for good.  A code beyond the guard is a saturation: sat_hi (the target
// lies above this band) or sat_lo (below).  At the bottom the guard (about 1.1 % in frequency)
// stays below the search code's 2 %, so a target the search placed is never refused there.
`timescale 1ps / 1fs
module freq_calc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        second,      // 0: first move, 1: last move
    input  logic        div_start,   // start the divider (second move, need_div)
    input  logic [4:0]  m,
    input  logic [2:0]  n,
    input  logic        frac,
    input  logic [9:0]  c0,          // first count, at code0
    input  logic [9:0]  c1,          // second count, at code1
    input  logic [11:0] code0,
    input  logic [11:0] code1,
    input  logic [11:0] gain_nom,    // LSB per count, 8.4 fixed point
    input  logic [7:0]  margin,      // the lock detector's rail margin, LSB
    input  logic [3:0]  kp_acq,      // the acquisition gear's KP, exponent (2^e / 64 LSB)
    output logic [9:0]  target,
    output logic        need_div,    // the last move uses the measured gain (divider)
    output logic        div_done,    // the divider's quotient is ready (until the next start)
    output logic [11:0] code_new,    // the moved code, clamped to 0..4095
    output logic        sat_hi,      // the moved code lies above the guard band
    output logic        sat_lo       // ... below it
);
    assign target = frac ? ({1'b0, m, 4'b0} + {6'b0, n, 1'b0}) : {1'b0, m, 4'b0};

    // Count error, measured changes.
    logic signed [10:0] err, d_c;
    logic signed [12:0] d_f;
    logic [9:0]         a_err, a_dc;
    logic [11:0]        a_df;
    assign err   = $signed({1'b0, target}) - $signed({1'b0, second ? c1 : c0});
    assign d_c   = $signed({1'b0, c1}) - $signed({1'b0, c0});
    assign d_f   = $signed({1'b0, code1}) - $signed({1'b0, code0});
    assign a_err = err < 0 ? 10'(-err) : 10'(err);
    assign a_dc  = d_c < 0 ? 10'(-d_c) : 10'(d_c);
    assign a_df  = d_f < 0 ? 12'(-d_f) : 12'(d_f);
    assign need_div = second && ((d_c >= 11'sd2 && d_f > 13'sd0) || (d_c <= -11'sd2 && d_f < 13'sd0));

    // One multiplier: |err| * G, or |err| * |dF| for the measured gain.
    logic [21:0] prod;
    logic [13:0] q_nom;
    assign prod  = a_err * (need_div ? a_df : gain_nom);
    assign q_nom = 14'((prod + 22'd8) >> 4);

    // Divider: (prod + |dC|/2) / |dC|, two bits a cycle, quotient bits 13..0.  The divisor is
    // held shifted (dsh = |dC| << (2k + 1) for the pair of bits 2k+1, 2k) and moves right by two
    // each cycle, so each cycle is two compare-subtracts with no shifter.
    logic [23:0] rem, dsh;
    logic [13:0] q_div;
    logic [2:0]  step;              // pairs of bits still to do
    logic        busy;
    logic [23:0] rem1, rem2;
    logic        b1, b0;
    assign b1   = rem >= dsh;
    assign rem1 = b1 ? rem - dsh : rem;
    assign b0   = rem1 >= (dsh >> 1);
    assign rem2 = b0 ? rem1 - (dsh >> 1) : rem1;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rem <= '0;  dsh <= '0;  q_div <= '0;  step <= '0;  busy <= 1'b0;  div_done <= 1'b0;
        end else if (div_start) begin
            rem      <= {2'b00, prod} + {15'd0, a_dc[9:1]};
            dsh      <= {1'b0, (a_dc == 10'd0) ? 10'd1 : a_dc, 13'd0};
            q_div    <= '0;
            step     <= 3'd7;
            busy     <= 1'b1;
            div_done <= 1'b0;
        end else if (busy) begin
            if (step == 3'd7 && rem >= (dsh << 1)) begin
                q_div    <= 14'h3FFF;                          // quotient >= 2^14: saturate
                busy     <= 1'b0;
                div_done <= 1'b1;
            end else begin
                q_div    <= {q_div[11:0], b1, b0};
                rem      <= rem2;
                dsh      <= dsh >> 2;
                step     <= step - 3'd1;
                if (step == 3'd1) begin
                    busy     <= 1'b0;
                    div_done <= 1'b1;
                end
            end
        end

    // The moved code.
    logic [13:0]        q;
    logic signed [17:0] code_raw, guard, top;
    assign q        = need_div ? q_div : q_nom;
    assign code_raw = $signed({6'd0, second ? code1 : code0})
                      + (err < 0 ? -$signed({4'd0, q}) : $signed({4'd0, q}));
    logic [9:0]         kp_lsb;     // KP_acq in whole LSB: 2^(e - 6), 0 below e = 6
    assign kp_lsb   = (kp_acq >= 4'd6) ? (10'd1 << (kp_acq - 4'd6)) : 10'd0;
    assign guard    = $signed({8'd0, margin, 2'b00}) + $signed({8'd0, kp_lsb});
    assign top      = 18'sd4095 - guard;
    assign code_new = code_raw < 0 ? 12'd0 : (code_raw > 18'sd4095 ? 12'd4095 : code_raw[11:0]);
    assign sat_hi   = code_raw > top;
    assign sat_lo   = code_raw < guard;
endmodule
