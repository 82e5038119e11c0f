* dco bench, static pushing part: one code at one supply, VDD = vdd * (1 + dv) with dv = 0,
* +0.01 or -0.01 (three decks a code). Each deck starts from its own operating point, so the
* bias and the DAC are settled at that supply; the ring is kicked by an initial condition and
* runs on, and the six periods after tw0 give f(t) (run.sh fits a line and reads it at one fixed
* time in all three decks, so the ring's and the DAC's common start-up drift cancels).
* Parameters: dv, tw0, tstep, tstop.
vdd vdd 0 {vdd*(1+dv)}
* en high from the operating point; the ring's balance point is an exact equilibrium, so an
* initial condition on one tap pair kicks it (start-up itself is the start part's)
ven en 0 {vdd}
.ic v(xdco.p0)=0 v(xdco.p4)=0.6
* fast = 1: the DAC's gate filter is shorted, which leaves every static current as it is
vfast fast 0 {vdd}
@STIMULUS@
.csparam w0={tw0}
.tran {tstep} {tstop}
.control
run
meas tran tc1 when v(xdco.p0)=v(xdco.p4) rise=1 from=$&w0
meas tran tc2 when v(xdco.p0)=v(xdco.p4) rise=2 from=$&w0
meas tran tc3 when v(xdco.p0)=v(xdco.p4) rise=3 from=$&w0
meas tran tc4 when v(xdco.p0)=v(xdco.p4) rise=4 from=$&w0
meas tran tc5 when v(xdco.p0)=v(xdco.p4) rise=5 from=$&w0
meas tran tc6 when v(xdco.p0)=v(xdco.p4) rise=6 from=$&w0
meas tran tc7 when v(xdco.p0)=v(xdco.p4) rise=7 from=$&w0
* echo prints six digits: give the crossings as differences from the first, to 0.01 ps
echo "M tc1 = $&tc1"
let d2 = tc2 - tc1
let d3 = tc3 - tc1
let d4 = tc4 - tc1
let d5 = tc5 - tc1
let d6 = tc6 - tc1
let d7 = tc7 - tc1
echo "M d2 = $&d2"
echo "M d3 = $&d3"
echo "M d4 = $&d4"
echo "M d5 = $&d5"
echo "M d6 = $&d6"
echo "M d7 = $&d7"
.endc
