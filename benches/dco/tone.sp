* dco bench, supply-tone part (review R5): bias_gen + dco_dac at one code, with vring held at the
* level that the running ring showed at that code (the ring answers a 1 MHz tone quasi-statically,
* and its rail impedance is tiny beside the DAC's output resistance). fast = 0, so the DAC's gate
* filter is in, its capacitor returned to VDD as in operation. VDD carries a unit AC source:
* Y(f) = i(vring)/v(vdd) at 1 Hz (static) and 1 MHz (the tone).
* The tone figure (run.sh): the peak frequency deviation over the tone's period, in % of f, against
* the 2 mV peak in % of VDD, i.e. |df/f| / (2 mV / VDD) at 1 MHz. Small-signal, it is
*   | direct + s * Y(1 MHz) * VDD / I |,
* with s = d ln f / d ln I at the code (range decks), I the DAC's current at the code, and direct
* the ring's own share (the settled static pushing less s * Re Y(1 Hz) * VDD / I), which is
* quasi-static at 1 MHz. Parameters: vring, fine (the code).
vdd vdd 0 dc {vdd} ac 1
ven en 0 {vdd}
vfast fast 0 0
@STIMULUS@
xbias vdd fast iref iaux vdd 0 bias_gen
xauxload iaux iaux vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xdac en fast iref f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vr vdd 0 dco_dac
vring vr 0 {vring}
.control
set num_threads=1
op
let idc = i(vring)
echo "M idc = $&idc"
ac lin 1 1 1
let y0r = real(i(vring))
let y0i = imag(i(vring))
echo "M y0r = $&y0r"
echo "M y0i = $&y0i"
ac lin 1 1e6 1e6
let y1r = real(i(vring))
let y1i = imag(i(vring))
echo "M y1r = $&y1r"
echo "M y1i = $&y1i"
.endc
