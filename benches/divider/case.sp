* divider case: one (m, n, frac_en) at one tap frequency, from reset, np fb periods measured.
* A sub-deck body: run.sh (divbench.py) puts the title, the .include of the corner's header, the
* cells' netlists and spice/divider.sp, and the line ".param f= m= n= fe= np=" in front of it.
* Ideal eight-phase source: t_k = pulse at VDD levels, k*T/8 after t0, 30 ps edges (a restored tap's).
* rst_n rises on a falling edge of t0; the first rising edge of t0 after it makes E1, and fb must
* rise after E4 (spice/divider.sp), then every (m + fe*n/8)*T.
* Time step: .tran with a 10 ps maximum step everywhere (trap), since a finer step only around the
* measured edges is not possible; fb edges are taken at VDD/2 by linear interpolation.
.param per = {1/f}
.param tr = 30p
.param d = {m - 16}
.param t0d = 1n
.param trel = {t0d + 3.5*per}
.param nexp = {m + fe*n/8}
.param tstop = {trel + 6*per + (np + 0.6)*nexp*per}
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
* values handed to .control as node voltages: VDD/2, reset release, E4 (t0 at VDD/2), rises wanted
vph ph 0 {vdd/2}
vptr ptrel 0 {trel}
vpe pe4 0 {t0d + 7*per}
vpn pnr 0 {np + 1}
.save v(fb) v(ph) v(ptrel) v(pe4) v(pnr)
.options method=trap
.tran 10p {tstop} 0 10p uic
.control
set numdgt=15
run
let vh = v(ph)[0]
let trel = v(ptrel)[0]
let te4 = v(pe4)[0]
let nr = v(pnr)[0]
echo "e4"
print te4
let k = 1
while k <= nr
* a failed meas keeps its old value: preset an impossible one, divbench.py counts it as missing
  let trise = -1
  meas tran trise when v(fb)=$&vh rise=$&k td=$&trel
  echo "fbrise $&k"
  print trise
  let tfall = -1
  meas tran tfall when v(fb)=$&vh fall=$&k td=$&trel
  echo "fbfall $&k"
  print tfall
  let k = k + 1
end
echo "case_done"
.endc
