* outbuf bench: out_buf from a cold start, then taps at 400 and at 600 MHz into the rated 1 pF
* Two copies of out_buf run side by side on the same taps and oe, each into its own 1 pF and
* on its own supply:
*   xdut  starts from the operating point that the simulator gives; its clear rst_n rises 0.5 ns
*         before the taps start, as the analog top raises the DCO enable before the ring's
*         first edge; it falls 1.95 T after oe's last closing, while f3 still holds 1 (the
*         top lowers it two reference cycles after oe);
*   xdutb starts from the worst power-up state, forced by .ic: each oe flop holding 1 (master and
*         slave) and the latch set (clk_out would be high); its clear rises with the taps already
*         running, at the first t0 falling edge of appreciable swing (the flops' clock edge),
*         and falls 2.45 T after oe's last closing, once the synchroniser has flushed.
* The taps start from rest (0 V) and the ring's start is modelled by their swing, which grows
* from 0 to VDD over the first two periods: the first edges reach the receivers at part swing.
* t0 and t4 are VDD pulses T/2 apart with 30 ps edges; oe is 0 from t = 0, then opens and closes
* three times at different phases of t0: open 0.1 T after a t0 rising edge, close 0.12 T after
* a falling one; open and close 45 ps after a t0 falling edge (inside the synchroniser's
* sampling window); open on a t0 rising edge, close 0.35 T after one.
* Figures, each printed once at the end, over both copies and both frequencies:
*   duty_min_pct, duty_max_pct: clk_out duty at VDD/2 of each of the eight whole cycles in the
*     middle of the first opening (t0 rising edges 8 to 16);
*   runt_pulses: clk_out pulses (high or low) shorter than 0.4 T at VDD/2, or not reaching
*     90% (high) or 10% (low) of VDD, from t = 0 to the end of the run; clk_out must start
*     below 10% of VDD, else a runt;
*   pulses_oe_low: clk_out pulses above VDD/2 that begin while oe is 0, from t = 0 (clk_out
*     above VDD/2 at t = 0 is one): all of them before oe first opens, and after each closing
*     once the synchroniser's three t0 periods have passed (the pulses in those three periods
*     are the synchronised closing, judged by runt_pulses);
*   outbuf_power_mw: supply power of xdut over eight whole cycles of the duty window at 600 MHz.
.include ../build/xschem/out_buf.spice
.param fo = 600e6
.param tp = {1/fo}
.param tr0 = 30p
.param td0 = 2n
.param toe = 10p
.param trs = 50p
.param tstop = {td0 + 42*tp}
* oe's openings (ton) and closings (toff)
.param ton1 = {td0 + 3.10*tp}
.param toff1 = {td0 + 16.62*tp}
.param ton2 = {td0 + 20.5*tp + 45p}
.param toff2 = {td0 + 27.5*tp + 45p}
.param ton3 = {td0 + 31*tp - toe/2}
.param toff3 = {td0 + 38.35*tp}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* ideal taps t0i, t4i, scaled by the start envelope: 0 until T/4 before the first t0 edge,
* full swing from 1.75 T after it
vt0i t0i 0 pulse(0 {vdd} {td0 - tr0/2} {tr0} {tr0} {tp/2 - tr0} {tp})
vt4i t4i 0 pulse(0 {vdd} {td0 + tp/2 - tr0/2} {tr0} {tr0} {tp/2 - tr0} {tp})
venv env 0 pwl(0 0 {td0 - tp/4} 0 {td0 + 1.75*tp} 1)
bt0 t0 0 v = v(t0i)*v(env)
bt4 t4 0 v = v(t4i)*v(env)
voe oe 0 pwl(0 0 {ton1} 0 {ton1 + toe} {vdd} {toff1} {vdd} {toff1 + toe} 0
+ {ton2} 0 {ton2 + toe} {vdd} {toff2} {vdd} {toff2 + toe} 0
+ {ton3} 0 {ton3 + toe} {vdd} {toff3} {vdd} {toff3 + toe} 0)
* the clears: 50 ps edges, as from a logic flop
vrsa rsta 0 pwl(0 0 {td0 - 0.5n} 0 {td0 - 0.5n + trs} {vdd}
+ {td0 + 40.3*tp} {vdd} {td0 + 40.3*tp + trs} 0)
vrsb rstb 0 pwl(0 0 {td0 + 1.5*tp - trs/2} 0 {td0 + 1.5*tp + trs/2} {vdd}
+ {td0 + 40.8*tp} {vdd} {td0 + 40.8*tp + trs} 0)
xdut t0 t4 oe rsta clk_out vdd 0 out_buf
cload clk_out 0 1p
xdutb t0 t4 oe rstb clk_outb vddb 0 out_buf
cloadb clk_outb 0 1p
* xdutb's worst power-up state: each flop's master (net4 high, net6 low) and slave (net5 high,
* net2 low) holding 1, its outputs Q = 1 and Q_N = 0; the latch set (q high, qb low)
.ic v(xdutb.xf1.net4)={vdd} v(xdutb.xf1.net6)=0 v(xdutb.xf1.net5)={vdd} v(xdutb.xf1.net2)=0
+ v(xdutb.xf1.net1)=0 v(xdutb.f1)={vdd} v(xdutb.f1_n)=0
.ic v(xdutb.xf2.net4)={vdd} v(xdutb.xf2.net6)=0 v(xdutb.xf2.net5)={vdd} v(xdutb.xf2.net2)=0
+ v(xdutb.xf2.net1)=0 v(xdutb.f2)={vdd} v(xdutb.f2_n)=0
.ic v(xdutb.xf3.net4)={vdd} v(xdutb.xf3.net6)=0 v(xdutb.xf3.net5)={vdd} v(xdutb.xf3.net2)=0
+ v(xdutb.xf3.net1)=0 v(xdutb.f3)={vdd} v(xdutb.f3_n)=0
.ic v(xdutb.q)={vdd} v(xdutb.qb)=0
* parameters handed to .control as node voltages
vptp ptp 0 {tp}
vpw0 pw0 0 {td0 + 7.5*tp}
vpw1 pw1 0 {td0 + 16.5*tp}
vpw2 pw2 0 {td0 + 15.5*tp}
* where a rising clk_out begins a pulse while oe is 0: before the first opening, and from three
* t0 periods after each closing to the next opening or the end
vwl1 wl1 0 {ton1}
vwb2 wb2 0 {toff1 + 3*tp}
vwl2 wl2 0 {ton2}
vwb3 wb3 0 {toff2 + 3*tp}
vwl3 wl3 0 {ton3}
vwb4 wb4 0 {toff3 + 3*tp}
.tran {tp/100} {tstop}
.control
set num_threads=1
let runts = 0
let plow = 0
let dmin = 1000
let dmax = -1000
let ncyc = 0
let pmw = -1
foreach fo 400e6 600e6
  alterparam fo = $fo
  reset
  run
  let tp = v(ptp)[0]
  let tw0 = v(pw0)[0]
  let tw1 = v(pw1)[0]
  let tw2 = v(pw2)[0]
  let vdv = v(vdd)[0]
  let vlo = 0.1*vdv
  let vmid = 0.5*vdv
  let vhi = 0.9*vdv
  let fmhz = 1e-6*(1/tp)
  let tt = time
  let n = length(tt)
  let wlo = vector(4)
  let whi = vector(4)
  let wlo[0] = -1
  let whi[0] = v(wl1)[0]
  let wlo[1] = v(wb2)[0]
  let whi[1] = v(wl2)[0]
  let wlo[2] = v(wb3)[0]
  let whi[2] = v(wl3)[0]
  let wlo[3] = v(wb4)[0]
  let whi[3] = 1
  foreach node clk_out clk_outb
    let vo = v($node)
    let rs = vector(100)*0
    let ups = vector(100)*0
    let nu = 0
    let fs = vector(100)*0
    let nr = 0
    let nf = 0
    let runts0 = runts
    let plow0 = plow
