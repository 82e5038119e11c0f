* dco: the ring DCO of mudlark-phase (hand-written SPICE level).
* dco_dac (current into the ring rail vring) + dco_core (four-stage pseudo-differential ring,
* band loads) + eight tap_buf (ring swing to CMOS) + the tap loads that make all eight taps alike.
* Ports, in order:
*   en fast       DAC enable; fast shorts the DAC's gate filter during start-up
*   iref          20 uA reference sunk by bias_gen out of the DAC
*   band0..band3  coarse band, band 15 fastest (band 0: all loads on)
*   fine0..fine11 fine code into the DAC, 4095 fastest
*   t0..t7        restored taps, t_k lags t0 by k*T/8
*   vdd vss
.subckt dco en fast iref band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ t0 t1 t2 t3 t4 t5 t6 t7 vdd vss
xdac en fast iref fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ vdac vdd vss dco_dac
* ammeter: the ring current, read by the benches as i(v.XDCO.vir)
vir vdac vring 0
xcore vring band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss dco_core
* tap buffers: in = p_k, inb = p_(k+4); enb = en inverted: with en low their tails are off and
* every tap is held low (no static current with the DCO disabled)
* enable inverter: its NMOS holds the eight tails' gates (about 0.3 pF with their overlap) at vss
* while the DCO runs, 4 um so that the tails' gate sees a few hundred ohms, as the rail it replaces;
* the PMOS 2 um turns them off within a few ns of en falling
xenbp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xenbn enb en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xtb0 p0 p4 t0 enb vdd vss tap_buf
xtb1 p1 p5 t1 enb vdd vss tap_buf
xtb2 p2 p6 t2 enb vdd vss tap_buf
xtb3 p3 p7 t3 enb vdd vss tap_buf
xtb4 p4 p0 t4 enb vdd vss tap_buf
xtb5 p5 p1 t5 enb vdd vss tap_buf
xtb6 p6 p2 t6 enb vdd vss tap_buf
xtb7 p7 p3 t7 enb vdd vss tap_buf
* Tap loads (review R6). In the analog top every t_k drives one phase_sel input; t0 and t4 also
* drive out_buf's input stages and t0 the cycle counter. Each such receiver's input is one
* inverter gate, Wp = 2 um, Wn = 1 um, L = 0.13 um. The dummies below even the taps out:
* an out_buf stand-in on t1 t2 t3 t5 t6 t7 and a cycle-counter stand-in on t1..t7.
* Each is a gate pair with source, drain and body on its rail: gate capacitance only.
xdob1p vdd t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdob1n vss t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdob2p vdd t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdob2n vss t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdob3p vdd t3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdob3n vss t3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdob5p vdd t5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdob5n vss t5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdob6p vdd t6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdob6n vss t6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdob7p vdd t7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdob7n vss t7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdcc1p vdd t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdcc1n vss t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdcc2p vdd t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdcc2n vss t2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdcc3p vdd t3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdcc3n vss t3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdcc4p vdd t4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdcc4n vss t4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdcc5p vdd t5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdcc5n vss t5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdcc6p vdd t6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdcc6n vss t6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdcc7p vdd t7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdcc7n vss t7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* Route from each tap buffer to its receivers, layout estimate: ~60 um of M2 each, routed alike, 10 fF.
xcwt0 t0 vss cparasitic c=10f
xcwt1 t1 vss cparasitic c=10f
xcwt2 t2 vss cparasitic c=10f
xcwt3 t3 vss cparasitic c=10f
xcwt4 t4 vss cparasitic c=10f
xcwt5 t5 vss cparasitic c=10f
xcwt6 t6 vss cparasitic c=10f
xcwt7 t7 vss cparasitic c=10f
.ends dco
