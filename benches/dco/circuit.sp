* dco bench, shared part: the bench's circuit (built into each sub-deck by benches/dco/run.sh).
* bias_gen (running from the operating point) feeds the DCO's iref; iref_aux sinks from a PMOS
* diode as in the analog top. Nets the sub-decks drive: vdd en fast b0..b3 f0..f11.
xbias vdd fast iref iaux vdd 0 bias_gen
xauxload iaux iaux vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xdco en fast iref b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11
+ t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 dco
* Receivers that the analog top hangs on the taps (dco.sp already carries the dummies that
* even them out): one phase_sel input on every tap, out_buf's input stage on t0 and t4, the
* cycle counter on t0. Each is one inverter gate, Wp = 2 um, Wn = 1 um, L = 0.13 um, drawn here
* as the same gate pair as dco.sp's dummies, so every tap carries three such gates.
.subckt dco_bench_rx a vdd vss
xp vdd a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn vss a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends dco_bench_rx
xsel0 t0 vdd 0 dco_bench_rx
xsel1 t1 vdd 0 dco_bench_rx
xsel2 t2 vdd 0 dco_bench_rx
xsel3 t3 vdd 0 dco_bench_rx
xsel4 t4 vdd 0 dco_bench_rx
xsel5 t5 vdd 0 dco_bench_rx
xsel6 t6 vdd 0 dco_bench_rx
xsel7 t7 vdd 0 dco_bench_rx
xob0 t0 vdd 0 dco_bench_rx
xob4 t4 vdd 0 dco_bench_rx
xcc0 t0 vdd 0 dco_bench_rx