* st: 0 settled low, 1 settled high; ex: 1 while an excursion from the settled level is on
    let st = 0
    if vo[0] > vlo
      let runts = runts + 1
    end
    if vo[0] >= vmid
      let plow = plow + 1
    end
    let i = 1
    let ex = 0
    let tm = 0
    let lastr = -1
    let lastf = -1
    while i < n
      let v1 = vo[i]
      let v0 = vo[i-1]
      if st = 0
        if v1 > vlo
          let ex = 1
        end
        if ex = 1
          if v0 < vmid
            if v1 >= vmid
              let tm = tt[i-1] + (tt[i]-tt[i-1])*(vmid-v0)/(v1-v0)
              if nu < 100
                let ups[nu] = tm
              end
              let nu = nu + 1
            end
          end
          if v1 >= vhi
            let st = 1
            let ex = 0
            if lastf > 0
              if tm - lastf < 0.4*tp
                let runts = runts + 1
              end
            end
            let lastr = tm
            if nr < 100
              let rs[nr] = tm
            end
            let nr = nr + 1
          else
            if v1 <= vlo
              let ex = 0
              let runts = runts + 1
            end
          end
        end
      else
        if v1 < vhi
          let ex = 1
        end
        if ex = 1
          if v0 > vmid
            if v1 <= vmid
              let tm = tt[i-1] + (tt[i]-tt[i-1])*(v0-vmid)/(v0-v1)
            end
          end
          if v1 <= vlo
            let st = 0
            let ex = 0
            if tm - lastr < 0.4*tp
              let runts = runts + 1
            end
            let lastf = tm
            if nf < 100
              let fs[nf] = tm
            end
            let nf = nf + 1
          else
            if v1 >= vhi
              let ex = 0
              let runts = runts + 1
            end
          end
        end
      end
      let i = i + 1
    end
