* BBPD deck of the divider bench: the BBPD's decision threshold and sign with the real fb (the design
* review, R2 and second turn, R17). One divider at the loop's setting, (m, n) = (23, 7) at 596.875 MHz
* (N T = 40 ns = one reference period), released from reset as in the restart decks; fb carries what it
* carries in the analog top: the pointer's inputs (inside the divider) and one real bbpd (the offset
* copy at phase 0 ps). The other bbpd copies read fb through an ideal voltage copy (efbc), so they see
* fb's very waveform and load it not at all.
* Offset copies xpdo_j: each reference ref_j is made as the loop bench makes its reference, a linear
* ramp 0 to 100 % in 40 ps (here 2 ns high), and crosses VDD/2 phase_j before fb's second rising edge
* (fb - ref = phase_j, fb and ref at VDD/2, the loop bench's definition). fb's first edge is measured
* in a pause (stop, meas), and the second comes N T later (the divider is exact on ideal taps); the
* references are placed from it by one DC source (vtb, altered in the pause; a B-source per copy).
* Pulse sources altered in a run set no breakpoints, so the references are B-sources, and the time
* step near both fb edges is held by a PWL source of breakpoints (vgrid) at 4 ps from 1 ns to 0.15 ns
* before each predicted edge and at 2 ps from there to 0.4 ns after it (the tap edge that makes fb and
* fb's own edge): both edges are simulated alike (their interval is N T to 0.1 ps),
* and the decision is converged (a 1 ps grid gave the same threshold at fast; the bench's 42 ps step
* alone moved fb's edge by 18 ps and the threshold by 7 ps, build/run/divider/r17).
* Sign copy xpds: one bbpd on fb's copy, its reference six pulses, 1 ns high, 30 ps edges, at +0.3, +8
* and +19 ns after fb's first rising edge and -19, -8, -0.3 ns before its second (both signs near the
* rising edge, 1 ns either side of fb's falling edge, and between), placed from the predicted edges;
* early is read 0.5 ns after each reference pulse falls, and each phase is taken from the measured edges.
* A sub-deck body: run.sh (divbench.py) puts the title, the includes and ".param f= t0d= tr=" in
* front, and fills the places marked with at-signs.
.param per = {1/f}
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
@SLOTS@
efbc fbc 0 fb 0 1
* vtb: fb's second rising edge, in seconds as volts (altered in the pause); .ic keeps the B-sources
* from seeing 0 at the first time point (uic), where their ramps would all start at once
vtb tb 0 1
.ic v(tb)=1
@OFFSET@
@SIGN@
@GRID@
rgrid gridn 0 1k
vph ph 0 {vdd/2}
.save v(ph) v(fb) @SAVES@
.options method=trap
.tran @TMAX@ @TSTOP@ 0 @TMAX@ uic
.control
set num_threads=1
set numdgt=15
stop when time > @TPAUSE@
run
let vh = v(ph)[0]
let tfb1 = -1
meas tran tfb1 when v(fb)=$&vh rise=1 td=@TREL@
let tb2 = tfb1 + @NT@
alter vtb dc = tb2
delete all
resume
echo "pause"
print tfb1
@MEASURES@
echo "pd_done"
.endc
