#!/usr/bin/env python3
"""The model bench's own block decks (the architecture, section 6: benches share no results).

  decks.py ring DIR           ring_lo, ring_hi: the DCO (spice/dco.sp with bias_gen, each tap
                              loaded as in the analog top), sixteen bands at fine 0 / 4095
  decks.py tail DIR           ring_mid: at fine 2048 the band nearest 600 MHz (from ring_lo and
                              ring_hi) and its two neighbours, then on that band the eight taps'
                              crossings and a code step 2048 -> 2560 on the running ring
  decks.py blocks DIR         dac (bias_gen + dco_dac on a held rail: bit weights, ready time,
                              the step when fast opens, the supply's .ac at 1 Hz and 1 MHz),
                              bbpd (decision threshold by bisection), div (the divider's
                              release latency on an ideal eight-phase source), push_n and push_p
                              (static pushing at the band nearest 600 MHz, code 2048: operating
                              points at VDD and VDD + 1 %)
The supply bench (benches/supply/supply.py) writes its decks with these same writers: its own
tune_deck (below: one band, three fine codes on the running ring), dac_deck's supply admittance
alone (no bit weights, no ready-time transient), and push_deck.
Each deck includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the project's spice/*.sp by absolute
path, writes "M name = value" lines into its log (never a figure), and prints "failed" for a
measure that failed, which model/fit.py refuses. Every deck: one thread, trapezoidal rule.
"""
import json
import math
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
from fit import parse_meas as read_meas  # noqa: E402  (the decks' logs, read as model/fit.py reads them)
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
F_REF = 25e6
TARGET = 600e6
TSET = 1.0e-9           # a band step settles (the DAC is untouched; only the loads switch)
TRUN = 25e-9            # the kicked ring and the DAC on its running rail settle before window 1
STEP_CODES = (2048, 2560)   # running-ring code step (512 LSB, about 1.3 % of f)
STEP_PERIODS = 24       # periods read after the code step (about 40 ns at 600 MHz)
PUSH_DV = 0.01          # supply step, relative
PUSH_NWIN = 4           # periods in each of the two windows of a static pushing deck
T_OPEN = 1.0e-6         # dac deck: fast falls (the filters open), 1 us after en, as the sequencer's BIAS
SETTLE_RUN = 30e-6      # dac deck: the record after the opening (the gate leakage's settling through
                        # the filters took 18-20 us at slow, so 30 us shows most of it)
SETTLE_READS = (0.35e-6, 0.7e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 8e-6, 10e-6, 13e-6,
                16e-6, 20e-6, 25e-6, 30e-6)   # dac deck: reads after the opening, each the mean
                                              # over the 100 ns before it


def f_est(band):
    """A low guess of band b's frequency at fine 0 (slow corner included): windows allow it."""
    return 240e6 * 1.059 ** band


def head(name, extra=()):
    lines = ["* model bench deck %s (benches/model/decks.py)" % name,
             ".include %s" % os.environ["SIGNOFF_HEADER"],
             ".include %s" % os.environ["SIGNOFF_NETLIST"]]
    lines += [".include %s" % os.path.join(ROOT, "spice", x) for x in extra]
    lines += [".options method=trap", ".control", "set num_threads=1", ".endc"]
    return lines


def bits(v, n):
    return [(v >> i) & 1 for i in range(n)]


def pwl(points, edge=20e-12):
    """[(t, level)] held until the next point, edges of `edge`, levels in units of vdd."""
    out = ["0", "{%g*vdd}" % points[0][1]]
    for (t, lv), (t2, lv2) in zip(points, points[1:]):
        if lv2 != lv:
            out += ["%.6g" % t2, "{%g*vdd}" % lv, "%.6g" % (t2 + edge), "{%g*vdd}" % lv2]
    return "pwl(" + " ".join(out) + ")"


