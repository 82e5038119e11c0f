* bbpd_beh: behavioural view of the bang-bang phase detector, bbpd's ports (ref fb early vdd vss).
* fb is sampled on ref rising and the decision retimed on ref falling:
*   early = 1 when fb's edge came before ref's (fb high at the sampling instant).
* Sub-ps decisions: the bridges see each input at the simulator's time points, and a deck
* that needs exact decisions gives ref a time point at its VDD/2 crossing (a PWL point
* there): at that point ref is seen to cross (threshold a hair under VDD/2) and fb is seen
* at its exact value; fb's bridge is faster than ref's, so fb's change at the same point
* lands before the clock.  No threshold is one that a PWL point or a ramp's middle can hit
* exactly: an input equal to it would read unknown.
* Parameter vdd0: the supply, for the thresholds (default the header's vdd).
.subckt bbpd_beh ref fb early vdd vss vdd0={vdd}
aref [ref] [dref] bbpd_in_ref
afb  [fb]  [dfb]  bbpd_in_fb
.model bbpd_in_ref adc_bridge in_low={0.5*vdd0 - 1e-6} in_high={0.5*vdd0 - 1e-6}
+ rise_delay=2e-15 fall_delay=2e-15
.model bbpd_in_fb adc_bridge in_low={0.5*vdd0 + 1e-9} in_high={0.5*vdd0 + 1e-9}
+ rise_delay=1e-15 fall_delay=1e-15
* sample on ref rising, retime on ref falling
asamp dfb dref nul nul dq dqb bbpd_ff
ainv dref drefb bbpd_inv
aret dq drefb nul nul dearly dearlyb bbpd_ff
.model bbpd_ff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model bbpd_inv d_inverter rise_delay=1e-15 fall_delay=1e-15
anul nul bbpd_zero
.model bbpd_zero d_pulldown
aout [dearly] [early] bbpd_out
.model bbpd_out dac_bridge out_low=0 out_high={vdd0} t_rise=20p t_fall=20p
.ends bbpd_beh
