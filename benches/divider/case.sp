* divider chain: one (m, n, frac_en) case, or a run of cases of one m, at one tap frequency, from
* one reset, each case's periods measured in turn (the pointer takes n at a period boundary, the
* architecture, section 3, so each case's first period is already its own).
* A sub-deck body: run.sh (divbench.py) puts the title, the .include of the corner's header, the
* cells' netlists and spice/divider.sp in front of it, the line ".param f= t0d= tr= nr=", and fills
* the places marked with at-signs: the d, n and frac_en sources, the BBPD and its reads (in the
* sign deck only), the largest time step and the stop time.
* Ideal eight-phase source: t_k = VDD/2 (1 + tanh(a sin(2 pi f (t - t0d - k T/8)))), a set for tr from
* 10% to 90% (60 ps: about two of the largest time steps, see below), t_k rising through
* VDD/2 at t0d + k T/8 + j T. These sources have no breakpoints, so the time step stays at its
* largest value, T/80 at 400 MHz and T/40 at the top frequency: a whole number of steps in T/8, so
* every tap's edges fall on the same points of the time grid, and each edge spans about two steps, so
* a step that the simulator cuts (and the grid it shifts) moves an edge by a fraction of a ps.
* n changes by smooth steps (0.4 ns) half a period before the boundary where the next case starts,
* so it sets no breakpoints either.
* Reset: rst_n rises with a rising edge of t0 (E1), after three rising edges of t0 in reset. The
* divider takes rst_n on its buffered mux_out, 0.3-0.6 ns after t0 rises (fast to slow), so E1's own
* clock edge takes it with 0.3 ns of setup or more, and the clock edge before it is 0.5 ns or more
* away: no race at any corner or frequency. fb then rises after E4 (spice/divider.sp), then every
* (m + frac_en*n/8)*T; divbench.py judges the periods from the first fb rise after the release,
* wherever it falls. fb edges at VDD/2, linear interpolation between grid points.
.param per = {1/f}
.param trel = {t0d + 3*per}
.param atap = {2.197/(2*3.141592653589793*f*tr)}
vdd vdd 0 pwl(0 0 100p {vdd})
bt0 t0 0 v = vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - t0d))))
bt1 t1 0 v = vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - t0d - 1*per/8))))
bt2 t2 0 v = vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - t0d - 2*per/8))))
bt3 t3 0 v = vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - t0d - 3*per/8))))
bt4 t4 0 v = vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - t0d - 4*per/8))))
bt5 t5 0 v = vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - t0d - 5*per/8))))
bt6 t6 0 v = vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - t0d - 6*per/8))))
bt7 t7 0 v = vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - t0d - 7*per/8))))
vrst rst_n 0 pwl(0 0 {trel - tr/2} 0 {trel + tr/2} {vdd})
@CODES@
xdiv t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 n0 n1 n2 frac_en rst_n fb vdd 0 divider
@PD@
* values handed to .control as node voltages: VDD/2, reset release (E1), E4 (t0 at VDD/2), rises wanted
vph ph 0 {vdd/2}
vptr ptrel 0 {trel}
vpe pe4 0 {trel + 3*per}
vpn pnr 0 {nr}
.save v(fb) v(ph) v(ptrel) v(pe4) v(pnr)
.options method=trap
.tran @TMAX@ @TSTOP@ 0 @TMAX@ uic
.control
set numdgt=15
run
let vh = v(ph)[0]
let trel = v(ptrel)[0]
let te4 = v(pe4)[0]
let nr = v(pnr)[0]
echo "trel"
print trel
echo "e4"
print te4
* every fb edge up to nr (the expected rises and two more, so that a surplus edge shows)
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
@PDREAD@
echo "case_done"
.endc
