* dco bench, DAC part: bias_gen + dco_dac into a voltage source standing in for the ring's rail.
* run.sh puts the title, the sign-off header, the cells' netlists and spice/dco.sp before this body
* and .end after it; the body carries its own circuit and prints its own figures.
*  DC (operating points, fast = 1 so the filter resistors carry no error, tight tolerances; one operating
*  point a code, each from its own start, and each checked to carry its code on the pins):
*    i_base_ua    code 0;  i_lsb_na  (code 4095 - code 0) / 4095
*    (the DAC's DNL at every carry and segment boundary is the linearity part's, benches/dco/dnl.sp)
*    rout_kohm    code 4095, vring from 0.78 to 0.82 V (the ring's rail at 1-1.1 mA: 0.77 V at tt,
*                 0.80-0.82 V at slow); rout_070_kohm the same around 0.70 V
*  Transient (one run, no initial conditions; vring held at 0.77 V):
*    ready_ns        en of bias_gen and dco_dac rises at 5 ns with fast = 1 and code 2047: the time
*                    after which the output stays within 0.1% of its operating-point value
*    fast_step_pct   fast falls at 1.0 us: output at 1.35 us against 0.995 us, in %
*    code steps      1.40 us 2047 -> 2048 (a segment boundary: segment 8 on, the 255 units of the
*                    binary part off): dac_carry_glitch_fc, the charge of the output's excursion from
*                    its settled value over the next 95 ns;
*                    1.50 us 2048 -> 2052 (4 LSB) and 1.55 us 2052 -> 4 (bit 11 off: segments 8-15
*                    off): 10-90% times;
*                    dac_fixed_rail_step_ns is the larger of the two 10-90% times (on a held
*                    rail; the running-ring figure dac_step_tau_ns comes from the pushing deck);
*                    dac_msb_settle_1pct_ns: the bit-11-off step to within 1% of its size
* A failed measure prints "failed", which the bench refuses as a number.
vdd vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd})
vfast fast 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.0001u 0)
vr vrs 0 0.77
* 20 Ohm to the source: damps trapezoidal ringing of the source current (20 mV at 1 mA)
rvr vring vrs 20
xb en fast iref iaux vdd 0 bias_gen
xauxload iaux iaux vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xd en fast iref f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vring vdd 0 dco_dac
* vring is held 20 mV under the source at 1 mA; r_out is read from the source voltage.
* code sources. Bits 0, 1, 3..10 share va, bit 11 is vc, bit 2 is va plus vd2: the operating points
* set va and vc to visit codes 0, 2047, 2048 and 4095; in the transient the code is 2047 until
* 1.40 us, 2048 until 1.50 us, 2052 until 1.55 us, then 4 (50 ps edges).
va fa 0 dc 0 pwl(0 {vdd} 1.4u {vdd} 1.40005u 0)
vc f11 0 dc 0 pwl(0 0 1.4u 0 1.40005u {vdd} 1.55u {vdd} 1.55005u 0)
vd2 d2 0 dc 0 pwl(0 0 1.5u 0 1.50005u {vdd})
e2 f2 0 vol='v(fa) + v(d2)'
e0 f0 0 fa 0 1
e1 f1 0 fa 0 1
e3 f3 0 fa 0 1
e4 f4 0 fa 0 1
e5 f5 0 fa 0 1
e6 f6 0 fa 0 1
e7 f7 0 fa 0 1
e8 f8 0 fa 0 1
e9 f9 0 fa 0 1
e10 f10 0 fa 0 1
.control
set num_threads=1
set numdgt=10
* ---- DC: codes 0, 2047, 2048, 4095 at vring = 0.77 V, fast = 1: one operating point each (a DC sweep
* through half-level pins once converged to a false state); each checked to carry its code on f0 and f11
option reltol=1e-6 abstol=1e-14 vntol=1e-9
op
let hi = v(vdd)
set hiv = "$&hi"
let hh = hi / 2
set hhv = "$&hh"
set dcbad = 0
* code 0
alter va dc = 0
alter vc dc = 0
op
let c0 = i(vr)
set c0v = "$&c0"
if v(f0) > $hhv
  set dcbad = 1
end
if v(f11) > $hhv
  set dcbad = 1
