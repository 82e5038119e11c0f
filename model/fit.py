#!/usr/bin/env python3
"""Fit the real-number model's parameters from the model bench's block decks at one corner.

  python3 model/fit.py DIR NOISE_JSON     reads DIR/{ring_lo,ring_hi,ring_mid,dac,bbpd,div,push_n,push_p}.log
                                          (benches/model/decks.py) and the noise JSON, writes
                                          DIR/params.json and DIR/params.txt, and prints the
                                          fitted figures as text lines (no figure: the bench
                                          decides what it prints as 'name = number')
  python3 model/fit.py --txt P.json OUT   writes the model's text parameter file from a
                                          parameter JSON (model/step.py uses it)

Its pieces dac_weights, supply_path, code_step, pushing and noise_params (below) are the supply
bench's fit as well (benches/supply/supply.py).

params.json holds every key of the text file (mudlark_model_pkg's load() reads it), each from
a named deck; 'source' says which. The keys (SI units):
  vdd_nom                     the corner's supply
  bias_i0, bias_ready         iref's settled value (a scale: the DAC follows iref / bias_i0) and
                              the ready time of bias_gen + dco_dac (dac deck, fast = 1)
  dac_i0, dac_i1              ring current at fine 0 and 4095 (mean over the bands, ring decks)
  dac_w[12]                   share of (dac_i1 - dac_i0) added by each bit (dac deck, held rail)
  dac_tau                     code-step time constant on the running ring (10-90 % / ln 9)
  dac_fast_step               relative current step when fast opens (dac deck)
  dac_settle, dac_settle_tau  the relative change that follows over tens of microseconds, once
                              settled, and its time constant (dac deck: settle_fit)
  dac_y0, dac_yinf, dac_ytau  supply path of the DAC current: (dI/I)/dV static, and the
                              one-pole fit through the .ac point at 1 MHz (fast = 0)
  ring[b][j] = (I, f)         band b at fine 0, 2048, 4095 (ring decks)
  ring_push                   the ring's own pushing (push_n/push_p's static read less the DAC's share)
  ring_start                  dco_dac en to the ring running: the row dco_start's limit, 250 ns
                              (the sequencer's DCO state is 320 ns; not measured here)
  tap_err[8]                  each restored tap's edge against t0 + k T/8 (ring_mid, 600 MHz band)
  div_fb_delay, div_first_rises, div_first_hops, div_first_m, div_first_n
                              fb after its launching mux_out rise; the release's first fb rise in
                              mux_out rises and pointer hops (div deck), measured at (m, n) =
                              (div_first_m, div_first_n), the deck's own (its div_m, div_n
                              lines; 23, 7): the model moves them with the
                              setting (the cell counts its release as a period boundary)
  ptr_delay                   the select flop's delay after its tap falls: an estimate, 50 ps; it
                              moves no edge (the select lands inside its 3T/8 window either way)
  bbpd_offset, bbpd_window    fb - ref where the decision flips, and the bisection's last
                              bracket, an upper bound of the metastable window (bbpd deck)
  ob_sync                     oe's synchroniser depth in out_buf (two flops, from the cell)
  noise_f0, noise_white, noise_flicker, ref_floor_dbc
                              the noise JSON summed over its sources (every figure an estimate)
"""
import json
import math
import os
import re
import sys

STEP_CODES = (2048, 2560)


def die(msg):
    print("fit.py: " + msg, file=sys.stderr)
    sys.exit(1)


def parse_meas(path):
    """The figure lines of a deck's log: {name: value}, None for a value that does not parse.
    A figure line is "M name = value" (the decks' echo). ngspice's own text may be cut by a note
    on the other stream ("... and TNO" / "M = 27.000000"): a line with no name is that, not a
    figure.  The model bench's decks (benches/model/decks.py) and the loop bench's bbpd run
    (benches/loop/loop.py) read their logs with it too."""
    vals = {}
    for line in open(path, errors="replace"):
        m = re.match(r"^M ([A-Za-z_]\w*) = (.*)$", line)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2).split()[0])
            except (ValueError, IndexError):
                vals[m.group(1)] = None
    return vals


