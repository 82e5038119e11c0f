* dco bench, range part: four bands, each at fine code 0, 2048 and 4095, on one running ring.
* run.sh builds the deck: the band and fine sources (STIMULUS) step from window to window, and
* each window measures (MEASURES) one period of the ring's differential tap p0 - p4 (its smooth
* zero crossings interpolate far better than a restored tap's sharp edge) after 1 ns, with the
* mean vring and ring current over them. Parameters: tstep (largest step,
* about T/50 of the fastest band in the deck), tstop.
vdd vdd 0 {vdd}
* en high from the operating point (the bias and DAC settled there); the ring's balance point is
* an exact equilibrium, so an initial condition on one tap pair kicks it (start-up itself is
* the start part's, with no initial conditions)
ven en 0 {vdd}
.ic v(xdco.p0)=0 v(xdco.p4)=0.6
* fast = 1 throughout: the DAC's gate filter is shorted, which leaves every static current as it is
* rshunt 1 TOhm (1 pA at 1 V, as in the pushing decks): the operating point of the kicked ring with the DAC's
* second reference stage failed gmin and source stepping at fine 2048 without it (tt)
.options rshunt=1e12
vfast fast 0 {vdd}
@STIMULUS@
.csparam vh={vdd/2}
.tran {tstep} {tstop}
.control
run
@MEASURES@
.endc
