#!/usr/bin/env python3
"""dco bench helper, called by benches/dco/run.sh.

  dcobench.py wave1     write the range, start and (if present) dac decks into $SIGNOFF_DIR
  dcobench.py wave2     from the range results, write the static-pushing and tone decks
  dcobench.py figures   read every log and print the figures as "name = number"

Each deck is built from parts in benches/dco/: a title, the sign-off header and cell netlists,
spice/dco.sp, the case's .param line, the bench circuit (circuit.sp, except for tone.sp and
dac.sp, which carry their own), and the sub-deck body with its @STIMULUS@, @MEASURES@ and @NAME@
filled in (each alone on its line). A sub-deck reports raw measures as "M name = value"; dac.sp prints its own figures.
Any missing or non-numeric measure makes 'figures' exit non-zero: no figure is ever printed from
a failed measure.
"""
import json
import math
import os
import re
import sys

HERE = os.path.join("benches", "dco")
RUN = os.environ.get("SIGNOFF_DIR", "")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))

# Tuning-curve estimate used only to size the measuring windows and time steps: band b at fine 0
# runs near 290 * 1.059^b MHz at tt; slow runs about 12% lower. Windows allow 1/0.8 of the
# estimated period, and a measure that falls outside its window fails the bench.
def f_est_mhz(band):
    return 290.0 * 1.059 ** band


def t_max(band):
    return 1e-6 / (0.8 * f_est_mhz(band))


FINES = (0, 2048, 4095)
TEN = 1e-9          # DAC en rises
TRUN = 6e-9         # ring start (kicked by an initial condition) before a pushing window
TRUN_R = 80e-9      # range decks: the DAC leaves its operating point with a tau near 35 ns
TSET = 1e-9         # settling after a code step (the DAC switches straight into vring)
START_CODES = {"start_lo": (0, 0), "start_hi": (15, 4095)}
T_START = 270e-9    # start decks run 20 ns past the 250 ns limit: four whole periods at band 0
TARGETS = (400.0, 500.0, 600.0)
PUSH_STEPS = (("n", 0.0), ("p", 0.01), ("m", -0.01))
DAC_FIGURES = ("dac_step_tau_ns", "rout_kohm", "ready_ns", "fast_step_pct", "i_base_ua",
               "i_lsb_na", "dnl_msb_lsb")


def die(msg):
    print("dco bench: " + msg, file=sys.stderr)
    sys.exit(1)


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def pwl(points):
    """points: [(t, level 0/1)] with the level held until the next point; 50 ps edges."""
    out = ["0", "{%d*vdd}" % points[0][1]]
    for (t, lv), (t_next, lv_next) in zip(points, points[1:]):
        if lv_next != lv:
            out += ["%.6g" % t_next, "{%d*vdd}" % lv, "%.6g" % (t_next + 50e-12), "{%d*vdd}" % lv_next]
    return "pwl(" + " ".join(out) + ")"


def const_code_sources(band, fine):
    lines = []
    for i, b in enumerate(bits(band, 4)):
        lines.append("vb%d b%d 0 {%d*vdd}" % (i, i, b))
    for i, b in enumerate(bits(fine, 12)):
        lines.append("vf%d f%d 0 {%d*vdd}" % (i, i, b))
    return "\n".join(lines)


def build(name, part, params, subs, circuit=True):
    root = os.getcwd()
    text = ["* dco bench sub-deck %s, built by benches/dco/run.sh from %s" % (name, part),
            ".include %s" % os.environ["SIGNOFF_HEADER"],
            ".include %s" % os.environ["SIGNOFF_NETLIST"],
            ".include %s" % os.path.join(root, "spice", "dco.sp")]
    if params:
        text.append(".param " + " ".join("%s=%s" % kv for kv in params.items()))
    if circuit:
        text.append(open(os.path.join(HERE, "circuit.sp")).read())
    body = open(os.path.join(HERE, part)).read()
    subs = dict(subs)
    subs.setdefault("NAME", name)
    for k, v in subs.items():
        # a placeholder stands alone on its line (@NAME@ may also sit inside a line)
        body = re.sub(r"^@%s@$" % k, lambda m: v, body, flags=re.M)
        body = body.replace("@%s@" % k, v) if k == "NAME" else body
    if re.search(r"^@\w+@$", body, flags=re.M):
        die("unfilled placeholder in %s" % part)
    text.append(body)
    text.append(".end")
    with open(os.path.join(RUN, name + ".sp"), "w") as fh:
        fh.write("\n".join(text) + "\n")
    return name