RING_CIRCUIT = """
xbias vdd fast iref iaux vdd 0 bias_gen
xauxload iaux iaux vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xdco en fast iref b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11
+ t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 dco
* the analog top's receivers on the taps (dco.sp carries the dummies that even them out): a
* phase_sel input on every tap, out_buf's input stage on t0 and t4, the cycle counter on t0;
* each one inverter gate, Wp 2 um, Wn 1 um, L 0.13 um
.subckt mb_rx a vdd vss
xp vdd a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn vss a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends mb_rx
xr0 t0 vdd 0 mb_rx
xr1 t1 vdd 0 mb_rx
xr2 t2 vdd 0 mb_rx
xr3 t3 vdd 0 mb_rx
xr4 t4 vdd 0 mb_rx
xr5 t5 vdd 0 mb_rx
xr6 t6 vdd 0 mb_rx
xr7 t7 vdd 0 mb_rx
xo0 t0 vdd 0 mb_rx
xo4 t4 vdd 0 mb_rx
xc0 t0 vdd 0 mb_rx
ven en 0 {vdd}
* fast = 1: the DAC's gate filter shorted, every static current as in operation
vfast fast 0 {vdd}
* the ring's balance point is an equilibrium: an initial condition on one tap pair kicks it
.ic v(xdco.p0)=0 v(xdco.p4)=0.6
"""


def band_windows(t0, bands=range(16)):
    """Band windows from t0: (start, end, band)."""
    out, t = [], t0
    for b in bands:
        length = TSET + 2.0 / (0.8 * f_est(b)) + 0.3e-9
        out.append((t, t + length, b))
        t += length
    return out, t


