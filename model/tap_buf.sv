// tap_buf: real-number view of one tap buffer (the architecture, section 3): restores ring
// node K (in, its complement inb) to a CMOS tap t_K.
//
//   t_K rises when the ring's phase passes j + K/8, delayed by the tap's error e_K;
//   it falls half a cycle later.
//
// e_K is the tap's measured time error against K*T/8 after t0 (package tap_err, from the model
// bench's ring deck at this corner: the restored taps with their loads, no mismatch). The
// buffers' common delay shifts every tap alike and is left out. The divider, the cycle counter
// and the output time error read the taps through the ring bus and e_K (output err), so `out`
// toggles only while `active` is 1 (edge mode). Check: the error keeps the taps in order
// (|e_K| < T/16 at the running frequency). enb high (dco_en low): the buffer is off and out held
// low, as the transistor cell's clamp holds it.
`timescale 1ps / 1fs
module tap_buf
    import mudlark_model_pkg::*;
#(parameter integer K = 0) (
    input  logic   in, inb,             // ring node K and its complement (edge mode only)
    input  logic   enb,                 // high: disabled, out low
    output logic   out,
    input  real    vdd, vss,
    // model-only
    input  real    r_t, r_ph, r_f,
    input  integer r_seq,
    input  logic   active,
    output real    err                  // s, this tap's time error
);
    logic edge_out;
    initial begin
        err = 0.0;
        wait (loaded == 1);
        err = tap_err[K];
    end
    initial begin
        wait (r_f > 0.0);
        if ($abs(err) * 1e12 * r_f >= 1.0 / 16.0)
            fail("tap_buf", $sformatf("tap %0d error %.2f ps is half a tap spacing or more", K, err * 1e12));
    end
    ring_node #(.K(K)) edge_gen (.r_t(r_t), .r_ph(r_ph), .r_f(r_f), .r_seq(r_seq),
                                 .offset(K / 8.0), .shift_s(err), .active(active), .out(edge_out));
    assign out = edge_out & ~enb;
endmodule
