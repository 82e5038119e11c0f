* dco bench, range part: bands 15 down to 0 at one fine code (0, 2048 or 4095), one running ring.
* run.sh builds the deck: the band and fine sources (STIMULUS) step from window to window, and
* each window measures (MEASURES) one period of the ring's differential tap p0 - p4 (its smooth
* zero crossings interpolate far better than a restored tap's sharp edge) after 1 ns, with the
* mean vring and ring current over them. Parameters: tstep (largest step,
* about T/50 of the fastest band in the deck), tstop.
vdd vdd 0 {vdd}
* en high from the operating point (the bias and DAC settled there); the ring's balance point is
* an exact equilibrium, so an initial condition on one tap pair kicks it, or, where that operating
* point fails, a 40 ps current pulse out of p0 (@ICS@ below; start-up itself is the start part's,
* with no initial conditions)
ven en 0 {vdd}
@ICS@
* fast = 1 throughout: the DAC's gate filter is shorted, which leaves every static current as it is
* rshunt 1 TOhm (1 pA at 1 V, as in the pushing decks): the operating point of the kicked ring with the DAC's
* second reference stage failed gmin and source stepping at fine 2048 without it (tt)
.options rshunt=1e12
vfast fast 0 {vdd}
@STIMULUS@
.csparam vh={vdd/2}
.tran {tstep} {tstop}
.control
set num_threads=1
run
@MEASURES@
.endc
