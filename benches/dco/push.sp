* dco bench, static pushing part: one code at one supply, VDD = vdd * (1 + dv) with dv = 0,
* +0.01 or -0.01 (three decks a code, the same code in all three).
* Settled read: the ring's rail vring starts at its running mean at that code (the range decks'
* mean over one period, interpolated to the code: @ICS@ below), so the DAC does not leave an
* operating point taken on a still ring; the operating point sets the bias and the DAC at each
* deck's own supply. After tw0 the deck times 2*nwin whole periods of the ring's differential tap
* p0 - p4 (rising zero crossings, which interpolate to well under 0.1 ps) and prints two
* back-to-back windows of nwin periods each as mean periods in ps (echo keeps six digits, so
* 0.01 ps). run.sh takes each window's frequency as nwin / (window's length), computes the
* pushing from each window, and accepts the read only when the two windows agree (the drift
* between them is printed; see dcobench.py).
* Code steps (only the nominal deck at the 600 MHz code, where the STEPON line sets stepon = 1):
* after the windows the fine code steps by +64 LSB at tstep1 and then toggles bit 11 (eight of the
* DAC's 15 segments) at tstep2; the taps p0, p4 are written out and run.sh reads the ring's per-period frequency around
* each step and its 10-90% time (dac_step_tau_ns, the larger of the two).
* Parameters: dv, tw0, nwin, tstep, tstop, tstep1, tstep2.
vdd vdd 0 {vdd*(1+dv)}
* en high from the operating point; the ring's balance point is an exact equilibrium, so an
* initial condition on one tap pair kicks it (start-up itself is the start part's)
ven en 0 {vdd}
@ICS@
* fast = 1: the DAC's gate filter is shorted, which leaves every static current as it is
vfast fast 0 {vdd}
@STIMULUS@
.csparam w0={tw0}
.csparam nw={nwin}
.csparam ts1={tstep1}
@STEPON@
* 1 TOhm from every node to ground (1 pA at 1 V, below the devices' own leakage): with the segmented
* DAC's decoder and dump loop the kicked ring's operating point at VDD - 1% failed both gmin steppings
* and source stepping at tt (push400_m); the three decks of a code carry it alike
* reltol 1e-4 from tf, 5 ns before the windows: at the default 1e-3 the ring's period wanders by
* 0.3-0.6 ps over tens of ns with an ideal current source too (fast, 500 MHz code, band 8), more
* than the 0.2 ps the settle check resolves; at 1e-4 the two windows of the three decks drift alike
* (build/run/dacnoise/probe2/p500f). The start before tf (the off loads' switch nodes settling)
* runs at 1e-3, 2.7 times faster: windows from 30 ns at slow read 1668.40 / 1667.99 ps so against
* 1668.44 / 1668.02 ps at 1e-4 throughout (push600_p of the slow corner shortened to 60 ns, the
* deck of commit 8b2feea, build/run/keeper/rt: q34 and p4); the three 600 MHz decks at slow to
* their end so read within 0.08 ps of the decks at 1e-4 (build/run/keeper/w2test against
* build/run/keeper/dco_slow), 2.0-4.1 CPU-minutes a deck
.options rshunt=1e12
.csparam tf={tw0-5n}
.tran {tstep} {tstop}
.control
set num_threads=1
stop when time = $&tf
run
option reltol=1e-4
resume
let k = 1
let bad = 0
let nc = 2 * nw + 1
let tcs = vector(nc)
while k <= nc
  let tck = -1
  meas tran tck when v(xdco.p0)=v(xdco.p4) rise=$&k from=$&w0
  if tck < 0
    let bad = 1
  end
  let tcs[k - 1] = tck
  let k = k + 1
end
if bad > 0
  echo "M win1_ps = failed"
  echo "M win2_ps = failed"
else
  let w1 = (tcs[nw] - tcs[0]) / nw * 1e12
  let w2 = (tcs[2 * nw] - tcs[nw]) / nw * 1e12
  let tend = tcs[2 * nw]
  echo "M win1_ps = $&w1"
  echo "M win2_ps = $&w2"
  echo "M tend = $&tend"
end
if stepon > 0
  wrdata @NAME@.dat v(xdco.p0) v(xdco.p4)
end
.endc