def read_meas(path):
    if not os.path.exists(path):
        die("no log %s" % path)
    vals = parse_meas(path)
    if vals.get("done") != 1.0:
        die("%s did not run to its end" % path)
    return vals


def need(vals, key, where):
    v = vals.get(key)
    if v is None or not math.isfinite(v):
        die("measure %s of %s failed" % (key, where))
    return v


def ring_points(d, name):
    v = read_meas(os.path.join(d, name + ".log"))
    out = {}
    for b in range(16):
        tag = "b%02d" % b
        if name == "ring_mid" and ("ta_" + tag) not in v:
            continue                    # ring_mid holds the three bands about 600 MHz
        ta, tb, we = (need(v, "%s_%s" % (q, tag), name) for q in ("ta", "tb", "we"))
        if not ta < tb < we:
            die("band %d of %s: no whole period in its window" % (b, name))
        out[b] = {"f": 1.0 / need(v, "per_" + tag, name), "i": need(v, "ir_" + tag, name),
                  "vr": need(v, "vr_" + tag, name)}
    return out, v


def parabola_slope(pts, i):
    """d ln f / d ln I at current i of the parabola in ln I through three (I, f) points."""
    x = [math.log(p[0]) for p in pts]
    y = [math.log(p[1]) for p in pts]
    u = math.log(i)
    d0 = y[0] * ((u - x[1]) + (u - x[2])) / ((x[0] - x[1]) * (x[0] - x[2]))
    d1 = y[1] * ((u - x[0]) + (u - x[2])) / ((x[1] - x[0]) * (x[1] - x[2]))
    d2 = y[2] * ((u - x[0]) + (u - x[1])) / ((x[2] - x[0]) * (x[2] - x[1]))
    return d0 + d1 + d2


def parabola(pts, i):
    x = [math.log(p[0]) for p in pts]
    y = [math.log(p[1]) for p in pts]
    u = math.log(i)
    return math.exp(y[0] * (u - x[1]) * (u - x[2]) / ((x[0] - x[1]) * (x[0] - x[2]))
                    + y[1] * (u - x[0]) * (u - x[2]) / ((x[1] - x[0]) * (x[1] - x[2]))
                    + y[2] * (u - x[0]) * (u - x[1]) / ((x[2] - x[0]) * (x[2] - x[1])))


# ---------------------------------------------------------------- pieces (the supply bench,
# benches/supply/supply.py, fits its own decks with them too)
def settle_fit(dv, ipre):
    """The DAC's output after fast opens, as the model's dco_dac takes it:
        i(t) / ipre = (1 + step) (1 + settle (1 - exp(-t / tau))),   t from the opening,
    fitted by least squares to the dac deck's reads (settle_t_K, settle_i_K: means over the
    100 ns before each time): for each tau on a grid (0.1 to 300 us, 1 % apart) the two linear
    terms, then the tau of the least residual. A tau at the grid's top is not resolved by the
    record (the settling would be a slope, its size unknown): refused."""
    ts, rs = [], []
    k = 0
    while "settle_t_%d" % k in dv:
        ts.append(need(dv, "settle_t_%d" % k, "dac"))
        rs.append(need(dv, "settle_i_%d" % k, "dac") / ipre - 1)
        k += 1
    if len(ts) < 6:
        die("dac: %d reads after fast opens, 6 at least expected" % len(ts))
    best = None
    tau = 0.1e-6
    while tau <= 300e-6:
        # r = a + b (1 - exp(-t / tau)): linear least squares in (a, b)
        g = [1 - math.exp(-t / tau) for t in ts]
        n, sg, sgg = len(ts), sum(g), sum(x * x for x in g)
        sr, sgr = sum(rs), sum(x * y for x, y in zip(g, rs))
        det = n * sgg - sg * sg
        if det > 0:
            b = (n * sgr - sg * sr) / det
            a = (sr - b * sg) / n
            sse = sum((a + b * x - y) ** 2 for x, y in zip(g, rs))
            if best is None or sse < best[0]:
                best = (sse, a, b, tau)
        tau *= 1.01
    if best is None:
        die("dac: no fit of the settling after fast opens")
    sse, a, b, tau = best
    if tau > 300e-6 / 1.02:
        die("dac: the settling after fast opens is not resolved by %.0f us of record (tau at the "
            "fit's top, 300 us)" % (ts[-1] * 1e6))
    return {"step": a, "settle": b / (1 + a), "tau": tau, "rms": math.sqrt(sse / len(ts)),
            "n": len(ts), "t_last": ts[-1],
            "how": "least squares of step + settle (1 - exp(-t / tau)), tau on a 1 % grid"}


