* divider: the m + n/8 multi-phase divider of mudlark-phase (hand-written SPICE level).
* phase_sel + pointer + mod_counter, nothing behavioural (the architecture, section 3).
* Ports, in order:
*   t0..t7      restored DCO taps, t_k = t_0 delayed by k*T/8; each cell puts one receiver
*               inverter (P 2u / N 1u) on every tap, so each tap sees two equal loads here
*   d0..d3      m = 16 + d, d = 0..8, taken once per period (the modulus counter's e7 latch)
*   n0..n2      taps of hop per period, taken at each fb rise (the pointer's hop counter)
*   frac_en     1: fractional, N = m + n/8; 0: integer, the pointer holds, N = m
*   rst_n       0 holds the divider (taps running; at least five tap periods): s0 selected, fb low,
*               the hop counter loaded with n; see the restart below
*   fb          divider output, high for floor(m/2) of the m mux cycles of each period
* Period of fb: m*T + n*T/8 (T = DCO period), exactly, wrap of the pointer included.
* Restart (the architecture, section 4; the design review, second turn, R20, and its second reading,
* case 3): the release of rst_n counts as a period boundary, so fb's first rising edge comes one period
* N*T after the release and every period after it is N*T. The modulus counter takes rst_n on the falling
* edge of mux_out (one TSPC flop on ck1) and holds its count in cycle 0 of a period, after that cycle's
* first mux edge, so its release latency is part of the first period (mod_counter's note); the pointer
* takes rst_n through two flops on mux_out and makes the n hops of that period just after its release,
* inside the first period; fb stays low from the reset to the first period boundary. The first edge's
* error against release + N*T is (F1 - t_r) - T/2 + d_fb: F1 the first falling edge of the selected tap
* (t0) whose ck1 edge comes after the release plus the flop's setup, d_fb the delay from a rising edge
* of the selected tap to fb (both at VDD/2: 0.54 / 0.77 / 0.39 ns at tt / slow / fast). Over the
* release's phase it spans one T, centred near d_fb less the falling tap edge's delay to ck1 (about
* +0.25 ns at tt): within one DCO period (the divider bench's first_edge_error_ps and
* first_edge_error_tdco, 13 releases a corner).
* A release with a reset shorter than two mux edges (for example one that ends before the taps run)
* may leave the count's state from power-up; the logic's resets last a reference cycle.
.subckt divider t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 n0 n1 n2 frac_en rst_n fb vdd vss
xsel t0 t1 t2 t3 t4 t5 t6 t7 s0 s1 s2 s3 s4 s5 s6 s7 mux_out vdd vss phase_sel
xptr t0 t1 t2 t3 t4 t5 t6 t7 mux_out fb n0 n1 n2 frac_en rst_n s0 s1 s2 s3 s4 s5 s6 s7 vdd vss pointer
xcnt mux_out d0 d1 d2 d3 rst_n fb vdd vss mod_counter
.ends divider
