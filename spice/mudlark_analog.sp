* mudlark_analog: the analog top of mudlark-phase (hand-written SPICE level).
* Every digital pin is CMOS at VDD. Ports, in order:
*   ref                 25 MHz reference into the BBPD
*   bias_en fast dco_en sequencer controls (fast shorts the bias filters during start-up)
*   band0..band3        DCO coarse band, band 15 fastest
*   fine0..fine11       DCO fine code, 4095 fastest
*   d0..d3 n0..n2       divider: m = 16 + d, n = taps of hop (N = m + n/8)
*   frac_en div_rst_n   fractional mode; divider reset (low holds the divider)
*   cnt_gate cnt_clear  cycle counter gate and clear
*   oe                  output enable
*   early fb            BBPD decision (1: fb before ref, DCO fast) and divider output
*   q0..q9              cycle counter
*   clk_out             clock output (rated load 1 pF, outside)
.subckt mudlark_analog ref bias_en fast dco_en band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ d0 d1 d2 d3 n0 n1 n2 frac_en div_rst_n cnt_gate cnt_clear oe early fb
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 clk_out vdd vss
xbias bias_en fast iref_dco iref_aux vdd vss bias_gen
* iref_aux is the spare 20 uA sink: a PMOS diode gives it the compliance the DAC's input has
xauxload iref_aux iref_aux vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xdco dco_en fast iref_dco band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ t0 t1 t2 t3 t4 t5 t6 t7 vdd vss dco
xdiv t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 n0 n1 n2 frac_en div_rst_n fb vdd vss divider
xpd ref fb early vdd vss bbpd
xcnt t0 cnt_gate cnt_clear q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss cycle_counter
xout t0 t4 oe dco_en clk_out vdd vss out_buf
.ends mudlark_analog
