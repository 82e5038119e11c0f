// mod_counter: real-number view of the TSPC modulus counter (the architecture, section 3).
//
//   m = 16 + d, taken at each period boundary;
//   on each mux_out rise: c = c + 1;
//       c = m         -> fb rises (div_fb_delay later), c = 0, m taken anew
//       c = floor(m/2) -> fb falls (div_fb_delay later)
// so fb is high for floor(m/2) of the m mux cycles of a period (duty near 50 %, the BBPD's
// sign right over +-T_ref/2). After rst_n rises the first fb rise comes on the
// div_first_rises-th mux_out rise (the cell's release latency as the model bench's divider
// deck measures it; the pointer makes div_first_hops hops before it), measured at the deck's
// (div_first_m, div_first_n); for another m that count moves by m - div_first_m, since the
// cell counts its release as a period boundary (with div_first_m = 0, a fixed latency).
// Checks: d within 0..8 (m 16..24) at each boundary; fb's duty within 40-60 % of each period
// after the first.
`timescale 1ps / 1fs
module mod_counter
    import mudlark_model_pkg::*;
(
    input  logic   mux_out,
    input  logic   d0, d1, d2, d3,
    input  logic   rst_n,
    output logic   fb,
    input  real    vdd, vss
);
    integer c = 0;
    integer m_cur = 16;
    logic   first = 1'b1;
    integer gen = 0;
    real    t_rise = -1.0, t_fall = -1.0;
    integer periods = 0;
    integer first_at = 1;               // the mux_out rise that ends the first period

    initial fb = 1'b0;

    task automatic fb_after(input logic level, input integer g);
        #(div_fb_delay * 1e12);
        if (g == gen) fb = level;
    endtask

    function automatic integer take_m();
        logic [3:0] d;
        d = {d3, d2, d1, d0};
        if (((^(d)) === 1'bx) || d > 4'd8) begin
            fail("mod_counter", $sformatf("d = %b gives m outside 16..24", d));
            return m_cur;
        end
        return 16 + d;
    endfunction

    always @(negedge rst_n) begin
        gen = gen + 1;
        fb = 1'b0;
        c = 0;
        first = 1'b1;
        periods = 0;
    end
    always @(posedge rst_n) begin
        m_cur = take_m();
        first_at = (div_first_m > 0) ? div_first_rises + (m_cur - div_first_m) : div_first_rises;
    end

    always @(posedge mux_out) if (rst_n === 1'b1) begin
        c = c + 1;
        if ((first && c == first_at) || (!first && c == m_cur)) begin
            c = 0;
            first = 1'b0;
            m_cur = take_m();
            fork fb_after(1'b1, gen); join_none
        end else if (!first && c == m_cur / 2) begin
            fork fb_after(1'b0, gen); join_none
        end
    end

    // fb's duty over each whole period after the first
    always @(posedge fb) begin
        if (t_rise >= 0.0 && t_fall > t_rise && periods >= 1) begin
            real duty;
            duty = (t_fall - t_rise) / ($realtime - t_rise);
            if (duty < 0.40 || duty > 0.60)
                fail("mod_counter", $sformatf("fb duty %.1f %%", duty * 100.0));
        end
        periods = periods + 1;
        t_rise = $realtime;
    end
    always @(negedge fb) t_fall = $realtime;
endmodule