def dac_weights(dv):
    """The DAC deck's held-rail operating points (fast = 1): each bit's share of the span
    I(4095) - I(0), and the carry DNL (LSB) that additive bits with those weights would give at
    each carry 2^k - 1 -> 2^k."""
    i0 = need(dv, "i_c0", "dac")
    i1 = need(dv, "i_c4095", "dac")
    w = [(need(dv, "i_b%d" % k, "dac") - i0) / (i1 - i0) for k in range(12)]
    # an operating point that fell to the transient op took the sources' t = 0 values (en low:
    # the DAC off, its rail pulled down, the current the other way): a reading of the other sign
    # than the full scale's, or a bit that does not add, is no reading (failure notes: code 1024
    # at tt, commit 0224d5d)
    for k in ["c0"] + ["b%d" % k for k in range(12)]:
        if not need(dv, "i_" + k, "dac") * i1 > 0:
            die("dac: the operating point at %s gave %.4g A against %.4g A at 4095: not a reading"
                % (k, need(dv, "i_" + k, "dac"), i1))
    if not (abs(i1) > abs(i0) and min(w) > 0):
        die("dac: a bit weight is not positive (%s): an operating point is not a reading"
            % ", ".join("%.4g" % x for x in w))
    lsb = (i1 - i0) / 4095
    dnl = []
    for k in range(1, 12):
        step = sum(w[:k]) * (i1 - i0)            # I(2^k - 1) - I(0), bits additive
        dnl.append((need(dv, "i_b%d" % k, "dac") - i0 - step) / lsb - 1)
    return w, dnl


def supply_path(dv):
    """The DAC's supply admittance (dI/I per volt of VDD) from the dac deck's .ac at 1 Hz and
    1 MHz (fast = 0): y0 (static), y1 (complex, at 1 MHz) and the model's one-pole form
    (yinf, ytau) through both points; where no real pole fits, the 1 MHz magnitude as a flat
    gain (y0 = yinf = |y1|, conservative at 1 MHz)."""
    idc = need(dv, "ac_idc", "dac")
    y0 = need(dv, "y0r", "dac") / idc
    y1 = complex(need(dv, "y1r", "dac"), need(dv, "y1i", "dac")) / idc
    w = 2 * math.pi * 1e6
    tau = (y1.real - y0) / (w * y1.imag) if y1.imag != 0 else float("nan")
    if math.isfinite(tau) and tau > 0:
        yinf = y1.real + y1.imag / (w * tau)
        source = "dac .ac: one pole through the 1 Hz and 1 MHz points, exact at both"
    else:
        # no real one-pole fit: a pure gain of the tone's magnitude (conservative at 1 MHz)
        tau, yinf = 1e-12, abs(y1)
        y0 = abs(y1)
        source = "dac .ac: no one-pole fit; the 1 MHz magnitude as a flat gain"
    return {"y0": y0, "y1": y1, "yinf": yinf, "ytau": tau, "idc": idc, "source": source}