def range_deck(fine):
    """One deck at one fine code: bands 0 to 15 in turn, a window for each. The fine code
    stays put, since the DAC answers a code step with a tail of tens of ns on the running ring;
    a band step leaves the DAC alone (vring depends on the current, not on the band)."""
    t = TRUN_R
    windows = []
    for b in range(16):
        length = TSET + 2.0 * t_max(b) + 0.3e-9
        windows.append((t, t + length, b, fine))
        t += length
    tstop = t
    stim = []
    for i in range(4):
        stim.append("vb%d b%d 0 %s" % (i, i, pwl([(w[0] if k else 0.0, bits(w[2], 4)[i])
                                                    for k, w in enumerate(windows)])))
    for i, v in enumerate(bits(fine, 12)):
        stim.append("vf%d f%d 0 {%d*vdd}" % (i, i, v))
    meas = []
    for k, (ws, we, b, fine) in enumerate(windows):
        tag = "b%02d_%d" % (b, fine)
        meas += ["meas tran ta_%s when v(xdco.p0)=v(xdco.p4) rise=1 from=%.6g" % (tag, ws + TSET),
                 "meas tran tb_%s when v(xdco.p0)=v(xdco.p4) rise=2 from=%.6g" % (tag, ws + TSET),
                 "meas tran vr_%s avg v(xdco.vring) from=$&ta_%s to=$&tb_%s" % (tag, tag, tag),
                 "meas tran ir_%s avg i(v.xdco.vir) from=$&ta_%s to=$&tb_%s" % (tag, tag, tag),
                 # echo prints six digits: the period as a difference, to 0.01 ps
                 "let per_%s = tb_%s - ta_%s" % (tag, tag, tag)]
        for q in ("ta", "tb", "per", "vr", "ir"):
            meas.append('echo "M %s_%s = $&%s_%s"' % (q, tag, q, tag))
        meas.append('echo "M we_%s = %.6g"' % (tag, we))
    params = {"tstep": "%.3g" % (1.0 / (40 * f_est_mhz(15) * 1.25e6)), "tstop": "%.6g" % tstop}
    return build("range_f%d" % fine, "range.sp", params,
                 {"STIMULUS": "\n".join(stim), "MEASURES": "\n".join(meas)})


def start_deck(name, band, fine, tstop):
    fmax = f_est_mhz(band) * (1.25 if fine else 1.0) * 1.25e6
    params = {"ten": "%.4g" % TEN, "tstep": "%.3g" % (1.0 / (50 * fmax)), "tstop": "%.4g" % tstop}
    return build(name, "start.sp", params, {"STIMULUS": const_code_sources(band, fine)})


def wave1():
    # longest first: four slots take them in this order
    names = [start_deck(name, band, fine, T_START) for name, (band, fine) in START_CODES.items()]
    names += [range_deck(fine) for fine in FINES]
    if os.path.exists(os.path.join(HERE, "dac.sp")):
        names.append(build("dac", "dac.sp", {}, {}, circuit=False))
    print("\n".join(names))


# ---------------------------------------------------------------- reading logs
def read_meas(name):
    path = os.path.join(RUN, name + ".log")
    if not os.path.exists(path):
        die("no log for sub-deck %s" % name)
    vals = {}
    for line in open(path, errors="replace"):
        m = re.match(r"^M (\w+) = (\S*)\s*$", line)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                vals[m.group(1)] = None
    return vals


def need(vals, key, where):
    v = vals.get(key)
    if v is None or not math.isfinite(v):
        die("measure %s of %s failed" % (key, where))
    return v


