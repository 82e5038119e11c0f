* pointer start check (own deck, run by hand; not a signoff bench): two dividers (spice/divider.sp) on
* ideal taps held at rest (all high) until tstart and then running at 600 MHz, (m, n) = (17, 3).
* Case A (xa): rst_n low from 0, released at 30 ns: the select must be s0 alone through the reset,
*   taps at rest or not, and fb's periods 17.375 T after the release.
* Case B (xb): rst_n high from 0 with p and s forced empty by .ic (the state that was absorbing): the
*   pointer must restore itself (p0 and s0) and divide by 17.375.
* Run in a folder holding header.spice (benches/loop/header.sh tt) and cells.spice (build/xschem's
* pointer, phase_sel and mod_counter netlists), a link spice to the project's spice folder, and the
* kit's .spiceinit beside it (PDK=ihp-sg13g2):
*   ngspice -b pointer_start.sp; the saved selects, mux_out and fb are in start.raw.
* Runs: build/run/pointer/start1 (the pointer of commit 7feb24f: case B restored, fb from 34.29 ns,
* periods 17.375 T) and build/run/pointer/start0 (the pointer before it: case B went empty at
* 6.3 ns and gave no mux_out edge and no fb to 150 ns).
.include header.spice
.include cells.spice
.include spice/divider.sp
.param f=600e6 per={1/f} tr=60p atap={2.197/(2*3.141592653589793*f*tr)} tstart=5n
vdd vdd 0 {vdd}
* taps at VDD until tstart, then each starts at its own phase (a smooth start over one period)
.func ramp(x) {0.5*(1+tanh(x))}
bt0 t0 0 v = vdd - ramp((time-tstart)/200p)*(vdd - vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - tstart - 0*per/8)))))
bt1 t1 0 v = vdd - ramp((time-tstart)/200p)*(vdd - vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - tstart - 1*per/8)))))
bt2 t2 0 v = vdd - ramp((time-tstart)/200p)*(vdd - vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - tstart - 2*per/8)))))
bt3 t3 0 v = vdd - ramp((time-tstart)/200p)*(vdd - vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - tstart - 3*per/8)))))
bt4 t4 0 v = vdd - ramp((time-tstart)/200p)*(vdd - vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - tstart - 4*per/8)))))
bt5 t5 0 v = vdd - ramp((time-tstart)/200p)*(vdd - vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - tstart - 5*per/8)))))
bt6 t6 0 v = vdd - ramp((time-tstart)/200p)*(vdd - vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - tstart - 6*per/8)))))
bt7 t7 0 v = vdd - ramp((time-tstart)/200p)*(vdd - vdd*0.5*(1 + tanh(atap*sin(2*pi*f*(time - tstart - 7*per/8)))))
vra rsta 0 pwl(0 0 30n 0 30.04n {vdd})
vrb rstb 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
* m = 16 + d (d = 2: m 18), n = 3, frac_en 1
xa t0 t1 t2 t3 t4 t5 t6 t7 hi lo lo lo hi hi lo hi rsta fba vdd 0 divider
xb t0 t1 t2 t3 t4 t5 t6 t7 hi lo lo lo hi hi lo hi rstb fbb vdd 0 divider
.ic v(xb.xptr.p0)=0 v(xb.xptr.p1)=0 v(xb.xptr.p2)=0 v(xb.xptr.p3)=0 v(xb.xptr.p4)=0 v(xb.xptr.p5)=0 v(xb.xptr.p6)=0 v(xb.xptr.p7)=0
+ v(xb.xptr.pb0)=1.2 v(xb.xptr.pb1)=1.2 v(xb.xptr.pb2)=1.2 v(xb.xptr.pb3)=1.2 v(xb.xptr.pb4)=1.2 v(xb.xptr.pb5)=1.2 v(xb.xptr.pb6)=1.2 v(xb.xptr.pb7)=1.2
+ v(xb.s0)=0 v(xb.s1)=0 v(xb.s2)=0 v(xb.s3)=0 v(xb.s4)=0 v(xb.s5)=0 v(xb.s6)=0 v(xb.s7)=0
+ v(xb.xptr.sq0)=1.2 v(xb.xptr.sq1)=1.2 v(xb.xptr.sq2)=1.2 v(xb.xptr.sq3)=1.2 v(xb.xptr.sq4)=1.2 v(xb.xptr.sq5)=1.2 v(xb.xptr.sq6)=1.2 v(xb.xptr.sq7)=1.2
+ v(xb.xptr.rsq)=1.2 v(xb.xptr.rst)=0 v(xb.xptr.rs)=1.2
.options method=trap
.tran 10p 150n 0 25p
.control
set num_threads=1
save t0 t1 t7 fba fbb rsta xa.mux_out xb.mux_out xa.s0 xa.s1 xa.s2 xa.s3 xa.s4 xa.s5 xa.s6 xa.s7 xb.s0 xb.s1 xb.s2 xb.s3 xb.s4 xb.s5 xb.s6 xb.s7 xa.xptr.rst xb.xptr.rst xa.xptr.rs0 xb.xptr.rs0 xa.xptr.pea xa.xptr.peb xb.xptr.pea xb.xptr.peb
run
write start.raw
.endc
.end