def code_step(mv, name):
    """A code step on the running ring (its "step_k" crossings and "step_t"): the time constant
    (10-90 %) / ln 9 of the period-by-period frequency, and the mean frequencies before (the
    last three periods) and after (the record's last four)."""
    cr = []
    k = 1
    while ("step_%d" % k) in mv:
        v = mv["step_%d" % k]
        if v is None or not math.isfinite(v):
            die("%s: step crossing %d failed" % (name, k))
        cr.append(v)
        k += 1
    ts = need(mv, "step_t", name)
    pts = [(0.5 * (a + b), 1.0 / (b - a)) for a, b in zip(cr, cr[1:])]
    before = [f for t, f in pts if t < ts][-3:]
    after = [f for t, f in pts][-4:]
    if len(before) < 3 or len(after) < 4:
        die("%s: too few periods about the code step" % name)
    f0, f1 = sum(before) / 3, sum(after) / 4
    seg = [(t, f) for t, f in pts if t > ts - 2.0 / f0]

    def cross(level, last):
        hit = None
        for (ta, fa), (tb, fb) in zip(seg, seg[1:]):
            if (fa - level) * (fb - level) <= 0 and fa != fb:
                hit = ta + (level - fa) * (tb - ta) / (fb - fa)
                if not last:
                    return hit
        return hit
    t10, t90 = cross(f0 + 0.1 * (f1 - f0), False), cross(f0 + 0.9 * (f1 - f0), True)
    if t10 is None or t90 is None or t90 <= t10:
        die("%s: no 10-90 %% time read about the code step" % name)
    return (t90 - t10) / math.log(9), f0, f1


def pushing(d, slope, y0, y1, vdd):
    """Static pushing from the push_n and push_p decks (operating points at VDD and
    VDD (1 + dv), two windows of four periods each; the second window is the figure), in %/%;
    the DAC's share slope * y0 * VDD (slope = d ln f / d ln I of the ring at that band and
    current, y0 the DAC's static supply admittance), the ring's own pushing the rest, and the
    pushing with the 1 MHz tone |ring + slope * y1 * VDD| (y1 the DAC's admittance at 1 MHz)."""
    fw = {}
    for name in ("push_n", "push_p"):
        v = read_meas(os.path.join(d, name + ".log"))
        a, b, c = (need(v, "w" + q, name) for q in "abc")
        fw[name] = (4 / (b - a), 4 / (c - b), need(v, "dv", name))
    ddv = fw["push_p"][2] - fw["push_n"][2]
    total = (fw["push_p"][1] / fw["push_n"][1] - 1) / (ddv * 100) * 100
    total_w1 = (fw["push_p"][0] / fw["push_n"][0] - 1) / ddv
    dac_share = slope * y0 * vdd
    ring = total - dac_share
    return {"static": total, "static_w1": total_w1, "dac_share": dac_share, "ring": ring,
            "tone": abs(ring + slope * y1 * vdd), "f_n": fw["push_n"][1]}


def noise_params(noise_path):
    """The model's noise keys from a noise JSON (model/noise_budget.py's, or the hand-written
    estimate): every source but the reference summed; and a source line."""
    nz = json.load(open(noise_path))
    srcs = nz["sources"]
    p = {"noise_f0": float(nz["f0_hz"]),
         "noise_white": sum(float(s.get("white_hz2_per_hz", 0.0)) for k, s in srcs.items() if k != "reference"),
         "noise_flicker": sum(float(s.get("flicker_hz2", 0.0)) for k, s in srcs.items() if k != "reference"),
         "ref_floor_dbc": float(srcs["reference"]["phase_floor_dbc_hz"])}
    return p, "%s (estimate: %s)" % (noise_path, nz.get("estimate"))