def range_results():
    """{(band, fine): dict(f=Hz, vr=V, ir=A)}"""
    res = {}
    for fine in FINES:
        name = "range_f%d" % fine
        vals = read_meas(name)
        for b in range(16):
            if True:
                tag = "b%02d_%d" % (b, fine)
                ta = need(vals, "ta_" + tag, name)
                tb = need(vals, "tb_" + tag, name)
                we = need(vals, "we_" + tag, name)
                if not ta < tb < we:
                    die("window %s of %s: t0 crossings %.4g..%.4g s do not fit before %.4g s"
                        % (tag, name, ta, tb, we))
                per = need(vals, "per_" + tag, name)
                if abs(per - (tb - ta)) > 2e-12:
                    die("window %s of %s: period and crossings disagree" % (tag, name))
                res[(b, fine)] = {"f": 1.0 / per,
                                  "vr": need(vals, "vr_" + tag, name),
                                  "ir": need(vals, "ir_" + tag, name)}
    return res


def code_for(res, target_hz):
    """Band whose fine range holds the target nearest its middle, and the fine code there
    (piecewise-linear in the three measured points)."""
    best = None
    for b in range(16):
        f0, fm, f1 = (res[(b, c)]["f"] for c in FINES)
        if f0 <= target_hz <= f1:
            score = abs(math.log(target_hz / fm))
            if best is None or score < best[0]:
                best = (score, b)
    if best is None:   # outside the range: take the nearest end
        b = 0 if target_hz < res[(0, 0)]["f"] else 15
        fine = 0 if b == 0 else 4095
        return b, fine
    b = best[1]
    pts = [(c, res[(b, c)]["f"]) for c in FINES]
    for (c0, fa), (c1, fb) in zip(pts, pts[1:]):
        if fa <= target_hz <= fb:
            fine = int(round(c0 + (c1 - c0) * (target_hz - fa) / (fb - fa)))
            return b, max(0, min(4095, fine))
    return b, 2048


def local_slope(res, band, fine):
    """d ln f / d ln I and the interpolated vring, current at (band, fine)."""
    pts = [(c, res[(band, c)]) for c in FINES]
    (c0, p0), (c1, p1) = (pts[0], pts[1]) if fine <= 2048 else (pts[1], pts[2])
    s = math.log(p1["f"] / p0["f"]) / math.log(p1["ir"] / p0["ir"])
    x = (fine - c0) / float(c1 - c0)
    vr = p0["vr"] + x * (p1["vr"] - p0["vr"])
    ir = p0["ir"] + x * (p1["ir"] - p0["ir"])
    f = p0["f"] + x * (p1["f"] - p0["f"])
    return s, vr, ir, f


def wave2():
    res = range_results()
    codes = {}
    names = []
    for tgt in TARGETS:
        b, fine = code_for(res, tgt * 1e6)
        s, vr, ir, f = local_slope(res, b, fine)
        codes["%d" % tgt] = {"band": b, "fine": fine, "slope": s, "vr": vr, "ir": ir, "f": f}
        period = 1.0 / f
        tw0 = TRUN
        tstop = tw0 + 7.0 * period / 0.85 + 0.3e-9
        for tag, dv in PUSH_STEPS:
            params = {"dv": "%g" % dv, "tw0": "%.6g" % tw0, "tstep": "%.3g" % (period / 50.0),
                      "tstop": "%.6g" % tstop}
            names.append(build("push%d_%s" % (tgt, tag), "push.sp", params,
                               {"STIMULUS": const_code_sources(b, fine)}))
        codes["%d" % tgt]["t_read"] = tw0 + 4.0 * period
        stim = "\n".join("vf%d f%d 0 {%d*vdd}" % (i, i, v) for i, v in enumerate(bits(fine, 12)))
        names.append(build("tone%d" % tgt, "tone.sp", {"vring": "%.5g" % vr},
                           {"STIMULUS": stim}, circuit=False))
    with open(os.path.join(RUN, "codes.json"), "w") as fh:
        json.dump(codes, fh, indent=1)
    print("\n".join(names))


