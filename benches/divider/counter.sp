* cycle_counter at speed: a sub-deck of the divider bench. benches/divider/run.sh runs it with
* the corner's header and the cells' netlists in front, so it has no includes of its own.
* An ideal t0 at f_t0 (1.1 x the corner's top DCO frequency; run.sh sets it, 825 MHz until then)
* is counted over two gate windows of about gate_ref reference periods, cleared before each
* (the logic counts over 16; one keeps this deck near a minute a corner, 16 is a recorded run):
*   A: gate opens T/4 before a t0 rising edge (t0 low) and closes T/4 after one (t0 high);
*   B: gate opens T/4 after a t0 rising edge (t0 high) and closes T/4 before one (t0 low).
* The exact count is the number of t0 rising edges inside the window: N+1 for A, N-1 for B,
* N = nint(gate_ref * 40 ns * f_t0). Prints counter_errors = |count_A - (N+1)| + |count_B - (N-1)|,
* plus 1000 for each bit that could not be read.
.param f_t0 = 825e6
.param gate_ref = 1
.param tp = {1/f_t0}
.param tr0 = 30p
.param td0 = 5n
.param nw = {nint(gate_ref*40e-9*f_t0)}
.param na = {ceil((12n - td0)/tp)}
.param topa = {td0 + na*tp - tp/4}
.param tcla = {td0 + (na + nw)*tp + tp/4}
.param nb = {ceil((tcla + 30n - td0)/tp)}
.param topb = {td0 + nb*tp + tp/4}
.param tclb = {td0 + (nb + nw)*tp - tp/4}
.param tend = {tclb + 12n}
.param tgr = 50p
vdd vdd 0 {vdd}
vt0 t0 0 pulse(0 {vdd} {td0 - tr0/2} {tr0} {tr0} {tp/2 - tr0} {tp})
vclr clear 0 pwl(0 {vdd} 3n {vdd} {3n + tgr} 0 {tcla + 12n} 0 {tcla + 12n + tgr} {vdd} {tcla + 16n} {vdd} {tcla + 16n + tgr} 0)
vgate gate 0 pwl(0 0 {topa - tgr/2} 0 {topa + tgr/2} {vdd} {tcla - tgr/2} {vdd} {tcla + tgr/2} 0
+ {topb - tgr/2} 0 {topb + tgr/2} {vdd} {tclb - tgr/2} {vdd} {tclb + tgr/2} 0)
* parameters handed to .control as node voltages
vpn pn 0 {nw}
vpa pa 0 {tcla + 8n}
vpb pb 0 {tend - 1n}
vpf pf 0 {f_t0/1e6}
xcc t0 gate clear q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 cycle_counter
.tran 20p {tend}
.control
set num_threads=1
run
let nexp = v(pn)[0]
let tra = v(pa)[0]
let trb = v(pb)[0]
let fmhz = v(pf)[0]
let vh = v(vdd)[0]/2
let ca = 0
let cb = 0
let bad = 0
let w = 1
foreach bit q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
* a failed meas keeps its old value: preset an impossible one and count it as a failure
  let va = -10
  let vb = -10
  meas tran va find v($bit) at=$&tra
  meas tran vb find v($bit) at=$&trb
  if va < -5
    let bad = bad + 1
  end
  if vb < -5
    let bad = bad + 1
  end
  if va > vh
    let ca = ca + w
  end
  if vb > vh
    let cb = cb + w
  end
  let w = w*2
end
let ea = abs(ca - (nexp + 1))
let eb = abs(cb - (nexp - 1))
let counter_errors = ea + eb + 1000*bad
echo "counter: f_t0 = $&fmhz MHz, windows of $&nexp periods; count A = $&ca (exact $&nexp + 1), count B = $&cb (exact $&nexp - 1)"
print counter_errors
.endc
.end