def fit(d, noise_path):
    p, src, notes = {}, {}, []
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    p["vdd_nom"] = vdd
    src["vdd_nom"] = "the corner"
    lo, _ = ring_points(d, "ring_lo")
    hi, _ = ring_points(d, "ring_hi")
    mid, mv = ring_points(d, "ring_mid")
    tail = json.load(open(os.path.join(d, "tail.json")))
    b6 = tail["band"]
    if b6 not in mid:
        die("ring_mid has no window at band %d" % b6)
    # bands that ring_mid did not run: their fine-2048 point from ring_lo/ring_hi with band b6's
    # current share and its bow off the straight line in ln I (the fine DAC and the ring's
    # current law are the same in every band; only the loads differ)
    r_i = (mid[b6]["i"] - lo[b6]["i"]) / (hi[b6]["i"] - lo[b6]["i"])

    def loglin(b, i):
        x0, x1 = math.log(lo[b]["i"]), math.log(hi[b]["i"])
        y0, y1 = math.log(lo[b]["f"]), math.log(hi[b]["f"])
        return y0 + (y1 - y0) * (math.log(i) - x0) / (x1 - x0)
    bow = math.log(mid[b6]["f"]) - loglin(b6, mid[b6]["i"])
    for b in range(16):
        if b in mid:
            if b != b6:
                notes.append("ring: band %d's fine-2048 point %.4f %% off band %d's bow" % (
                    b, (math.log(mid[b]["f"]) - loglin(b, mid[b]["i"]) - bow) * 100, b6))
            continue
        i_m = lo[b]["i"] + r_i * (hi[b]["i"] - lo[b]["i"])
        mid[b] = {"i": i_m, "f": math.exp(loglin(b, i_m) + bow), "vr": None}
    p["ring"] = [[[lo[b]["i"], lo[b]["f"]], [mid[b]["i"], mid[b]["f"]], [hi[b]["i"], hi[b]["f"]]]
                 for b in range(16)]
    src["ring"] = ("ring_lo, ring_hi; fine 2048 from ring_mid at bands %d-%d, elsewhere band %d's "
                   "bow off the straight line in ln I" % (min(b for b in mid if mid[b]["vr"] is not None),
                                                          max(b for b in mid if mid[b]["vr"] is not None), b6))
    for b in range(16):
        if not lo[b]["i"] < mid[b]["i"] < hi[b]["i"] or not lo[b]["f"] < mid[b]["f"] < hi[b]["f"]:
            die("band %d: the ring's current or frequency is not monotonic over fine 0/2048/4095" % b)
    p["dac_i0"] = sum(lo[b]["i"] for b in range(16)) / 16
    p["dac_i1"] = sum(hi[b]["i"] for b in range(16)) / 16
    src["dac_i0"] = src["dac_i1"] = "ring_lo, ring_hi (mean over the bands)"

    # DAC on a held rail
    dv = read_meas(os.path.join(d, "dac.log"))
    p["dac_w"], dnl = dac_weights(dv)
    src["dac_w"] = "dac (operating points at codes 0, 2^k, 4095, fast = 1)"
    notes.append("dac: carry DNL from the additive bit weights, worst %.2f LSB (an estimate of "
                 "the model's steps, not the row dac_monotonic)" % min(dnl))
    iop = need(dv, "iop", "dac")
    tready = need(dv, "tready", "dac")
    ipre = need(dv, "ipre", "dac")
    if abs(ipre / iop - 1) > 1e-3:
        die("dac: the output was not within 0.1 %% of its operating point by 0.995 us (%.3f %%)"
            % ((ipre / iop - 1) * 100))
    p["bias_ready"] = tready - 5e-9
    p["bias_i0"] = 20e-6
    src["bias_ready"] = "dac (en at 5 ns, fast = 1, code 2048: the last time 0.1 % or more off)"
    src["bias_i0"] = "the architecture's 20 uA: a scale only"
    st = settle_fit(dv, ipre)
    p["dac_fast_step"], p["dac_settle"], p["dac_settle_tau"] = st["step"], st["settle"], st["tau"]
    src["dac_fast_step"] = src["dac_settle"] = src["dac_settle_tau"] = (
        "dac (fast falls at 1.0 us, %d reads to %.0f us after it): %s" % (st["n"], st["t_last"] * 1e6, st["how"]))
    notes.append("dac: after fast opens, step %.4f %%, then %.4f %% more with tau %.2f us (fit rms %.4f %% "
                 "over %d reads to %.0f us)" % (st["step"] * 100, st["settle"] * 100, st["tau"] * 1e6,
                                                st["rms"] * 100, st["n"], st["t_last"] * 1e6))
    sp = supply_path(dv)
    y0, y1 = sp["y0"], sp["y1"]
    p["dac_y0"], p["dac_yinf"], p["dac_ytau"] = sp["y0"], sp["yinf"], sp["ytau"]
    src["dac_ytau"] = sp["source"]
    src["dac_y0"] = src["dac_yinf"] = src["dac_ytau"]

    # running-ring code step (ring_mid's tail at band b6)
    p["dac_tau"], f0, f1 = code_step(mv, "ring_mid")
    src["dac_tau"] = "ring_mid: code %d -> %d at band %d on the running ring, (10-90 %%) / ln 9" % (
        STEP_CODES[0], STEP_CODES[1], b6)
    # the step's size against the parabola's prediction (a check that the read saw the step)
    x_step = sum(p["dac_w"][kk] for kk in range(12) if (STEP_CODES[1] >> kk) & 1)
    i_after = p["dac_i0"] + (p["dac_i1"] - p["dac_i0"]) * x_step
    notes.append("ring_mid: code step read %.3f %% against %.3f %% from the fitted tuning (the step "
                 "runs at +1 %% supply)" % ((f1 / f0 - 1) * 100,
                                         (parabola(p["ring"][b6], i_after) / mid[b6]["f"] - 1) * 100))

    # static pushing at band b6, code 2048 (push_n, push_p: operating points at each supply);
    # the DAC's share from its settled .ac admittance y0, the rest is the ring's own
    s6 = parabola_slope(p["ring"][b6], mid[b6]["i"])
    pu = pushing(d, s6, y0, y1, vdd)
    total, tone = pu["static"], pu["tone"]
    p["ring_push"] = pu["ring"]
    src["ring_push"] = ("push_n, push_p: static pushing at band %d, code 2048 (operating points at "
                        "VDD and VDD + 1 %%), less the DAC's share s * y0 * VDD" % b6)
    notes.append("pushing at band %d code 2048: static %.4f %%/%% (first window %.4f), DAC share "
                 "%.4f, ring %.4f, with the 1 MHz tone %.4f %%/%%" % (b6, total, pu["static_w1"], pu["dac_share"],
                                                                  p["ring_push"], tone))
    p["ring_start"] = 250e-9
    src["ring_start"] = "the row dco_start's limit (not measured by this bench)"

    # taps
    taps = [need(mv, "tap%d" % k, "ring_mid") for k in range(9)]
    per = taps[8] - taps[0]
    p["tap_err"] = [taps[k] - (taps[0] + k * per / 8) for k in range(8)]
    src["tap_err"] = "ring_mid: restored taps at band %d, fine 2048 (no mismatch)" % b6

    # divider
    dd = read_meas(os.path.join(d, "div.log"))
    T = need(dd, "period", "div")
    e1 = need(dd, "e1", "div")
    mx0 = need(dd, "mx0", "div")              # mux_out's rise on the release's first t0 rise
    mx1 = need(dd, "mx1", "div")              # mux_out's rise that launched fb's first rise
    fb1 = need(dd, "fb1", "div")
    taps_first = int(round((mx1 - mx0) / (T / 8)))
    # the model's mux_out has no delay: fb follows the tap edge by the selector's delay and the
    # counter's own
    p["div_fb_delay"] = fb1 - mx1 + (mx0 - e1)
    p["div_first_rises"] = taps_first // 8 + 1
    p["div_first_hops"] = taps_first % 8
    dm, dn = need(dd, "div_m", "div"), need(dd, "div_n", "div")   # the div deck's own setting
    if dm != int(dm) or dn != int(dn):
        die("div: the deck's (m, n) = (%g, %g) is not a whole pair" % (dm, dn))
    p["div_first_m"], p["div_first_n"] = int(dm), int(dn)
    src["div_fb_delay"] = src["div_first_rises"] = src["div_first_hops"] = \
        src["div_first_m"] = src["div_first_n"] = \
        "div: (%d, %d) at 600 MHz, rst_n released 100 ps before a rise of t0" % (int(dm), int(dn))
    notes.append("divider: first fb rise %.3f ns after the release, its launching mux_out edge %d "
                 "taps after the release's first t0 rise (one period N T: %.3f ns, %d taps); fb "
                 "%.0f ps after the tap edge" % ((fb1 - (e1 - 100e-12)) * 1e9, taps_first,
                                                 (dm + dn / 8.0) * T * 1e9, int(8 * dm + dn),
                                                 p["div_fb_delay"] * 1e12))
    if abs((mx1 - mx0) / (T / 8) - taps_first) > 0.2:
        die("div: the first fb's launching edge lies %.2f taps after the release's first, off the tap grid"
            % ((mx1 - mx0) / (T / 8)))
    p["ptr_delay"] = 50e-12
    src["ptr_delay"] = "an estimate (moves no edge)"

    # BBPD
    bb = read_meas(os.path.join(d, "bbpd.log"))
    if need(bb, "early_lo", "bbpd") < 0.6 or need(bb, "early_hi", "bbpd") > 0.6:
        die("bbpd: the decision does not read early for fb 20 ps before ref and late 20 ps after")
    tl, th = need(bb, "thr_lo", "bbpd"), need(bb, "thr_hi", "bbpd")
    p["bbpd_offset"] = 0.5 * (tl + th)
    p["bbpd_window"] = th - tl
    src["bbpd_offset"] = src["bbpd_window"] = "bbpd: bisection on ideal 40 ps edges, 16 steps"
    p["ob_sync"] = 2
    src["ob_sync"] = "out_buf's two synchroniser flops"

    # noise
    nz, nsrc = noise_params(noise_path)
    p.update(nz)
    for k in nz:
        src[k] = nsrc
    kd = (hi[b6]["f"] - lo[b6]["f"]) / 4095
    p["_figures"] = {"band_600": b6, "kdco_hz_per_lsb": kd, "pushing_static": total,
                     "pushing_tone": tone, "dac_carry_dnl_min_lsb": min(dnl)}
    p["_source"] = src
    return p, notes


