* dco_beh: behavioural view of the DCO level (dco_dac + dco_core + tap_buf x8), same ports.
*
* A phase integrator: the capacitor cph takes a current equal to the frequency (scaled by
* 1 nF), so v(ph) is the DCO's phase in cycles, exact to the integration of a smooth
* current; the taps are functions of that phase, so each tap edge sits at its exact phase.
*   code   c = sum fine_i 2^i, each bit read as v(fine_i)/VDD (a linear DAC)
*   lag    the DAC's code-step response, first order with time constant tau (review R4)
*   f      = (fc + kdco (c - c0) + k2 (c - c0)^2) (1 + bstep)^(band - bref)   while en = 1
*   tap k  rises when the phase crosses k/8 (mod 1): t0..t7 are T/8 apart, t(k+1) later,
*          50% duty, linear edges of tedge (0 to 100%) at the frequency fc, VDD levels.
* Parameters, per corner, from a run of the transistor DCO: fc at code c0 in band bref,
* kdco the gain per LSB there, k2 an optional curvature, bstep the relative band step.
* iref takes the bias current as the DAC's input does (a resistor to VDD); fast is unused.
* The phase node ph is internal; a deck reaches it as XNAME.ph (the divider's behavioural
* view reads it).
.subckt dco_beh en fast iref band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ t0 t1 t2 t3 t4 t5 t6 t7 vdd vss
+ fc=596.875e6 kdco=20e3 k2=0 c0=2048 bref=8 bstep=0.04 tau=1n tedge=30p
.param wph = {tedge*fc}
* the bias input: 20 uA gives 0.4 V of compliance, as a PMOS diode would
riref vdd iref 20k
rfast fast vss 1g
* fine code, in units of 1/4096 V, and its first-order lag
bcode ncode vss v = (v(fine0,vss) + 2*v(fine1,vss) + 4*v(fine2,vss) + 8*v(fine3,vss)
+ + 16*v(fine4,vss) + 32*v(fine5,vss) + 64*v(fine6,vss) + 128*v(fine7,vss)
+ + 256*v(fine8,vss) + 512*v(fine9,vss) + 1024*v(fine10,vss) + 2048*v(fine11,vss))
+ / (4096*max(v(vdd,vss), 0.1))
rlag ncode nlag 1k
clag nlag vss {tau/1k}
* band code, each bit thresholded at VDD/2
bband nband vss v = (v(band0,vss) > 0.5*v(vdd,vss)) + 2*(v(band1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(band2,vss) > 0.5*v(vdd,vss)) + 8*(v(band3,vss) > 0.5*v(vdd,vss))
* frequency in Hz (as volts), zero while disabled and at the operating point; it starts
* on a 1 ps ramp whose corner is a time point, so the start costs exactly fc x 0.5 ps of phase
vstart nstart vss pwl(0 0 1p 1)
bfreq nf vss v = v(nstart) * (v(en,vss) > 0.5*v(vdd,vss))
+ * (fc + kdco*(4096*v(nlag) - c0) + k2*(4096*v(nlag) - c0)^2) * pow(1 + bstep, v(nband) - bref)
* the phase integrator: 1 mF charged by 1 mA per Hz; 1 Tohm only gives the node a DC path
* (after 2400 cycles it leaks 4e-15 of the frequency; so does a 1e10 ohm rshunt to 4e-13)
bph vss ph i = 1e-3*v(nf)
cph ph vss 1m
rph ph vss 1t
* taps: a triangle of the phase, clipped into linear edges of wph cycles
bt0 t0 vss v = v(vdd,vss)*min(max(0.5 + (1 - 4*abs(v(ph) + 0.25 - floor(v(ph) + 0.25) - 0.5))/(4*wph), 0), 1)
bt1 t1 vss v = v(vdd,vss)*min(max(0.5 + (1 - 4*abs(v(ph) + 0.125 - floor(v(ph) + 0.125) - 0.5))/(4*wph), 0), 1)
bt2 t2 vss v = v(vdd,vss)*min(max(0.5 + (1 - 4*abs(v(ph) - floor(v(ph)) - 0.5))/(4*wph), 0), 1)
bt3 t3 vss v = v(vdd,vss)*min(max(0.5 + (1 - 4*abs(v(ph) - 0.125 - floor(v(ph) - 0.125) - 0.5))/(4*wph), 0), 1)
bt4 t4 vss v = v(vdd,vss)*min(max(0.5 + (1 - 4*abs(v(ph) - 0.25 - floor(v(ph) - 0.25) - 0.5))/(4*wph), 0), 1)
bt5 t5 vss v = v(vdd,vss)*min(max(0.5 + (1 - 4*abs(v(ph) - 0.375 - floor(v(ph) - 0.375) - 0.5))/(4*wph), 0), 1)
bt6 t6 vss v = v(vdd,vss)*min(max(0.5 + (1 - 4*abs(v(ph) - 0.5 - floor(v(ph) - 0.5) - 0.5))/(4*wph), 0), 1)
bt7 t7 vss v = v(vdd,vss)*min(max(0.5 + (1 - 4*abs(v(ph) - 0.625 - floor(v(ph) - 0.625) - 0.5))/(4*wph), 0), 1)
.ends dco_beh
