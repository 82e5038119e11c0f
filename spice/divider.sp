* divider: the m + n/8 multi-phase divider of mudlark-phase (hand-written SPICE level).
* phase_sel + pointer + mod_counter, nothing behavioural (the architecture, section 3).
* Ports, in order:
*   t0..t7      restored DCO taps, t_k = t_0 delayed by k*T/8; each cell puts one receiver
*               inverter (P 2u / N 1u) on every tap, so each tap sees two equal loads here
*   d0..d3      m = 16 + d, d = 0..8, taken once per period (the modulus counter's e7 latch)
*   n0..n2      taps of hop per period, taken at each fb rise (the pointer's hop counter)
*   frac_en     1: fractional, N = m + n/8; 0: integer, the pointer holds, N = m
*   rst_n       0 holds the divider (taps running): s0 selected, fb low; see the first fb edge below
*   fb          divider output, high for floor(m/2) of the m mux cycles of each period
* Period of fb: m*T + n*T/8 (T = DCO period), exactly, wrap of the pointer included.
* First fb edge after reset: the modulus counter takes rst_n on its buffered mux_out, which rises
* 0.42 ns (tt), 0.59 ns (slow) and 0.30 ns (fast) after t0 while s0 is selected. E1 is the first
* rising edge of t0 whose clock edge comes about 50 ps or more after rst_n rises; fb rises after E4
* (t0 and fb at VDD/2), then every period. Released with a rising edge of t0, that edge is E1 at
* every corner; released on a falling edge of t0, the edge after it is E1 only while T/2 exceeds
* that clock delay (at slow and 946.6 MHz the edge before it took rst_n, and fb rose one cycle
* earlier). In the loop rst_n comes from the reference's clock, so the t0 cycle of the first fb edge
* is not specified; the BBPD takes the phase as it comes. The divider bench releases rst_n with a
* rising edge of t0 and prints the delay from E4 (first_fb_min_ps, first_fb_max_ps).
.subckt divider t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 n0 n1 n2 frac_en rst_n fb vdd vss
xsel t0 t1 t2 t3 t4 t5 t6 t7 s0 s1 s2 s3 s4 s5 s6 s7 mux_out vdd vss phase_sel
xptr t0 t1 t2 t3 t4 t5 t6 t7 mux_out fb n0 n1 n2 frac_en rst_n s0 s1 s2 s3 s4 s5 s6 s7 vdd vss pointer
xcnt mux_out d0 d1 d2 d3 rst_n fb vdd vss mod_counter
.ends divider
