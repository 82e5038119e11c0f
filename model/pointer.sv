// pointer: real-number view of the divider's rotating tap pointer (the architecture, section 3).
//
//   on fb rising:        hops = frac_en ? n : 0          (n taken at the period boundary)
//   on each mux_out fall while hops > 0:
//       select k -> k+1 (mod 8) at the falling edge of tap k+1 plus the select flop's delay,
//       hops = hops - 1
// so each of the first n mux cycles after fb lasts 9T/8 and a divider period is m + n/8 DCO
// periods. Tap k+1 falls T/8 after tap k (mux_out) fell; the new select must land before tap k
// rises again, a window of 3T/8 less the flop's delay, which phase_sel checks.
// rst_n low holds s0 and no hop at once, with no mux_out edge (the cell's reset is asserted by rst_n
// itself and forces s0 statically); the cell's one-hot restore (no p bit high: s0 and p0 set) has no
// counterpart here, the select being one-hot by construction (1 << sel). After its release the
// pointer makes div_first_hops hops before fb's first rise (as the cell's reset state has it, from
// the model bench's divider deck), or, with div_first_m set, div_first_hops + n - div_first_n (n the
// setting at the release, 0 in integer mode): the cell loads its hop counter with n through the reset.
`timescale 1ps / 1fs
module pointer
    import mudlark_model_pkg::*;
(
    input  logic   t0, t1, t2, t3, t4, t5, t6, t7,   // taps (edge mode only; not read)
    input  logic   mux_out,
    input  logic   fb,
    input  logic   n0, n1, n2,
    input  logic   frac_en,
    input  logic   rst_n,
    output logic   s0, s1, s2, s3, s4, s5, s6, s7,
    input  real    vdd, vss,
    // model-only
    input  real    r_t, r_ph, r_f,
    input  integer r_seq,
    input  real    te0, te1, te2, te3, te4, te5, te6, te7
);
    integer sel = 0;
    integer hops = 0;
    integer gen = 0;                    // bumped by a reset: a pending hop is dropped
    assign {s7, s6, s5, s4, s3, s2, s1, s0} = 8'b1 << sel;

    function automatic real terr(input integer k);
        case (k)
            0: return te0; 1: return te1; 2: return te2; 3: return te3;
            4: return te4; 5: return te5; 6: return te6; default: return te7;
        endcase
    endfunction

    always @(negedge rst_n) begin
        sel = 0; hops = 0; gen = gen + 1;
    end
    always @(posedge rst_n) begin
        if (div_first_m > 0) begin
            hops = div_first_hops - div_first_n + (frac_en ? {n2, n1, n0} : 0);
            if (hops < 0) begin
                fail("pointer", $sformatf("first period's hops %0d below 0 (n %0d, the fit's n %0d)",
                                          hops, frac_en ? {n2, n1, n0} : 0, div_first_n));
                hops = 0;
            end
        end else
            hops = div_first_hops;
    end

    always @(posedge fb) if (rst_n) begin
        if ((^{frac_en, n2, n1, n0}) === 1'bx) fail("pointer", $sformatf("n or frac_en unknown at fb (%b %b%b%b)", frac_en, n2, n1, n0));
        hops = frac_en ? {n2, n1, n0} : 0;
    end

    // One hop: wait for the next tap's fall (planned from the ring bus, re-planned if the bus
    // moved meanwhile and the fall is still ahead), then the flop's delay.
    always @(negedge mux_out) if (rst_n && hops > 0) begin : hop
        integer k_new, g, seq0;
        real t_fall, ph;
        k_new = (sel + 1) % 8;
        g = gen;
        // tap k_new's phase now, less its offset; its next fall is at the next j + 1/2
        if (r_f <= 0.0) @(r_seq);
        ph = r_ph + r_f * ($realtime - terr(k_new) * 1e12 - r_t) - k_new / 8.0;
        ph = $floor(ph - 0.5 + 1e-9) + 1.5;              // the fall's phase
        do begin
            seq0 = r_seq;
            t_fall = r_t + (ph + k_new / 8.0 - r_ph) / r_f + terr(k_new) * 1e12;
            if (t_fall > $realtime) #(t_fall - $realtime);
        end while (r_seq != seq0 && r_t + (ph + k_new / 8.0 - r_ph) / r_f + terr(k_new) * 1e12 > $realtime + 1e-3);
        #(ptr_delay * 1e12);
        if (g == gen) begin
            sel = k_new;
            hops = hops - 1;
        end
    end
endmodule
