// dlf: the digital loop filter of mudlark-phase (the architecture, section 4).
//
// On the reference clock:   fine = sat(I + KP*e),   I <- sat(I + KI*e)
// with e = -1 when early = 1 (fb before ref: the DCO is fast, and a higher code runs faster),
// else e = +1.  The integrator I carries FRAC = 6 fraction bits below the 12-bit fine code;
// both I and fine saturate at the rails 0 and 4095.  One cycle of latency: early, which the
// BBPD retimes on ref falling, is sampled on ref rising, and the new code leaves the register
// on that same edge.
//
// Gains are powers of two, 2^exp in units of 2^-FRAC LSB (halving steps):
//   exp  1 -> 1/32 LSB,  7 -> 2 LSB,  9 -> 8 LSB,  12 -> 64 LSB,  15 -> 512 LSB.
// Two gears: acquisition (kp_acq, ki_acq) and tracking (kp_trk, ki_trk).  The gear input
// (1 = tracking) is driven by the lock detector.  Manual override: while preset = 1 the code
// is preset_fine (straight to the output, so the DCO sees it from reset on, before any
// reference edge), and each reference edge loads I = preset_fine with zero fraction bits;
// start_track held with preset starts the loop in the tracking gear when preset falls,
// and it stays there until reset or the next preset.
//
// Reset (rst_n low, asynchronous): I = mid-code, fine = 2048, acquisition gear, e = +1.
module dlf #(
    parameter int FW   = 12,                 // fine code bits
    parameter int FRAC = 6                   // integrator fraction bits
) (
    input  logic          clk,               // reference clock (25 MHz), rising edge
    input  logic          rst_n,             // asynchronous reset, active low
    input  logic          early,             // BBPD decision, 1: fb edge before ref edge
    input  logic          gear,              // 1: tracking gear (from the lock detector)
    input  logic          preset,            // 1: hold the code at preset_fine, loop open
    input  logic          start_track,       // with preset: start in the tracking gear
    input  logic [FW-1:0] preset_fine,       // manual fine code
    input  logic [3:0]    kp_acq, ki_acq,    // acquisition gains, exponents
    input  logic [3:0]    kp_trk, ki_trk,    // tracking gains, exponents
    output logic [FW-1:0] fine,              // to the DCO's fine DAC
    output logic          dn,                // e of the last update was -1 (code moved down)
    output logic          track              // the tracking gear is in use
);
    localparam int IW   = FW + FRAC;                       // integrator width, unsigned
    localparam int SW   = IW + 3;                          // signed work width (gain <= 2^15)
    localparam logic [IW-1:0] I_MAX = {IW{1'b1}};          // 4095 + 63/64
    localparam logic [IW-1:0] I_MID = IW'(1) << (IW - 1);  // 2048.0

    logic [IW-1:0] integ;                    // I, unsigned with FRAC fraction bits
    logic [FW-1:0] fine_q;                   // registered code
    logic          trk_hold;                 // start-in-tracking, latched by preset

    assign track = gear | trk_hold;

    // Gains of the gear in use, as 2^exp fraction LSBs.
    logic [3:0]    kp_exp, ki_exp;
    logic [SW-1:0] kp_val, ki_val;
    assign kp_exp = track ? kp_trk : kp_acq;
    assign ki_exp = track ? ki_trk : ki_acq;
    assign kp_val = SW'(1) << kp_exp;
    assign ki_val = SW'(1) << ki_exp;

    // Next integrator and code, both saturated.
    logic signed [SW-1:0] i_ext, i_sum, p_sum;
    logic [IW-1:0]        integ_next;
    logic [FW-1:0]        fine_next;
    assign i_ext = $signed({3'b000, integ});
    assign i_sum = early ? i_ext - $signed(ki_val) : i_ext + $signed(ki_val);
    assign p_sum = early ? i_ext - $signed(kp_val) : i_ext + $signed(kp_val);

    function automatic logic [IW-1:0] sat(input logic signed [SW-1:0] x);
        if (x < 0)                          return '0;
        else if (x > $signed({3'b000, I_MAX})) return I_MAX;
        else                                return x[IW-1:0];
    endfunction

    assign integ_next = sat(i_sum);
    logic [IW-1:0] p_sat;
    assign p_sat     = sat(p_sum);
    assign fine_next = p_sat[IW-1:FRAC];     // floor to the code

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ    <= I_MID;
            fine_q   <= I_MID[IW-1:FRAC];
            trk_hold <= 1'b0;
            dn       <= 1'b0;
        end else if (preset) begin
            integ    <= {preset_fine, {FRAC{1'b0}}};
            fine_q   <= preset_fine;
            trk_hold <= start_track;
            dn       <= 1'b0;
        end else begin
            integ    <= integ_next;
            fine_q   <= fine_next;
            dn       <= early;
        end
    end

    assign fine = preset ? preset_fine : fine_q;
endmodule
