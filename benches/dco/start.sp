* dco bench, start part: ring start-up from the DAC's en rising, with no initial conditions.
* The bias runs from the operating point (en of bias_gen high, fast = 1); the DAC is off there,
* so vring sits at vss and the ring is still. en rises at ten; the taps are written out and
* run.sh finds when all eight swing in order (see dco_figures.py). Parameters: band, fine
* (the code), ten, tstep, tstop.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
vfast fast 0 {vdd}
@STIMULUS@
.tran {tstep} {tstop}
.control
set num_threads=1
run
wrdata @NAME@.dat v(en) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
echo "M done = 1"
.endc
