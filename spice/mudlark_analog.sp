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
* The divider's supply switch (row power_down). With dco_en low the taps stop, and the divider's
* dynamic (TSPC) nodes are left floating: an operating point put some of them near mid-rail and
* 144 uA through the divider at fast. The header cuts the divider's supply then, so what the
* divider draws disabled is the header's leakage; its output fb is held low by a clamp.
* den_b = not dco_en: PMOS 0.5u turns the header off within a few ns of dco_en falling; the
* NMOS 0.3u/1u is weak on purpose, so the header's gate falls over about 20-30 ns and the
* divider's rail and its decoupling charge with a few mA, not a step of 100 mA.
xdenp den_b dco_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xdenn den_b dco_en vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1
* header 200u/0.13u in 20 fingers: about 10 ohm, so the divider's mean current (near 0.5 mA at
* 600 MHz) costs about 5 mV of its rail
xdivhdr vdd_div den_b vdd vdd sg13_lv_pmos w=200u l=0.13u ng=20 m=1
* the divider rail's decoupling, 2 x 70u x 70u cmim (about 15 pF): an edge's charge (near 0.2 pC)
* dips the rail about 14 mV, restored through the header in about 0.15 ns
xcdiv vdd_div vss cap_cmim w=70e-6 l=70e-6 m=2
* fb clamp 0.3u: holds fb (into the BBPD and the logic) low while the divider is off
xfbclamp fb den_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xdiv t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 n0 n1 n2 frac_en div_rst_n fb vdd_div vss divider
* the BBPD's VDD/2 reference (two 21 kOhm, about 29 uA) stays on with dco_en low: a header on it
* moved the decision threshold by about 2 ps and a latch preset by about 4 ps more (failure notes),
* so the row power_down names its share
xpd ref fb early vdd vss bbpd
xcnt t0 cnt_gate cnt_clear q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd vss cycle_counter
xout t0 t4 oe dco_en clk_out vdd vss out_buf
.ends mudlark_analog