end
* code 2047 (the ready time's reference)
alter va dc = $hiv
alter vc dc = 0
op
let c2047 = i(vr)
set c2047v = "$&c2047"
if v(f0) < $hhv
  set dcbad = 1
end
if v(f11) > $hhv
  set dcbad = 1
end
* code 2048
alter va dc = 0
alter vc dc = $hiv
op
if v(f0) > $hhv
  set dcbad = 1
end
if v(f11) < $hhv
  set dcbad = 1
end
* code 4095
alter va dc = $hiv
alter vc dc = $hiv
op
let c4095 = i(vr)
set c4095v = "$&c4095"
if v(f0) < $hhv
  set dcbad = 1
end
if v(f11) < $hhv
  set dcbad = 1
end
let lsb = ($c4095v - $c0v) / 4095
let iba = $c0v * 1e6
let lsbn = lsb * 1e9
let ifsu = ($c4095v - $c0v) * 1e6
set ibav = "$&iba"
set lsbv = "$&lsbn"
set ifsv = "$&ifsu"

* ---- r_out at code 4095, around 0.80 V and around 0.70 V
dc vr 0.68 0.82 0.02
let ir = i(vr)
let rout = (0.04 / (ir[5] - ir[7])) / 1000
let rout70 = (0.04 / (ir[0] - ir[2])) / 1000
set routv = "$&rout"
set rout70v = "$&rout70"
* ---- transient
option reltol=1e-5 abstol=1e-13 vntol=1e-7
tran 1n 1.6u
let iout = i(vr)
let bad = 0
let ready = -1e30
let tlo = -1e30
let tup = -1e30
let ipre = -1e30
let ipost = -1e30
let i48 = -1e30
let i52 = -1e30
let i04 = -1e30
let qcarry = -1e30
let ta10 = -1e30
let ta90 = -1e30
let tb10 = -1e30
let tb90 = -1e30
let ts1 = -1e30
let lo = $c2047v * 0.999
let up = $c2047v * 1.001
meas tran tlo when iout=lo cross=last to=0.995u
meas tran tup when iout=up cross=last to=0.995u
meas tran ipre find iout at=0.995u
let ready = tlo
if tup > tlo
  let ready = tup
end
if ipre < lo | ipre > up
  let ready = -1e30
end
meas tran ipost find iout at=1.35u
let fstep = (ipost - ipre) / ipre * 100
meas tran i48 find iout at=1.495u
meas tran i52 find iout at=1.545u
meas tran i04 find iout at=1.595u
let ex = iout - i48
meas tran qcarry integ ex from=1.399u to=1.495u
let a10 = i48 + 0.1 * (i52 - i48)
let a90 = i48 + 0.9 * (i52 - i48)
meas tran ta10 when iout=a10 cross=1 from=1.499u
meas tran ta90 when iout=a90 cross=last from=1.499u to=1.545u
let b10 = i52 + 0.1 * (i04 - i52)
let b90 = i52 + 0.9 * (i04 - i52)
meas tran tb10 when iout=b10 cross=1 from=1.549u
meas tran tb90 when iout=b90 cross=last from=1.549u to=1.595u
let c1 = i04 + 0.01 * (i52 - i04)
meas tran ts1 when iout=c1 cross=last from=1.549u to=1.595u
if ipre < -1e29 | ipost < -1e29 | i48 < -1e29 | i52 < -1e29 | i04 < -1e29
  let bad = 1
end
if qcarry < -1e29 | ta10 < -1e29 | ta90 < -1e29 | tb10 < -1e29 | tb90 < -1e29 | ts1 < -1e29
  let bad = 1
end
let tlsb = (ta90 - ta10) * 1e9
let tmsb = (tb90 - tb10) * 1e9
let tset = (ts1 - 1.55e-6) * 1e9
let tau = tlsb
if tmsb > tlsb
  let tau = tmsb
end
* ---- figures
let rdy = ready * 1e9
let qfc = qcarry * 1e15
if $dcbad > 0
  echo "i_base_ua = failed"
  echo "i_lsb_na = failed"
else
  echo "i_base_ua = $ibav"
  echo "i_fine_fs_ua = $ifsv"
  echo "i_lsb_na = $lsbv"
end
echo "rout_070_kohm = $rout70v"
echo "rout_kohm = $routv"
if bad > 0
  echo "dac_fixed_rail_step_ns = failed"
  echo "fast_step_pct = failed"
else
  echo "dac_lsb4_10_90_ns = $&tlsb"
  echo "dac_msb_10_90_ns = $&tmsb"
  echo "dac_msb_settle_1pct_ns = $&tset"
  echo "dac_carry_glitch_fc = $&qfc"
  echo "dac_fixed_rail_step_ns = $&tau"
  echo "fast_step_pct = $&fstep"
end
if ready < 0
  echo "ready_ns = failed"
else
  echo "ready_ns = $&rdy"
end
.endc
