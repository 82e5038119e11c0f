* dco bench, range part: four bands, each at fine code 0, 2048 and 4095, on one running ring.
* run.sh builds the deck: the band and fine sources (STIMULUS) step from window to window, and
* each window measures (MEASURES) two periods of the ring's differential tap p0 - p4 (its smooth
* zero crossings interpolate far better than a restored tap's sharp edge) after 1 ns, with the
* mean vring and ring current over them. Parameters: ten (DAC en rises), tstep (largest step,
* about T/50 of the fastest band in the deck), tstop.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
* fast = 1 throughout: the DAC's gate filter is shorted, which leaves every static current as it is
vfast fast 0 {vdd}
@STIMULUS@
.csparam vh={vdd/2}
.tran {tstep} {tstop}
.control
run
@MEASURES@
.endc
