* dco bench, DAC linearity part (design review, second turn, R18; row dac_monotonic): bias_gen + dco_dac
* into a fixed rail, no mismatch. The rail is held at the ring's running rail voltage at the code nearest
* 600 MHz at this corner (the range decks' mean vring there, parameter vring), so every cell works at the
* drain voltage it has in the loop near 600 MHz. fast = 1: the gate filters' resistors are shorted, which
* leaves every static current as it is and keeps the kit's cap_cmim from biasing them in DC.
* One DC sweep of an index: sweep point n sets the fine code of the list below (@STIMULUS@ holds one
* B-source a pin, each a piecewise-linear table of the index, exact at every integer point, and the
* expected code as a vector). Points 0 and 1 are codes 0 and 4095; then pairs (a, b) of codes, each a
* transition whose step is judged:
*   binary carries 2^k - 1 -> 2^k, k = 0..7 (the binary part's own carries);
*   segment boundaries 256 j - 1 -> 256 j, j = 1..15 (these are also the carries of bits 8-11: one
*   segment on, the 255 units of the binary part off);
*   the binary carries again on top of 15 segments, 3840 + 2^k - 1 -> 3840 + 2^k (the far end of the
*   regulated node's and the dump's operating range).
* LSB: end-point method, (I(4095) - I(0)) / 4095, the mean step over the full range.
* DNL of a transition: (I(b) - I(a)) / LSB - 1. Printed: dac_dnl_min_lsb (the most negative over every
* transition), the worst transition's upper code, the minimum over each kind, the largest DNL.
* Each sweep point is checked: the code that the pins carry in the solution must be the code asked
* for (a point that did not converge leaves the pins at another code), else the figures print "failed".
vdd vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 {vdd}
vr vring 0 {vring}
xb en fast iref iaux vdd 0 bias_gen
xauxload iaux iaux vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xd en fast iref f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vring vdd 0 dco_dac
vidx idx 0 dc 0
@STIMULUS@
.control
set num_threads=1
option reltol=1e-7 abstol=1e-15 vntol=1e-10
@MEASURES@
let n = length(expect)
let last = n - 1
dc vidx 0 $&last 1
let iout = i(vr)
let hv = v(vdd) / 2
let got = (v(f0) gt hv) + 2 * (v(f1) gt hv) + 4 * (v(f2) gt hv) + 8 * (v(f3) gt hv)
let got = got + 16 * (v(f4) gt hv) + 32 * (v(f5) gt hv) + 64 * (v(f6) gt hv) + 128 * (v(f7) gt hv)
let got = got + 256 * (v(f8) gt hv) + 512 * (v(f9) gt hv) + 1024 * (v(f10) gt hv) + 2048 * (v(f11) gt hv)
let miss = 0
let k = 0
while k < n
  if abs(got[k] - expect[k]) > 0.5
    let miss = miss + 1
  end
  let k = k + 1
end
let lsb = (iout[1] - iout[0]) / 4095
let worst = 1e30
let wcode = -1
let worstb = 1e30
let worsts = 1e30
let worstt = 1e30
let best = -1e30
let k = 2
while k < n
  let dnl = (iout[k + 1] - iout[k]) / lsb - 1
  let kind = kinds[k]
  if dnl < worst
    let worst = dnl
    let wcode = expect[k + 1]
  end
  if dnl > best
    let best = dnl
  end
  if kind eq 0
    if dnl < worstb
      let worstb = dnl
    end
  end
  if kind eq 1
    if dnl < worsts
      let worsts = dnl
    end
  end
  if kind eq 2
    if dnl < worstt
      let worstt = dnl
    end
  end
  let k = k + 2
end
let lsbn = lsb * 1e9
let vrr = v(vring)[0]
echo "dac_dnl_points = $&n"
echo "dac_dnl_points_missed = $&miss"
echo "dac_dnl_vring_v = $&vrr"
echo "dac_dnl_lsb_na = $&lsbn"
if miss > 0
  echo "dac_dnl_min_lsb = failed"
else
  echo "dac_dnl_carry_min_lsb = $&worstb"
  echo "dac_dnl_segment_min_lsb = $&worsts"
  echo "dac_dnl_top_carry_min_lsb = $&worstt"
  echo "dac_dnl_max_lsb = $&best"
  echo "dac_dnl_worst_code = $&wcode"
  echo "dac_dnl_min_lsb = $&worst"
end
.endc
