// fb_monitor: the logic's small domain on fb, the divider's output (the architecture, section 4).
//
// 1. fb edge counter.  An 8-bit counter of fb rising edges, kept in Gray code in its own
//    flops so that the reference domain can sample it at any time (cdc_sync) and read the old
//    or the new count, never a mix.  It is cleared while div_rst_n is low: the divider is held
//    then and fb makes no edge, so the clear is released with fb quiet, and the count starts
//    from 0 at the divider's restart (band search: edges in W reference cycles).  The lock
//    detector reads it as a free-running count (differences modulo 256).
// 2. Reference-loss detector.  ref_gray, a 3-bit Gray count of reference edges, is
//    synchronised onto fb; quiet counts fb cycles with no change of it.  After 8 fb cycles with
//    no reference edge, ref_lost rises.  It is read by the reference domain through cdc_sync
//    when the reference returns, which answers with ref_ack; ref_lost falls on the ack
//    (four-phase handshake), so the reference domain never misses the event.  A 3-bit count
//    (period 8 reference cycles) cannot alias: fb runs at 0.4 to 2.2 times the reference, so
//    the sampled count changes at least every third fb cycle while the reference runs.
//    ref_lost is a flop: the top gates oe and lock with it directly, since the reference
//    domain stops with the reference.  This part is cleared while dco_en is low (the ring
//    stopped, fb quiet).
// The domain's resets are the sequencer's div_rst_n and dco_en, flops that the reset pin
// clears asynchronously (through the reference domain's reset) and that stay low until the
// ring and the divider run, so fb is quiet whenever they are released.  Taking them from flops
// rather than from rst_n also gives the domain a reset edge when rst_n sits low from the first
// instant (a simulation that starts it at 0 makes no edge on it): the first reference edge
// then clears div_rst_n and dco_en, and with them this domain.
`timescale 1ps / 1fs
module fb_monitor (
    input  logic       fb,          // divider output: the domain's clock
    input  logic       div_rst_n,   // divider reset (sequencer flop): clears the edge counter
    input  logic       dco_en,      // ring enabled (sequencer flop): the reference-loss part runs
    input  logic [2:0] ref_gray,    // reference-edge count, Gray code (reference domain)
    input  logic       ref_ack,     // the reference domain saw ref_lost (reference domain)
    output logic [7:0] fb_gray,     // fb edges since the divider's restart, Gray code
    output logic       ref_lost     // no reference edge for 8 fb cycles
);
    // Edge counter: binary count and its Gray code, both in flops.
    logic       cnt_rst_n;
    logic [7:0] fb_bin;
    assign cnt_rst_n = div_rst_n;
    always_ff @(posedge fb or negedge cnt_rst_n)
        if (!cnt_rst_n) begin
            fb_bin  <= '0;
            fb_gray <= '0;
        end else begin
            fb_bin  <= fb_bin + 8'd1;
            fb_gray <= (fb_bin + 8'd1) ^ ((fb_bin + 8'd1) >> 1);
        end

    // Reference-loss detector.
    logic       rl_rst_n;
    logic [2:0] rg_s, rg_last;      // synchronised reference count, and its last value
    logic       ack_s;
    logic [3:0] quiet;              // fb cycles with no reference edge seen, saturates at 8
    assign rl_rst_n = dco_en;
    cdc_sync #(.W(3)) u_rg  (.clk(fb), .rst_n(rl_rst_n), .d(ref_gray), .q(rg_s));
    cdc_sync #(.W(1)) u_ack (.clk(fb), .rst_n(rl_rst_n), .d(ref_ack),  .q(ack_s));
    always_ff @(posedge fb or negedge rl_rst_n)
        if (!rl_rst_n) begin
            rg_last  <= '0;
            quiet    <= '0;
            ref_lost <= 1'b0;
        end else begin
            rg_last <= rg_s;
            if (rg_s != rg_last)     quiet <= '0;
            else if (quiet != 4'd8)  quiet <= quiet + 4'd1;
            // The 8th quiet cycle sets it (before the ack: a reference lost again while the
            // last loss is being acknowledged still gates oe); the ack clears it.
            if (rg_s == rg_last && quiet >= 4'd7) ref_lost <= 1'b1;
            else if (ack_s)                        ref_lost <= 1'b0;
        end
endmodule