# ---------------------------------------------------------------- start-up
def read_wrdata(path):
    rows = []
    for line in open(path):
        parts = line.split()
        if parts:
            rows.append([float(x) for x in parts])
    if not rows:
        die("empty waveform file %s" % path)
    t = [r[0] for r in rows]
    cols = [[r[2 * k + 1] for r in rows] for k in range(len(rows[0]) // 2)]
    return t, cols


def rising(t, v, level):
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < level <= v[i]:
            out.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def start_time(name):
    """Time from en rising (50%) until all eight taps swing in order, or None.

    "Swing in order": from some rising VDD/2 crossing of a tap onwards, the rising crossings of
    all eight taps follow each other in tap order t_k, t_(k+1), ... (mod 8) up to the end of
    the run, covering at least four whole periods; every tap goes below 10% and above 90% of
    VDD between its own successive rising crossings; every spacing lies within 0.5-1.5 T/8
    (T the mean period of the last four periods). The start is the eighth crossing of the first
    such cycle, measured from en."""
    t, cols = read_wrdata(os.path.join(RUN, name + ".dat"))
    en, taps = cols[0], cols[1:9]
    t_en = rising(t, en, VDD / 2)
    if not t_en:
        die("%s: en never rose" % name)
    t_en = t_en[0]
    ev = sorted((tc, k) for k in range(8) for tc in rising(t, taps[k], VDD / 2))
    if len(ev) < 40:
        return None
    # last four periods set T
    t0s = [tc for tc, k in ev if k == 0]
    if len(t0s) < 5:
        return None
    period = (t0s[-1] - t0s[-5]) / 4.0
    n = len(ev)
    # walk back from the end while the order and the spacing hold
    i = n - 1
    while i > 0:
        (ta, ka), (tb, kb) = ev[i - 1], ev[i]
        if kb != (ka + 1) % 8 or not (0.5 * period / 8 <= tb - ta <= 1.5 * period / 8):
            break
        i -= 1
    if n - i < 33:        # fewer than four whole periods in order at the end of the run
        return None
    # full swing of each tap between its successive rising crossings in the ordered region
    t_first = ev[i][0]
    for k in range(8):
        cr = [tc for tc in rising(t, taps[k], VDD / 2) if tc >= t_first]
        for ca, cb in zip(cr, cr[1:]):
            seg = [v for tt, v in zip(t, taps[k]) if ca <= tt <= cb]
            if not seg or min(seg) > 0.1 * VDD or max(seg) < 0.9 * VDD:
                return None
    return ev[i + 7][0] - t_en


# ---------------------------------------------------------------- figures
def figures():
    out = []
    res = range_results()
    for b in range(16):
        for fine, tag in zip(FINES, ("min", "mid", "max")):
            out.append(("f_b%02d_%s_mhz" % (b, tag), res[(b, fine)]["f"] / 1e6))
    f_min = res[(0, 0)]["f"]
    f_max = res[(15, 4095)]["f"]
    overlaps = [(res[(b, 4095)]["f"] - res[(b + 1, 0)]["f"]) / res[(b + 1, 0)]["f"] * 100
                for b in range(15)]
    steps = [(res[(b + 1, 2048)]["f"] / res[(b, 2048)]["f"] - 1) * 100 for b in range(15)]
    mean_step = sum(steps) / len(steps)
    fine_top = (res[(15, 4095)]["f"] / res[(15, 0)]["f"] - 1) * 100
    out += [("band_step_min_pct", min(steps)), ("band_step_mean_pct", mean_step),
            ("band_step_max_pct", max(steps)),
            ("band_step_spread", max(max(steps) / mean_step, mean_step / min(steps))),
            ("fine_range_top_pct", fine_top),
            ("fine_margin_top_pct", fine_top - max(steps))]
    # gain at the band nearest 600 MHz, mid-code; a parabola through the three equally
    # spaced points has the central difference as its slope at the middle
    b6 = min(range(16), key=lambda b: abs(res[(b, 2048)]["f"] - 600e6))
    kdco = (res[(b6, 4095)]["f"] - res[(b6, 0)]["f"]) / 4095.0
    out += [("kdco_band", b6), ("kdco_mhz_per_lsb", kdco / 1e6),
            ("kdco_ppm_per_lsb", kdco / res[(b6, 2048)]["f"] * 1e6),
            ("vring_v", res[(b6, 2048)]["vr"]), ("i_ring_ma", res[(b6, 2048)]["ir"] * 1e3),
            ("f_kdco_band_mid_mhz", res[(b6, 2048)]["f"] / 1e6)]
    # pushing: static from the transistor runs, tone from the DAC's supply admittance
    codes = json.load(open(os.path.join(RUN, "codes.json")))
    worst_static = 0.0
    worst_tone = 0.0
    for tgt in TARGETS:
        c = codes["%d" % tgt]
        fr = {}
        for tag, dv in PUSH_STEPS:
            name = "push%d_%s" % (tgt, tag)
            v = read_meas(name)
            t1 = need(v, "tc1", name)
            tcs = [t1] + [t1 + need(v, "d%d" % k, name) for k in range(2, 8)]
            # f(t) over six periods, a straight line by least squares, read at t_read
            pts = [(0.5 * (a + b), 1.0 / (b - a)) for a, b in zip(tcs, tcs[1:])]
            n = float(len(pts))
            mt = sum(p[0] for p in pts) / n
            mf = sum(p[1] for p in pts) / n
            slope = (sum((p[0] - mt) * (p[1] - mf) for p in pts)
                     / sum((p[0] - mt) ** 2 for p in pts))
            fr[tag] = mf + slope * (c["t_read"] - mt)
        p_plus = (fr["p"] / fr["n"] - 1) * 100 / 1.0
        p_minus = (fr["m"] / fr["n"] - 1) * 100 / -1.0
        static = max(abs(p_plus), abs(p_minus))
        signed = (fr["p"] - fr["m"]) / fr["n"] * 100 / 2.0
        t = read_meas("tone%d" % tgt)
        idc = need(t, "idc", "tone%d" % tgt)
        y0 = complex(need(t, "y0r", "tone%d" % tgt), need(t, "y0i", "tone%d" % tgt))
        y1 = complex(need(t, "y1r", "tone%d" % tgt), need(t, "y1i", "tone%d" % tgt))
        s = c["slope"]
        dac0 = s * (y0.real * VDD / idc)             # %/% through the DAC, static
        direct = signed - dac0                       # the ring's own share, quasi-static at 1 MHz
        tone = abs(direct + s * (y1 * VDD / idc))
        out += [("push_%d_band" % tgt, c["band"]), ("push_%d_fine" % tgt, c["fine"]),
                ("push_%d_static_pct_per_pct" % tgt, static),
                ("push_%d_tone_pct_per_pct" % tgt, tone),
                ("push_%d_dac_share_pct_per_pct" % tgt, dac0)]
        worst_static = max(worst_static, static)
        worst_tone = max(worst_tone, tone)
    # start-up
    worst_start = 0.0
    for name in START_CODES:
        ts = start_time(name)
        if ts is None:
            die("%s: the ring was not running in order by the end of the run (%.0f ns)"
                % (name, T_START * 1e9))
        out.append(("%s_ns" % name, ts * 1e9))
        worst_start = max(worst_start, ts)
    # the DAC's own figures (dac.sp prints them itself), passed on
    dac_log = os.path.join(RUN, "dac.log")
    if os.path.exists(dac_log):
        text = open(dac_log, errors="replace").read()
        for key in DAC_FIGURES:
            m = re.findall(r"^%s\s*=\s*(\S+)\s*$" % key, text, flags=re.M)
            try:
                out.append((key, float(m[-1])))
            except (IndexError, ValueError):
                die("dac.sp printed no number for %s" % key)
    # the judged rows last, once each
    out += [("f_min_mhz", f_min / 1e6), ("f_max_mhz", f_max / 1e6),
            ("overlap_min_pct", min(overlaps)),
            ("pushing_pct_per_pct", worst_static), ("pushing_tone_pct_per_pct", worst_tone),
            ("start_ns", worst_start * 1e9)]
    for k, v in out:
        print("%s = %.6g" % (k, v))


if __name__ == "__main__":
    if not RUN:
        die("SIGNOFF_DIR is not set")
    {"wave1": wave1, "wave2": wave2, "figures": figures}[sys.argv[1]]()