def ring_deck(name, fine, tail=None):
    bands = range(16)
    if tail:
        bands = [b for b in (tail["band"] - 1, tail["band"], tail["band"] + 1) if 0 <= b <= 15]
    wins, t_end = band_windows(TRUN, bands)
    meas, stim = [], []
    # band 0 from the operating point (it converges there), then each window's band
    band_pts = [(0.0, 0)] + [(w[0], w[2]) for w in wins]
    fine_pts = [(0.0, fine)]
    vdd_expr = "{vdd}"
    if tail:
        b6 = tail["band"]
        band_pts.append((t_end, b6))
        t_tap = t_end + TSET + 2e-9          # 3 ns on the band before the tap read
        t_s = t_tap + 3.0 / (0.8 * f_est(b6))
        fine_pts.append((t_s, STEP_CODES[1]))
        t_end = t_s + (STEP_PERIODS + 2) / tail["f"] + 1e-9
    for i in range(4):
        stim.append("vb%d b%d 0 %s" % (i, i, pwl([(t, bits(b, 4)[i]) for t, b in band_pts])))
    for i in range(12):
        stim.append("vf%d f%d 0 %s" % (i, i, pwl([(t, bits(c, 12)[i]) for t, c in fine_pts])))
    for ws, we, b in wins:
        tag = "b%02d" % b
        meas += ["meas tran ta_%s when v(xdco.p0)=v(xdco.p4) rise=1 from=%.6g" % (tag, ws + TSET),
                 "meas tran tb_%s when v(xdco.p0)=v(xdco.p4) rise=2 from=%.6g" % (tag, ws + TSET),
                 "meas tran ir_%s avg i(v.xdco.vir) from=$&ta_%s to=$&tb_%s" % (tag, tag, tag),
                 "meas tran vr_%s avg v(xdco.vring) from=$&ta_%s to=$&tb_%s" % (tag, tag, tag),
                 "let per_%s = tb_%s - ta_%s" % (tag, tag, tag)]
        for q in ("ta", "tb", "per", "ir", "vr"):
            meas.append('echo "M %s_%s = $&%s_%s"' % (q, tag, q, tag))
        meas.append('echo "M we_%s = %.6g"' % (tag, we))
    if tail:
        # taps: the rising VDD/2 crossing of each restored tap after t0's first rise past t_tap
        meas.append("meas tran tap0 when v(t0)={vdd/2} rise=1 from=%.6g" % t_tap)
        for k in range(1, 8):
            meas.append("meas tran tap%d when v(t%d)={vdd/2} rise=1 from=$&tap0" % (k, k))
        meas.append("meas tran tap8 when v(t0)={vdd/2} rise=2 from=%.6g" % t_tap)
        for k in range(9):
            meas.append('echo "M tap%d = $&tap%d"' % (k, k))
        # the code step: STEP_PERIODS + 4 differential rising crossings from 4 periods before it
        meas.append("let k = 1")
        meas.append("while k <= %d" % (STEP_PERIODS + 6))
        meas.append("  meas tran sx when v(xdco.p0)=v(xdco.p4) rise=$&k from=%.6g" % (t_s - 4.0 / tail["f"]))
        meas.append('  echo "M step_$&k = $&sx"')
        meas.append("  let k = k + 1")
        meas.append("end")
        meas.append('echo "M step_t = %.6g"' % t_s)
    fmax = f_est(15) * 1.6
    lines = head(name, ["dco.sp"])
    lines += ["vdd vdd 0 %s" % vdd_expr, RING_CIRCUIT] + stim
    lines += [".tran %.3g %.6g" % (1.0 / (40 * fmax), t_end), ".control", "run"] + meas
    lines += ['echo "M done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def push_deck(name, band, fine, vring, f, dv):
    """Static pushing (the dco bench's method): band and code fixed, VDD = vdd (1 + dv), the
    operating point taken at that supply (so the bias and the DAC's gate filter sit at their
    settled values), the ring kicked with its rail at its running mean (ring_mid), two windows
    of PUSH_NWIN periods from 5 ns."""
    t0 = 5e-9
    tstop = t0 + (2 * PUSH_NWIN + 2) / f
    lines = head(name, ["dco.sp"])
    lines += ["vdd vdd 0 {vdd*%g}" % (1 + dv), RING_CIRCUIT,
              ".ic v(xdco.vring)=%.5g" % vring]
    lines += ["vb%d b%d 0 {%d*vdd}" % (i, i, v) for i, v in enumerate(bits(band, 4))]
    lines += ["vf%d f%d 0 {%d*vdd}" % (i, i, v) for i, v in enumerate(bits(fine, 12))]
    lines += [".tran %.3g %.6g" % (1.0 / (50 * f), tstop), ".control", "run"]
    for q, k in (("a", 1), ("b", PUSH_NWIN + 1), ("c", 2 * PUSH_NWIN + 1)):
        lines.append("meas tran w%s when v(xdco.p0)=v(xdco.p4) rise=%d from=%.6g" % (q, k, t0))
        lines.append('echo "M w%s = $&w%s"' % (q, q))
    lines += ['echo "M dv = %g"' % dv, 'echo "M done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_deck(code, vring, full=True, name="dac"):
    """bias_gen + dco_dac into a held rail. DC (full): codes 0, 2^k, 4095 (fast = 1); at `code`
    the operating points with fast = 1 and fast = 0 (ac_iop1, ac_idc: the settled step when fast
    opens) and the .ac at 1 Hz and 1 MHz of i(vrail)/v(vdd) with fast = 0 (the gate filter in,
    its cap as drawn); transient (full): en rises at 5 ns (fast = 1, code 2048): ready time to
    within 0.1 %; fast falls at T_OPEN, then SETTLE_RUN of record: the output's mean over the
    100 ns before each of SETTLE_READS after the opening (settle_t_K, settle_i_K; model/fit.py
    fits the step and its settling to them). The transient integrates with Gear's method: the
    trapezoidal rule rang from step to step (+-0.08 % of the output) on the filters' stiff nodes
    once the long time steps began. full = False: only the operating points and the .ac at
    `code` (the supply bench)."""
    lines = head(name)
    # rshunt 1 TOhm (1 pA at 1 V, as in the dco bench's decks): without it the operating point at
    # code 1024 failed gmin and source stepping at tt (commit 0224d5d) and the transient op that
    # followed took en's value at t = 0, the DAC off (failure notes)
    lines += [".options rshunt=1e12"]
    lines += ["vdd vdd 0 dc {vdd} ac 1",
              # en is DC for the operating points; its rise at 5 ns is given to the transient alone
              # (alter below): where every operating-point method fails, ngspice's fallback, a
              # transient operating point, takes the sources at t = 0, and with the rise in the
              # source that was en low, the DAC off (code 1024 at tt on the cells of commit
              # 32a1774, failure notes)
              "ven en 0 dc {vdd}",
              "vfast fast 0 dc {vdd} pwl(0 {vdd} %.6g {vdd} %.6g 0)" % (T_OPEN, T_OPEN + 20e-12),
              "vrail vr 0 %.5g" % vring,
              "xb en fast iref iaux vdd 0 bias_gen",
              "xauxload iaux iaux vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1",
              "xd en fast iref f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vr vdd 0 dco_dac"]
    lines += ["vf%d f%d 0 dc 0" % (i, i) for i in range(12)]
    ctl = [".control", "option reltol=1e-6 abstol=1e-14 vntol=1e-9"]

    def set_code(c):
        return ["alter vf%d dc = %s" % (i, "$hiv" if (c >> i) & 1 else "0") for i in range(12)]
    ctl += ["op", "let hi = v(vdd)", 'set hiv = "$&hi"']
    for c, tag in ([(0, "c0")] + [(1 << k, "b%d" % k) for k in range(12)] + [(4095, "c4095")]) * full:
        ctl += set_code(c) + ["op", "let i_%s = -i(vrail)" % tag, 'echo "M i_%s = $&i_%s"' % (tag, tag)]
    # the supply's admittance at the tone's code, fast = 0, DC operating point at nominal
    ctl += set_code(code) + ["op", "let iop1 = -i(vrail)", 'echo "M ac_iop1 = $&iop1"',
                             "alter vfast dc = 0", "op", "let idc = -i(vrail)",
                             'echo "M ac_idc = $&idc"',
                             "ac lin 1 1 1", "let y0r = -real(i(vrail))", "let y0i = -imag(i(vrail))",
                             'echo "M y0r = $&y0r"', 'echo "M y0i = $&y0i"',
                             "ac lin 1 1e6 1e6", "let y1r = -real(i(vrail))", "let y1i = -imag(i(vrail))",
                             'echo "M y1r = $&y1r"', 'echo "M y1i = $&y1i"',
                             'echo "M ac_code = %d"' % code]
    if not full:
        ctl += ['echo "M done = 1"', ".endc", ".end"]
        return "\n".join(lines + ctl) + "\n"
    # transient at code 2048 from no bias: ready time and the step when fast opens
    ctl += set_code(2048) + ["alter vfast dc = $hiv", "op", "let iop = -i(vrail)",
                             'set iopv = "$&iop"',
                             "alter @ven[pwl] = [ 0 0 5n 0 5.02n $hiv ]",
                             "option reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear",
                             # steps of at most 5 ns: within 0.0005 % of 1 ns steps over the
                             # record, 6 times cheaper (bias_gen + dco_dac at slow, on the cells of
                             # branch h/settle1, hand runs in build/run/settle/cand)
                             "tran 1n %.6g 0 5n" % (T_OPEN + SETTLE_RUN),
                             "let iout = -i(vrail)",
                             "let iop = $iopv",
                             # the last time the output is 0.1 % or more off its operating point
                             "let dev = abs(iout / iop - 1)",
                             "meas tran tready when dev=1e-3 cross=last to=%.6g" % (T_OPEN - 5e-9),
                             "meas tran ipre find iout at=%.6g" % (T_OPEN - 5e-9),
                             'echo "M iop = $&iop"', 'echo "M tready = $&tready"',
                             'echo "M ipre = $&ipre"']
    for k, dt in enumerate(SETTLE_READS):
        ctl += ["meas tran si%d avg iout from=%.6g to=%.6g" % (k, T_OPEN + dt - 100e-9, T_OPEN + dt),
                'echo "M settle_t_%d = %.6g"' % (k, dt), 'echo "M settle_i_%d = $&si%d"' % (k, k)]
    ctl += ['echo "M done = 1"', ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def bbpd_deck():
    """The BBPD on ideal edges (40 ps 0-100 %, as the loop bench's reference): ref rises at
    2 ns, falls at 6 ns (the retiming edge; the sense amplifier and latch resolve in well under
    4 ns); fb rises at 2 ns + x. Bisection on x over [-20, +20] ps, 12 steps (10 fs): early
    reads 1 for fb before the threshold. Each step one 8 ns transient."""
    lines = head("bbpd")
    lines += ["vdd vdd 0 {vdd}",
              "vref ref 0 pwl(0 0 1.98n 0 2.02n {vdd} 5.98n {vdd} 6.02n 0)",
              "vfb fb 0 pwl(0 0 {1.98n+x} 0 {2.02n+x} {vdd})",
              ".param x=0",
              "xpd ref fb early vdd 0 bbpd",
              ".control",
              # the bracket lives in ngspice variables: each transient makes a plot of its own
              "set lo = -20e-12", "set hi = 20e-12",
              "alterparam x = -20e-12", "reset", "tran 20p 8n",
              "meas tran elo find v(early) at=7.9n", 'echo "M early_lo = $&elo"',
              "alterparam x = 20e-12", "reset", "tran 20p 8n",
              "meas tran ehi find v(early) at=7.9n", 'echo "M early_hi = $&ehi"',
              "let k = 0",
              "repeat 12",
              "  let mid = ($lo + $hi) / 2",
              '  set midv = "$&mid"',
              "  alterparam x = $midv",
              "  reset",
              "  tran 20p 8n",
              "  meas tran em find v(early) at=7.9n",
              "  if em > 0.6",
              "    set lo = $midv",
              "  else",
              "    set hi = $midv",
              "  end",
              "end",
              'echo "M thr_lo = $lo"', 'echo "M thr_hi = $hi"',
              'echo "M done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


DIV_M, DIV_N = 23, 7                   # the div deck's (m, n): fractional, 23.875


def div_deck():
    """The divider (spice/divider.sp) on an ideal, smooth eight-phase source at 600 MHz, (m, n) = (DIV_M, DIV_N),
    fractional: rst_n released 100 ps before a rise of t0 (that rise is the release's first);
    read t0's first rise after the release and mux_out's next rise (the selector's delay),
    fb's first rise and the mux_out rise that launched it."""
    f = 600e6
    T = 1.0 / f
    t_rel = 4 * T - 100e-12                # 100 ps before the fifth rise of t0
    tstop = t_rel + 1.15 * 23.875 * T + 1e-9
    lines = head("div", ["divider.sp"])
    lines += ["vdd vdd 0 {vdd}"]
    # smooth taps (no breakpoints): tap k = VDD/2 (1 + tanh(8 sin(2 pi f (t - k T/8)))), 10-90 %
    # edges of about 75 ps at 600 MHz, rising through VDD/2 at k T/8 + j T
    for k in range(8):
        lines.append("bt%d t%d 0 v={vdd/2*(1+tanh(8*sin(6.283185307*%.6g*(time-%.6g))))}" % (k, k, f, k * T / 8))
    d, n = DIV_M - 16, DIV_N
    lines += ["vd%d d%d 0 {%d*vdd}" % (i, i, b) for i, b in enumerate(bits(d, 4))]
    lines += ["vn%d n%d 0 {%d*vdd}" % (i, i, b) for i, b in enumerate(bits(n, 3))]
    lines += ["vfrac frac_en 0 {vdd}",
              "vrst rst_n 0 pwl(0 0 %.6g 0 %.6g {vdd})" % (t_rel, t_rel + 30e-12),
              "xdiv t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 n0 n1 n2 frac_en rst_n fb vdd 0 divider",
              ".tran 20p %.6g" % tstop, ".control", "run",
              "meas tran e1 when v(t0)={vdd/2} rise=1 from=%.6g" % t_rel,
              # mux_out follows t0 (s0 held) from the release's first rise: its delay
              "meas tran mx0 when v(xdiv.mux_out)={vdd/2} rise=1 from=$&e1",
              'echo "M mx0 = $&mx0"']
    for k in (1,):
        lines.append("meas tran fb%d when v(fb)={vdd/2} rise=%d from=%.6g" % (k, k, t_rel))
        lines.append("meas tran mx%d when v(xdiv.mux_out)={vdd/2} rise=last from=%.6g to=$&fb%d" % (k, t_rel, k))
        lines.append('echo "M fb%d = $&fb%d"' % (k, k))
        lines.append('echo "M mx%d = $&mx%d"' % (k, k))
    # the deck's own (m, n), read by model/fit.py for the model's first divider period
    lines += ['echo "M e1 = $&e1"', 'echo "M t_rel = %.6g"' % t_rel, 'echo "M period = %.6g"' % T,
              'echo "M div_m = %d"' % DIV_M, 'echo "M div_n = %d"' % DIV_N,
              'echo "M done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


TUNE_START = 14e-9      # the kicked ring and its rail settle at the first code (within about 2e-4
                        # of f by 13 ns at tt, band 15, code 2048)
TUNE_SETTLE = 12e-9     # a code step of 1280 LSB settles on the running ring (a 512-LSB step's
                        # overshoot, 4 % of the step at 9 ns, is gone by 12 ns at tt)
TUNE_WIN = 6e-9         # a window: at least three rises (two whole periods) down to TUNE_F_LOW
TUNE_F_LOW = 500e6      # the lowest frequency a window allows
TUNE_BAND_AT = 0.2e-9   # the band switched on from band 0 (the operating point's band)


def tune_deck(name, band, codes, f):
    """The ring's tuning on one band in one transient (the supply bench): fine codes[0] from
    the start (the ring kicked as in ring_deck, its operating point at band 0, the band from
    TUNE_BAND_AT), codes[1] from T1, codes[2] from T2, each held
    TUNE_SETTLE before a window of TUNE_WIN at its end. Each window j: its first, second and
    last rise of the differential ring node (ta_j, tc_j, tb_j; whole periods from ta_j to tb_j)
    and the ring's current and rail voltage averaged over them (ir_j, vr_j). The step at T2
    read period by period as ring_mid's tail reads its step (step_k crossings from four
    TUNE_F_LOW periods before it to the end, step_t). Time step 1/(50 f), as push_deck's at its
    frequency f."""
    t1 = TUNE_START + TUNE_WIN
    t2 = t1 + TUNE_SETTLE + TUNE_WIN
    t_end = t2 + TUNE_SETTLE + TUNE_WIN
    wins = [(TUNE_START, t1), (t1 + TUNE_SETTLE, t2), (t2 + TUNE_SETTLE, t_end)]
    fine_pts = [(0.0, codes[0]), (t1, codes[1]), (t2, codes[2])]
    lines = head(name, ["dco.sp"])
    lines += ["vdd vdd 0 {vdd}", RING_CIRCUIT]
    # band 0 in the operating point (it converges there, as in ring_deck; band 15 at fine 1024
    # does not), the band itself from TUNE_BAND_AT
    band_pts = [(0.0, 0), (TUNE_BAND_AT, band)]
    lines += ["vb%d b%d 0 %s" % (i, i, pwl([(t, bits(b, 4)[i]) for t, b in band_pts])) for i in range(4)]
    lines += ["vf%d f%d 0 %s" % (i, i, pwl([(t, bits(c, 12)[i]) for t, c in fine_pts])) for i in range(12)]
    lines += [".tran %.3g %.6g" % (1.0 / (50 * f), t_end), ".control", "run"]
    node = "v(xdco.p0)=v(xdco.p4)"
    for j, (ws, we) in enumerate(wins):
        lines += ["meas tran ta_%d when %s rise=1 from=%.6g to=%.6g" % (j, node, ws, we),
                  "meas tran tc_%d when %s rise=2 from=%.6g to=%.6g" % (j, node, ws, we),
                  "meas tran tb_%d when %s rise=last from=%.6g to=%.6g" % (j, node, ws, we),
                  "meas tran ir_%d avg i(v.xdco.vir) from=$&ta_%d to=$&tb_%d" % (j, j, j),
                  "meas tran vr_%d avg v(xdco.vring) from=$&ta_%d to=$&tb_%d" % (j, j, j)]
        for q in ("ta", "tc", "tb", "ir", "vr"):
            lines.append('echo "M %s_%d = $&%s_%d"' % (q, j, q, j))
        lines += ['echo "M code_%d = %d"' % (j, codes[j]), 'echo "M ws_%d = %.6g"' % (j, ws),
                  'echo "M we_%d = %.6g"' % (j, we)]
    # the step at t2, every rise from four slow periods before it to the last
    t_from = t2 - 4.0 / TUNE_F_LOW
    lines += ["meas tran sl when %s rise=last from=%.6g" % (node, t_from),
              "let k = 1", "let sx = 0",
              "while k <= 100",
              "  meas tran sx when %s rise=$&k from=%.6g" % (node, t_from),
              '  echo "M step_$&k = $&sx"',
              "  if sx >= sl", "    break", "  end",
              "  let k = k + 1", "end",
              'echo "M step_t = %.6g"' % t2, 'echo "M band = %d"' % band,
              'echo "M done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_points(d, name):
    v = read_meas(os.path.join(d, name + ".log"))
    out = {}
    for b in range(16):
        tag = "b%02d" % b
        per, ta, tb, we = (v.get("%s_%s" % (q, tag)) for q in ("per", "ta", "tb", "we"))
        if None in (per, ta, tb, we) or not ta < tb < we:
            sys.exit("decks.py: band %d of %s has no whole period in its window" % (b, name))
        out[b] = 1.0 / per
    return out


def main():
    what, d = sys.argv[1], sys.argv[2]
    os.makedirs(d, exist_ok=True)
    if what == "ring":
        for name, fine in (("ring_lo", 0), ("ring_hi", 4095)):
            open(os.path.join(d, name + ".sp"), "w").write(ring_deck(name, fine))
            print(name)
    elif what == "tail":
        lo, hi = ring_points(d, "ring_lo"), ring_points(d, "ring_hi")
        cands = [b for b in range(16) if lo[b] <= TARGET <= hi[b]]
        if not cands:
            sys.exit("decks.py: no band reaches 600 MHz")
        b6 = min(cands, key=lambda b: abs(math.log(TARGET / math.sqrt(lo[b] * hi[b]))))
        f_mid = math.sqrt(lo[b6] * hi[b6])
        json.dump({"band": b6, "f": f_mid}, open(os.path.join(d, "tail.json"), "w"))
        open(os.path.join(d, "ring_mid.sp"), "w").write(
            ring_deck("ring_mid", 2048, {"band": b6, "f": f_mid}))
        print("ring_mid")
    elif what == "blocks":
        mid = read_meas(os.path.join(d, "ring_mid.log"))
        tail = json.load(open(os.path.join(d, "tail.json")))
        vr = mid.get("vr_b%02d" % tail["band"])
        if vr is None:
            sys.exit("decks.py: ring_mid has no rail voltage at band %d" % tail["band"])
        open(os.path.join(d, "dac.sp"), "w").write(dac_deck(STEP_CODES[0], vr))
        open(os.path.join(d, "bbpd.sp"), "w").write(bbpd_deck())
        open(os.path.join(d, "div.sp"), "w").write(div_deck())
        for name, dv in (("push_n", 0.0), ("push_p", PUSH_DV)):
            open(os.path.join(d, name + ".sp"), "w").write(
                push_deck(name, tail["band"], STEP_CODES[0], vr, tail["f"], dv))
        print("dac\nbbpd\ndiv\npush_n\npush_p")
    else:
        sys.exit("decks.py: unknown step %s" % what)


if __name__ == "__main__":
    main()