* a pulse still unfinished at the end of the run is a runt only if it began as one
    if ex = 1
      let runts = runts + 1
    end
* each rise through VDD/2 from the low state begins a pulse: those inside a window of oe = 0
    let k = 0
    while k < nu
      let w = 0
      while w < 4
        if ups[k] > wlo[w]
          if ups[k] < whi[w]
            let plow = plow + 1
          end
        end
        let w = w + 1
      end
      let k = k + 1
    end
* rises beyond the hundred stored are not placed: each counts as one (a bench that can't judge fails)
    if nu > 100
      let plow = plow + nu - 100
    end
* duty of each whole cycle inside [tw0, tw1]: rise k, the fall after it, rise k+1
    let k = 0
    let nc = 0
    while k < nr - 1
      if rs[k] >= tw0
        if rs[k+1] <= tw1
          let j = 0
          while j < nf
            if fs[j] > rs[k]
              if fs[j] < rs[k+1]
                let d = 100*(fs[j] - rs[k])/(rs[k+1] - rs[k])
                if d < dmin
                  let dmin = d
                end
                if d > dmax
                  let dmax = d
                end
                let nc = nc + 1
              end
            end
            let j = j + 1
          end
        end
      end
      let k = k + 1
    end
    let ncyc = ncyc + nc
    let nrunt = runts - runts0
    let nlow = plow - plow0
    echo "outbuf $node at $&fmhz MHz: $&nr rising and $&nf falling edges, $&nc whole cycles in the duty window, $&nrunt runts, $&nlow pulses while oe is 0"
  end
  if tp < 2e-9
    let iav = 1
    meas tran iav avg i(vdd) from=$&tw0 to=$&tw2
    if iav < 0
      let pmw = -iav*vdv*1e3
    end
  end
end
* each copy at each frequency must give its eight cycles; a missing figure fails its row
if ncyc < 32
  let dmin = 0
  let dmax = 100
end
if pmw < 0
  let pmw = 1000
end
let duty_min_pct = dmin
let duty_max_pct = dmax
let runt_pulses = runts
let pulses_oe_low = plow
let outbuf_power_mw = pmw
print duty_min_pct
print duty_max_pct
print runt_pulses
print pulses_oe_low
print outbuf_power_mw
.endc
.end
