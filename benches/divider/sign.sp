* BBPD decision sign with the real fb (review R2): the real divider at (m, n) = (16, 0), 400 MHz taps
* (fb period 40 ns, high for 20 ns), and the real bbpd (ref fb early vdd vss; early = 1 when fb rises
* before ref, decided at ref rising, retimed at ref falling).
* A sub-deck body: divbench.py puts the title, the includes and ".param f= m= n= fe=" in front, and
* replaces @REF@ by the reference source and @READS@ by the times at which early is read.
* The reference is a PWL pulse train, 8 ns high, two rising edges in each fb period: one a phase phi
* after an fb rising edge and one a phase psi before the next, (phi, psi) = (0.3, 19.5), (2, 15),
* (8, 8), (15, 2), (19.5, 0.3) ns: ten decisions across +-20 ns of fb's rising edge, placed from the
* expected fb edge; divbench.py recomputes each phase from the measured fb edges of this very run.
* early is read 3 ns after each reference falling edge.
.param per = {1/f}
.param tr = 30p
.param d = {m - 16}
.param t0d = 1n
.param trel = {t0d + 3.5*per}
vdd vdd 0 pwl(0 0 100p {vdd})
vt0 t0 0 pulse(0 {vdd} {t0d + 0*per/8 - tr/2} {tr} {tr} {per/2 - tr} {per})
vt1 t1 0 pulse(0 {vdd} {t0d + 1*per/8 - tr/2} {tr} {tr} {per/2 - tr} {per})
vt2 t2 0 pulse(0 {vdd} {t0d + 2*per/8 - tr/2} {tr} {tr} {per/2 - tr} {per})
vt3 t3 0 pulse(0 {vdd} {t0d + 3*per/8 - tr/2} {tr} {tr} {per/2 - tr} {per})
vt4 t4 0 pulse(0 {vdd} {t0d + 4*per/8 - tr/2} {tr} {tr} {per/2 - tr} {per})
vt5 t5 0 pulse(0 {vdd} {t0d + 5*per/8 - tr/2} {tr} {tr} {per/2 - tr} {per})
vt6 t6 0 pulse(0 {vdd} {t0d + 6*per/8 - tr/2} {tr} {tr} {per/2 - tr} {per})
vt7 t7 0 pulse(0 {vdd} {t0d + 7*per/8 - tr/2} {tr} {tr} {per/2 - tr} {per})
vrst rst_n 0 pwl(0 0 {trel - tr/2} 0 {trel + tr/2} {vdd})
vd0 d0 0 {vdd*(d%2)}
vd1 d1 0 {vdd*(floor(d/2)%2)}
vd2 d2 0 {vdd*(floor(d/4)%2)}
vd3 d3 0 {vdd*(floor(d/8)%2)}
vn0 n0 0 {vdd*(n%2)}
vn1 n1 0 {vdd*(floor(n/2)%2)}
vn2 n2 0 {vdd*(floor(n/4)%2)}
vfe frac_en 0 {vdd*fe}
xdiv t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 n0 n1 n2 frac_en rst_n fb vdd 0 divider
xpd ref fb early vdd 0 bbpd
@REF@
vph ph 0 {vdd/2}
vptr ptrel 0 {trel}
.save v(fb) v(ref) v(early) v(ph) v(ptrel)
.options method=trap
.tran 10p @TSTOP@ 0 10p uic
.control
set numdgt=15
run
let vh = v(ph)[0]
let trel = v(ptrel)[0]
let k = 1
while k <= 7
  let trise = -1
  meas tran trise when v(fb)=$&vh rise=$&k td=$&trel
  echo "fbrise $&k"
  print trise
  let k = k + 1
end
let k = 1
while k <= 10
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
.endc
