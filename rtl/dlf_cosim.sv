// dlf_cosim: the loop filter as one XSPICE d_cosim instance (Icarus through ivlng).
// d_cosim takes one input vector and one output vector; Icarus needs a timescale.
// ivlng passes at most 32 bits of a vector (bit 32 and above read 0), so the gains come
// in as 3-bit fields, each an offset from the gear's useful range (the RTL's registers
// keep 4 bits):
//   kp_acq = 6 + f (1 to 128 LSB)      ki_acq = 3 + f (1/8 to 16 LSB)
//   kp_trk = 3 + f (1/8 to 16 LSB)     ki_trk = 0 + f (1/64 to 2 LSB)
// (exponent e means 2^e / 64 LSB, as in rtl/dlf.sv).  In the deck, the card's node list
// runs from the most significant bit down:
//   a1 [ ki_trk2..0 kp_trk2..0 ki_acq2..0 kp_acq2..0 pf11..pf0 strk pre gear early rstn ref ]
//      [ track dn f11..f0 ] ctl
`timescale 1ps / 1fs
module dlf_cosim (
    input  wire [29:0] din,   // [0] ref clock, [1] rst_n, [2] early, [3] gear, [4] preset,
                              // [5] start_track, [17:6] preset fine code, [20:18] kp_acq,
                              // [23:21] ki_acq, [26:24] kp_trk, [29:27] ki_trk
    output wire [13:0] dout   // [11:0] fine code, [12] dn (last e = -1), [13] tracking gear
);
    dlf u_dlf (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .early      (din[2]),
        .gear       (din[3]),
        .preset     (din[4]),
        .start_track(din[5]),
        .preset_fine(din[17:6]),
        .kp_acq     (4'd6 + {1'b0, din[20:18]}),
        .ki_acq     (4'd3 + {1'b0, din[23:21]}),
        .kp_trk     (4'd3 + {1'b0, din[26:24]}),
        .ki_trk     ({1'b0, din[29:27]}),
        .fine       (dout[11:0]),
        .dn         (dout[12]),
        .track      (dout[13])
    );
endmodule