def write_txt(p, out):
    lines = ["# model parameters, written by model/fit.py (generated; do not edit)"]
    for k, v in p.items():
        if k.startswith("_"):
            continue
        if k == "ring":
            for b in range(16):
                for j in range(3):
                    lines.append("ring %d %d %.9g %.9g" % (b, j, v[b][j][0], v[b][j][1]))
        elif isinstance(v, list):
            for i, x in enumerate(v):
                lines.append("%s %d %.9g" % (k, i, x))
        elif isinstance(v, int):
            lines.append("%s %d" % (k, v))
        else:
            lines.append("%s %.9g" % (k, v))
    lines.append("end")
    # the package reads words: comments are not allowed in the file itself
    with open(out, "w") as fh:
        fh.write("\n".join(lines[1:]) + "\n")


def main():
    if sys.argv[1] == "--txt":
        write_txt(json.load(open(sys.argv[2])), sys.argv[3])
        return
    d, noise = sys.argv[1], sys.argv[2]
    p, notes = fit(d, noise)
    json.dump(p, open(os.path.join(d, "params.json"), "w"), indent=1)
    write_txt(p, os.path.join(d, "params.txt"))
    for n in notes:
        assert " = " not in n
        print("fit: " + n)


if __name__ == "__main__":
    main()
