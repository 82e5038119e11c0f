* outbuf bench: out_buf from ideal restored taps into the rated 1 pF, at 400 and at 600 MHz
* t0 and t4 are VDD pulses T/2 apart with 30 ps edges; oe opens and closes three times at
* different phases of t0: open 0.1 T after a t0 rising edge, close 0.12 T after a falling one;
* open and close 45 ps after a t0 falling edge (inside the synchroniser's sampling window);
* open on a t0 rising edge, close 0.35 T after one.
* Figures, each printed once at the end:
*   duty_min_pct, duty_max_pct: clk_out duty at VDD/2 of each of the eight whole cycles in the
*     middle of the first opening (t0 rising edges 8 to 16), min and max over both frequencies;
*   runt_pulses: clk_out pulses (high or low) shorter than 0.4 T at VDD/2, or not reaching
*     90% (high) or 10% (low) of VDD, from the end of the third t0 period to the end of the run,
*     at both frequencies. The first three periods flush the arbitrary initial state of the latch
*     and the oe synchroniser (with a stale enable up to two pulses may pass while oe = 0, as at
*     power-up before the taps have run three cycles); clk_out must be low by then, else a runt;
*   outbuf_power_mw: supply power of out_buf over eight whole cycles of that window at 600 MHz.
.include ../build/xschem/out_buf.spice
.param fo = 600e6
.param tp = {1/fo}
.param tr0 = 30p
.param td0 = 2n
.param toe = 10p
.param tstop = {td0 + 42*tp}
vdd vdd 0 {vdd}
vt0 t0 0 pulse(0 {vdd} {td0 - tr0/2} {tr0} {tr0} {tp/2 - tr0} {tp})
vt4 t4 0 pulse(0 {vdd} {td0 + tp/2 - tr0/2} {tr0} {tr0} {tp/2 - tr0} {tp})
voe oe 0 pwl(0 0 {td0 + 3.10*tp} 0 {td0 + 3.10*tp + toe} {vdd}
+ {td0 + 16.62*tp} {vdd} {td0 + 16.62*tp + toe} 0
+ {td0 + 20.5*tp + 45p} 0 {td0 + 20.5*tp + 45p + toe} {vdd}
+ {td0 + 27.5*tp + 45p} {vdd} {td0 + 27.5*tp + 45p + toe} 0
+ {td0 + 31*tp - toe/2} 0 {td0 + 31*tp + toe/2} {vdd}
+ {td0 + 38.35*tp} {vdd} {td0 + 38.35*tp + toe} 0)
cload clk_out 0 1p
xdut t0 t4 oe clk_out vdd 0 out_buf
* parameters handed to .control as node voltages
vptp ptp 0 {tp}
vpst pst 0 {td0 + 3*tp}
vpw0 pw0 0 {td0 + 7.5*tp}
vpw1 pw1 0 {td0 + 16.5*tp}
vpw2 pw2 0 {td0 + 15.5*tp}
.tran {tp/100} {tstop}
.control
let runts = 0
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
  let vo = v(clk_out)
  let tt = time
  let n = length(tt)
  let rs = vector(100)*0
  let fs = vector(100)*0
  let nr = 0
  let nf = 0
* st: 0 settled low, 1 settled high; ex: 1 while an excursion from the settled level is on
  let tst = v(pst)[0]
  let i = 1
  while tt[i] < tst
    let i = i + 1
  end
  let st = 0
  if vo[i] > vlo
    let runts = runts + 1
  end
  let i = i + 1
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
  let fmhz = 1e-6/tp
  echo "outbuf at $&fmhz MHz: $&nr rising and $&nf falling edges, $&nc whole cycles in the duty window"
  if tp < 2e-9
    let iav = 1
    meas tran iav avg i(vdd) from=$&tw0 to=$&tw2
    if iav < 0
      let pmw = -iav*vdv*1e3
    end
  end
end
* each frequency must give its eight cycles; a missing figure fails its row
if ncyc < 16
  let dmin = 0
  let dmax = 100
end
if pmw < 0
  let pmw = 1000
end
let duty_min_pct = dmin
let duty_max_pct = dmax
let runt_pulses = runts
let outbuf_power_mw = pmw
print duty_min_pct
print duty_max_pct
print runt_pulses
print outbuf_power_mw
.endc
.end
