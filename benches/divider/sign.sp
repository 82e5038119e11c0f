* BBPD decision sign with the real fb (review R2): two parts that divbench.py puts into a deck of its
* own, the divider at (m, n) = (16, 0) and 400 MHz: fb period 40 ns (T_ref), high for 20 ns. The real
* bbpd (ref fb early vdd vss; early = 1 when fb rises before ref, decided at ref rising, retimed at
* ref falling) loads fb as it does in the loop.
* The reference is a train of six smooth pulses (30 ps edges, 1 ns high, no breakpoints) in one fb
* period, placed from the expected fb edges at phases +0.3, +8 and +19 ns after the first fb rise
* and -19, -8 and -0.3 ns before the second: both signs close to the rising edge, 1 ns either side
* of fb's falling edge at 20 ns (the duty's edges, +-T_ref/2) and in between.
* divbench.py recomputes each phase from the measured fb edges of this very run; early is read
* 0.5 ns after each reference falling edge, before the next reference pulse.
* ---- netlist part (the reference source goes at the marked line)
xpd ref fb early vdd 0 bbpd
@REF@
.save v(ref) v(early)
* ---- control part (the vector tread of read times goes at the marked line)
let k = 1
while k <= @NREF@
  let tref = -1
  meas tran tref when v(ref)=$&vh rise=$&k
  echo "refrise $&k"
  print tref
  let k = k + 1
end
@READS@
let k = 0
while k < length(tread)
  let tt = tread[k]
  let ve = -10
  meas tran ve find v(early) at=$&tt
  echo "early $&k"
  print ve
  let k = k + 1
end
echo "sign_done"
