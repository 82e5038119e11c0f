// dlf_cosim: the loop filter as one XSPICE d_cosim instance (Icarus through ivlng).
// d_cosim takes one input vector and one output vector; Icarus needs a timescale.
// In the deck, the card's node lists run from the most significant bit down, so a card
//   a1 [ ki_trk3..ki_trk0 kp_trk3..0 ki_acq3..0 kp_acq3..0 pf11..pf0 strk pre gear early rstn ref ]
//      [ track dn f11..f0 ] ctl
// lists din[33] first and din[0] last.
`timescale 1ps / 1fs
module dlf_cosim (
    input  wire [33:0] din,   // [0] ref clock, [1] rst_n, [2] early, [3] gear, [4] preset,
                              // [5] start_track, [17:6] preset fine code, [21:18] kp_acq,
                              // [25:22] ki_acq, [29:26] kp_trk, [33:30] ki_trk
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
        .kp_acq     (din[21:18]),
        .ki_acq     (din[25:22]),
        .kp_trk     (din[29:26]),
        .ki_trk     (din[33:30]),
        .fine       (dout[11:0]),
        .dn         (dout[12]),
        .track      (dout[13])
    );
endmodule
