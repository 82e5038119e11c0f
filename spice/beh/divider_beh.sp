* divider_beh: behavioural view of the divider level (phase_sel + pointer + mod_counter).
* Ports as the divider's, in its order, plus one: ph, the DCO's phase in cycles, read from
* the behavioural DCO (a deck connects it to XDCO.ph).  Why the extra port: an exact divider
* on the taps alone needs a counter of tap edges, and in ngspice that counter is event-driven
* (XSPICE), so its edges would move by up to a time step; the loop's one Icarus instance
* (ngspice runs one per process) already holds the loop filter.  From the phase, every fb
* edge sits at its exact phase, so the loop sees sub-ps timing.
*
*   N = m + n/8,  m = 16 + d,  n = 0 when frac_en = 0 (integer mode)
*   rst_n low holds the divider: fb low, and the node hold follows the phase.  When rst_n
*   rises, the count starts at the next t0 edge, s = ph - ceil(hold); fb rises at s = N, 2N,
*   ... (exactly m + n/8 DCO periods apart) and falls floor(m/2) cycles after each rise,
*   so its duty is about 50% (as mod_counter's).  tdel delays fb (as a phase, at fnom);
*   tedge is fb's edge time (0 to 100%) at fnom.
* The taps are read only through ph; the pins t0..t7 carry a light load.
.subckt divider_beh t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 n0 n1 n2 frac_en rst_n fb vdd vss ph
+ fnom=596.875e6 tdel=0 tedge=30p
.param wph = {tedge*fnom}
.param dph = {tdel*fnom}
rl0 t0 vss 1g
rl1 t1 vss 1g
rl2 t2 vss 1g
rl3 t3 vss 1g
rl4 t4 vss 1g
rl5 t5 vss 1g
rl6 t6 vss 1g
rl7 t7 vss 1g
* m, n and N from the pins (each bit thresholded at VDD/2)
bm nm vss v = 16 + (v(d0,vss) > 0.5*v(vdd,vss)) + 2*(v(d1,vss) > 0.5*v(vdd,vss))
+ + 4*(v(d2,vss) > 0.5*v(vdd,vss)) + 8*(v(d3,vss) > 0.5*v(vdd,vss))
bn nfr vss v = (v(frac_en,vss) > 0.5*v(vdd,vss)) * ((v(n0,vss) > 0.5*v(vdd,vss))
+ + 2*(v(n1,vss) > 0.5*v(vdd,vss)) + 4*(v(n2,vss) > 0.5*v(vdd,vss)))
bnn ntot vss v = v(nm) + v(nfr)/8
bh nH vss v = floor(v(nm)/2)
* reset: hold follows the phase while rst_n is low (1 mohm into 1 pF), and keeps it after
* (through a buffer: the hold capacitor must take no charge from the DCO's phase node)
bphb nphb vss v = v(ph)
brb nrb vss v = (v(rst_n,vss) < 0.5*v(vdd,vss))
shold nphb hold nrb vss swhold
.model swhold sw vt=0.5 vh=0.1 ron=1m roff=1e16
chold hold vss 1p
* cycles since the count started, and the place in the period: y runs from minus half the
* low time to N less that, so its only jump falls in the middle of fb's low phase
bs ns vss v = v(ph) - ceil(v(hold))
by ny vss v = v(ns) - dph + 0.5*(v(ntot) - v(nH))
+ - v(ntot)*floor((v(ns) - dph + 0.5*(v(ntot) - v(nH)))/v(ntot)) - 0.5*(v(ntot) - v(nH))
* fb: a trapezoid of the distance into the high interval [0, H), held low until the first
* period after the reset is under way; out through 100 ohm into 100 fF (10 ps), so that the
* simulator's step control sees every edge (a capacitor's truncation error) and resolves it
bfb nfb vss v = v(vdd,vss) * (v(ns) > v(ntot) - 0.5*(v(ntot) - v(nH)))
+ * min(max(0.5 + min(v(ny), v(nH) - v(ny))/wph, 0), 1)
rfb nfb fb 100
cfb fb vss 100f
.ends divider_beh
