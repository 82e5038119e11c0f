* divider restart deck: several dividers on one ideal eight-phase source, each with its own
* (m, n, frac_en) and its own reset, released at its own phase of the taps; their periods and their
* first fb edges after the release are measured (the architecture, sections 4 and 6; the design
* review, second turn, R20, and its second reading, case 3).
* A sub-deck body: run.sh (divbench.py) puts the title, the .include of the corner's header, the
* cells' netlists and spice/divider.sp in front of it, the line ".param f= t0d= tr=", and fills the
* places marked with at-signs: the slots (each a divider with its codes and its reset), the saves,
* the measures, the largest time step and the stop time.
* Ideal eight-phase source: t_k = VDD/2 (1 + tanh(a sin(2 pi f (t - t0d - k T/8)))), a set for tr from
* 10% to 90% (two of the largest time steps), t_k rising through VDD/2 at t0d + k T/8 + j T. These
* sources set no breakpoints, so the time step stays at its largest value (T/40 at the top frequency,
* T/64 at 500 MHz, about 30 ps): a whole number of steps in T/8, so every tap's edges fall on the same
* points of the time grid.
* Each reset rst_k holds its divider from the start (the taps run from t = 0) and rises by a smooth
* step (40 ps 10-90 %, no breakpoint) at its slot's release time, at least six tap periods in: the
* divider then counts its first period from the release (spice/divider.sp), and fb's first rising
* edge is due N T after it. fb and rst edges at VDD/2, linear interpolation between grid points.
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
* VDD/2 handed to .control as a node voltage
vph ph 0 {vdd/2}
.save v(ph) @SAVES@
.options method=trap
.tran @TMAX@ @TSTOP@ 0 @TMAX@ uic
.control
set num_threads=1
set numdgt=15
run
let vh = v(ph)[0]
* a failed meas keeps its old value: each is preset to an impossible one, divbench.py counts it as missing
@MEASURES@
echo "restart_done"
.endc
