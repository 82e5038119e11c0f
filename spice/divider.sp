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
* First fb edge after reset: release rst_n on a falling edge of t0; fb then rises 0.515 ns (tt) after
* the 4th rising edge of t0 that follows (t0 and fb at VDD/2), then every period. The divider bench
* prints this delay at each corner (first_fb_min_ps, first_fb_max_ps: 512.6-515.4 ps at tt; 734 ps at
* slow and 368 ps at fast in hand runs of the bench's (23,7) 825 MHz deck).
.subckt divider t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 n0 n1 n2 frac_en rst_n fb vdd vss
xsel t0 t1 t2 t3 t4 t5 t6 t7 s0 s1 s2 s3 s4 s5 s6 s7 mux_out vdd vss phase_sel
xptr t0 t1 t2 t3 t4 t5 t6 t7 mux_out fb n0 n1 n2 frac_en rst_n s0 s1 s2 s3 s4 s5 s6 s7 vdd vss pointer
xcnt mux_out d0 d1 d2 d3 rst_n fb vdd vss mod_counter
.ends divider
