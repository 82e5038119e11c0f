// lock_detect: lock and loss-of-lock tests of mudlark_ctrl (the architecture, section 4; design
// review R3; second turn, cases 2 and 5).  On the reference clock, while run = 1 (ACQUIRE and
// TRACK, from the first valid decision), in windows of `window` reference cycles (32):
//   - count test: the fb edges in the window, from the fb Gray count sampled on the reference's
//     falling edge (fb_count, half a period from the locked fb edge), equal the window exactly:
//     a slipping loop gains or loses an edge;
//   - run test: no run of more than R equal decisions (R = run_acq in the acquisition gear,
//     run_trk in tracking): a loop off frequency makes long runs;
//   - rail test: the fine code stays inside [margin, 4095 - margin].
// At the window's last decision, pass (all three held) or fail is given for that cycle.  In
// the acquisition gear (gear = 0) a window restarts at once at a failed run or rail test, so
// the acquisition test passes 32 clean cycles after the last bad one.  In tracking, windows
// run back to back (the sequencer counts failed windows: lol after three in a row).
// rail_hold: the code has sat at a rail (0 or 4095) for 16 cycles in a row.
// pass, fail and rail_hold are combinational, valid at the reference edge that they concern.
`timescale 1ps / 1fs
module lock_detect (
    input  logic        clk,          // ref_clk
    input  logic        rst_n,
    input  logic        run,          // the loop runs and its decisions are valid
    input  logic        gear,         // 0 acquisition, 1 tracking
    input  logic        early,        // BBPD decision of this cycle (as the dlf takes it)
    input  logic [11:0] fine,         // the code at the DAC
    input  logic [7:0]  fb_count,     // fb edges, sampled on ref falling, binary, modulo 256
    input  logic [5:0]  window,
    input  logic [4:0]  run_acq,
    input  logic [4:0]  run_trk,
    input  logic [7:0]  margin,
    output logic        pass,
    output logic        fail,
    output logic        rail_hold
);
    logic       active;               // a window is open
    logic [5:0] wcnt;                 // decisions taken in this window before this edge's
    logic [7:0] base;                 // fb_count at the window's start
    logic       bad;                  // a run or rail test failed earlier in this window
    logic       prev;                 // the last decision
    logic [4:0] run_len;              // length of the present run of equal decisions
    logic [3:0] rail_cnt;             // cycles at a rail, saturating at 15

    // This cycle's decision and code.
    logic [4:0] run_next, r_lim;
    logic       run_bad, rail_bad, bad_now, closing, count_ok, at_rail;
    assign r_lim    = gear ? run_trk : run_acq;
    assign run_next = (early != prev) ? 5'd1 : (run_len == 5'd31 ? run_len : run_len + 5'd1);
    assign run_bad  = run_next > r_lim;
    assign rail_bad = (fine < {4'd0, margin}) || (fine > 12'd4095 - {4'd0, margin});
    assign bad_now  = run_bad | rail_bad;
    assign closing  = active && (wcnt == window - 6'd1);
    assign count_ok = (fb_count - base) == {2'b00, window};
    assign pass     = run && closing && !bad && !bad_now && count_ok;
    assign fail     = run && closing && !(!bad && !bad_now && count_ok);
    assign at_rail  = (fine == 12'd0) || (fine == 12'd4095);
    assign rail_hold = run && at_rail && (rail_cnt == 4'd15);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            active   <= 1'b0;
            wcnt     <= '0;
            base     <= '0;
            bad      <= 1'b0;
            prev     <= 1'b0;
            run_len  <= '0;
            rail_cnt <= '0;
        end else if (!run) begin
            active   <= 1'b0;
            wcnt     <= '0;
            bad      <= 1'b0;
            run_len  <= '0;
            rail_cnt <= '0;
        end else begin
            rail_cnt <= !at_rail ? 4'd0 : (rail_cnt == 4'd15 ? rail_cnt : rail_cnt + 4'd1);
            prev     <= early;
            if (!active) begin
                // first decision: seeds the run and opens the first window at this edge
                // (each window: the next `window` decisions, fb edges over `window` cycles)
                active  <= 1'b1;
                base    <= fb_count;
                wcnt    <= '0;
                bad     <= 1'b0;
                run_len <= 5'd1;
            end else begin
                run_len <= run_next;
                if (closing || (!gear && bad_now)) begin
                    // window closed (pass or fail), or an acquisition window restarted
                    base <= fb_count;
                    wcnt <= '0;
                    bad  <= 1'b0;
                end else begin
                    wcnt <= wcnt + 6'd1;
                    bad  <= bad | bad_now;
                end
            end
        end
endmodule
