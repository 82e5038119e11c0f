#!/usr/bin/env python3
"""dco bench helper, called by benches/dco/run.sh.

  dcobench.py wave1     write the range, start and (if present) dac decks into $SIGNOFF_DIR
  dcobench.py wave1b    write again to 270 ns the start decks whose first run did not decide
  dcobench.py wave2     from the range results, write the static-pushing, tone, DAC linearity and drift
                        decks
  dcobench.py figures   read every log and print the figures as "name = number"

Each deck is built from parts in benches/dco/: a title, the sign-off header and cell netlists,
spice/dco.sp, the case's .param line, the bench circuit (circuit.sp, except for tone.sp, dac.sp and
dnl.sp, which carry their own), and the sub-deck body with its @STIMULUS@, @MEASURES@ and @NAME@
filled in (each alone on its line). A sub-deck reports raw measures as "M name = value"; dac.sp and
dnl.sp print their own figures.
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
# runs near 290 * 1.059^b MHz at tt on the schematic core; slow runs about 12% lower, and an
# extracted ring runs at 0.45 to 0.8 of its bare schematic (kit notes). Windows allow 1/WIN_LOW
# of the estimated period (band 0 at fine 0 down to 189 MHz), and a measure that falls outside
# its window fails the bench.
WIN_LOW = 0.65


def f_est_mhz(band):
    return 290.0 * 1.059 ** band


def t_max(band):
    return 1e-6 / (WIN_LOW * f_est_mhz(band))


FINES = (0, 2048, 4095)
TEN = 1e-9          # DAC en rises
TRUN = 100e-9       # ring start (kicked by an initial condition, rail at its running mean) before
                    # the pushing windows: the off loads' switch nodes start at vring (the operating
                    # point's DC) and settle to their running mean through their keepers in R C =
                    # 11-39 ns and slower; from 5 ns the two windows of the 600 MHz code at slow (band
                    # 15, all loads off) differed by 0.0138 %/% against SETTLE_TOL, from 100 ns by
                    # 0.0030 (the decks of commit 8b2feea, build/run/keeper/trun5 and dco_slow)
TRUN_R = 100e-9     # range decks: the ring starts (kick), the DAC settles on the running rail (its
                    # regulated cascode answers in a few ns) and the off loads' switch nodes settle
                    # (as for TRUN) before the first window, band 15's, where every load is off
TSET = 1e-9         # settling after a code step (the DAC switches straight into vring)
START_CODES = {"start_lo": (0, 0), "start_hi": (15, 4095)}
T_START = 270e-9    # start decks run 20 ns past the 250 ns limit: four whole periods at band 0
T_START_FIRST = 100e-9  # the start decks' first run; a start read in it counts only with
START_PERIODS_FIRST = 16    # this many whole periods in order after it, else the deck runs again
                    # to T_START: the ring started in 11.5-23.5 ns at the three corners (CI of
                    # commit 40532ed, build/run/dco/j2_*) and band 0 runs at 244-284 MHz, so 16
                    # periods end by 90 ns; the first run, about a third of the long one, decides
TARGETS = (400.0, 500.0, 600.0)
# Static pushing at 400, 500 and 600 MHz (with the tone) where the specification judges it, the
# slow corner (row pushing_slow); at the other corners the 600 MHz code only (its three decks, the
# code-step response and the tone): the supply bench reads the supply path at 600 MHz at every
# corner besides. An unnamed corner runs all three.
PUSH_ALL_CORNERS = ("slow",)
NWIN = 4            # whole periods in each of the two pushing windows
SETTLE_TOL = 0.01   # %/%: the two windows' pushing must agree to this, or the read is not settled
STEP_TARGET = 600.0 # the code-step response is read on the ring running at this code
STEP_SMALL = 64     # LSB: the small step (one LSB moves the ring by under 0.1 ps a period; the
                    # response of this linear path has the same shape at 64 LSB)
STEP_PERIODS = 16   # periods after each code step
PUSH_STEPS = (("n", 0.0), ("p", 0.01), ("m", -0.01))
DAC_FIGURES = ("dac_fixed_rail_step_ns", "dac_msb_settle_1pct_ns", "dac_carry_glitch_fc", "rout_kohm",
               "ready_ns", "fast_step_pct", "i_base_ua", "i_lsb_na")
# the linearity deck's figures (benches/dco/dnl.sp prints them); dac_dnl_min_lsb is the row's and is
# printed last, with the other judged figures
DNL_FIGURES = ("dac_dnl_points", "dac_dnl_vring_v", "dac_dnl_lsb_na", "dac_dnl_carry_min_lsb",
               "dac_dnl_segment_min_lsb", "dac_dnl_top_carry_min_lsb", "dac_dnl_max_lsb",
               "dac_dnl_worst_code")
DNL_TARGET = 600.0  # MHz: the linearity deck holds the rail at the running rail of this code
DRIFT_TARGET = 600.0  # MHz: the drift deck runs the ring at this code on a steady supply
DRIFT_T1 = 0.4e-6   # its first read starts here: an off load's switch node starts at vring (the
                    # operating point's DC) and settles to its running mean through its keeper,
                    # within 1 mV by 0.4 us at slow (one load alone, tests/cases/keeper_plate.sp)
DRIFT_GAP = 1.0e-6  # and its second this much later (the specification's reads at least 1 us apart)
DRIFT_NWIN = 32     # whole periods a read: 53 ns at 600 MHz, so 1 ppm is 53 fs of the read's length
DRIFT_CTAP = 21.6e-15  # the eight tap buffers' load a ring node in the drift deck: the capacitance
                    # that gives the period the deck reads with the buffers, from the same current at
                    # slow (benches/dco/drift.sp says how it was found)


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


RANGE_ICS = ".ic v(xdco.p0)=0 v(xdco.p4)=0.6"
# the current kick out of p0 (the loop bench's): 300 uA for 40 ps at 5 ps, from the ring's balance
# point; the range, pushing and drift decks share it
KICK_SOURCE = "ikick %s 0 pulse(0 300u 5p 5p 5p 40p 1)"   # % the node p0's name in the deck
KICK_LINE = KICK_SOURCE % "xdco.p0"
KICK_NOTE = "* the current kick (the operating point with the taps' initial condition failed)"
RANGE_KICK = "\n".join((KICK_NOTE, KICK_LINE))


def range_deck(fine):
    """The range deck at one fine code, and beside it the same deck with the current kick in place of
    the taps' initial condition (run by benches/dco/rundeck.py where that operating point falls to
    source stepping: with the keepers, range_f4095 at tt and range_f0 with the slow corner's
    transistors and best-case passives did in hand runs), its windows KICK_WAIT
    later."""
    name = "range_f%d" % fine
    build(name + ".kick", "range.sp", *range_parts(fine, TRUN_R + KICK_WAIT, RANGE_KICK))
    return build(name, "range.sp", *range_parts(fine, TRUN_R, RANGE_ICS))


def range_parts(fine, t, ics):
    """One deck at one fine code: bands 15 down to 0 in turn, a window for each. The fine code
    stays put, since the DAC answers a code step with a tail of tens of ns on the running ring;
    a band step leaves the DAC alone (vring depends on the current, not on the band). Downwards,
    each step switches one load on (its switch settles in about 10 ps), and no load is switched
    off in the deck: an off load's switch node is held by its keeper at R C = 11-39 ns, which a
    window 1 ns after the step would read half-settled."""
    windows = []
    for b in reversed(range(16)):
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
    return params, {"STIMULUS": "\n".join(stim), "MEASURES": "\n".join(meas), "ICS": ics}


def start_deck(name, band, fine, tstop):
    fmax = f_est_mhz(band) * (1.25 if fine else 1.0) * 1.25e6
    params = {"ten": "%.4g" % TEN, "tstep": "%.3g" % (1.0 / (50 * fmax)), "tstop": "%.4g" % tstop}
    return build(name, "start.sp", params, {"STIMULUS": const_code_sources(band, fine)})


def push_targets():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner in PUSH_ALL_CORNERS or corner not in ("tt", "fast"):
        return TARGETS
    return (STEP_TARGET,)


def wave1():
    # longest first: four slots take them in this order
    names = [start_deck(name, band, fine, T_START_FIRST) for name, (band, fine) in START_CODES.items()]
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


def ics_line(vr):
    """Initial conditions of a pushing deck: the kick on one tap pair, and the ring's rail at its
    running mean at that code (from the range decks), so the reads start settled."""
    return ".ic v(xdco.p0)=0 v(xdco.p4)=0.6 v(xdco.vring)=%.5g" % vr


KICK_WAIT = 15e-9   # the current kick's ring needs about 20 ns to settle (the loop bench reads from
                    # 20 ns after it): at TRUN alone its first window read push500_p at tt 0.063 %/%
                    # off its second, and the settle check refused it


def kick_ics_lines(vr):
    """The current kick in place of the taps' initial condition (benches/dco/rundeck.py runs it where
    that operating point fails): the rail at its running mean as in ics_line, the ring at its balance
    point, which the operating point finds, and 300 uA for 40 ps out of p0 at 5 ps to start it (the
    loop bench's current kick; the first full swing about 2 ns later at tt, inside TRUN)."""
    return "\n".join((KICK_NOTE, ".ic v(xdco.vring)=%.5g" % vr, KICK_LINE))


def step_codes(fine):
    """Fine codes of the step deck: the code itself, +64 LSB, then bit 11 toggled."""
    small = min(fine + STEP_SMALL, 4095)
    return fine, small, small ^ 2048


def dnl_transitions():
    """(a, b, kind) of every judged code step: kind 0 a binary carry 2^k - 1 -> 2^k (k = 0..7), kind 1 a
    segment boundary 256 j - 1 -> 256 j (j = 1..15, the carries of bits 8..11), kind 2 a binary carry on
    top of the 15 segments, 3840 + 2^k - 1 -> 3840 + 2^k."""
    out = [(2 ** k - 1, 2 ** k, 0) for k in range(8)]
    out += [(256 * j - 1, 256 * j, 1) for j in range(1, 16)]
    out += [(3840 + 2 ** k - 1, 3840 + 2 ** k, 2) for k in range(8)]
    return out


def dnl_deck(vr):
    """The DAC's linearity deck (benches/dco/dnl.sp): one DC sweep of an index over codes 0, 4095 and
    the pairs of dnl_transitions(), on a rail held at vr."""
    codes = [0, 4095]
    kinds = [-1, -1]
    for a, b, kind in dnl_transitions():
        codes += [a, b]
        kinds += [kind, kind]
    stim = []
    for i in range(12):
        table = ", ".join("%d, %d" % (n, (c >> i) & 1) for n, c in enumerate(codes))
        stim.append("bf%d f%d 0 v={vdd}*pwl(v(idx), %s)" % (i, i, table))
    meas = ["compose expect values " + " ".join("%d" % c for c in codes),
            "compose kinds values " + " ".join("%d" % k for k in kinds)]
    return build("dnl", "dnl.sp", {"vring": "%.5g" % vr},
                 {"STIMULUS": "\n".join(stim), "MEASURES": "\n".join(meas)}, circuit=False)


def drift_deck(res):
    """The drift deck (benches/dco/drift.sp): the core with its taps' load DRIFT_CTAP at the
    DRIFT_TARGET code's band, fed by the ring current the range decks read at that code, two reads
    of DRIFT_NWIN periods DRIFT_GAP apart."""
    b, fine = code_for(res, DRIFT_TARGET * 1e6)
    s, vr, ir, f = local_slope(res, b, fine)
    period = 1.0 / f
    tw2 = DRIFT_T1 + DRIFT_GAP
    params = {"iring": "%.6g" % ir, "vring0": "%.5g" % vr, "ctap": "%.4g" % DRIFT_CTAP,
              "tw1": "%.6g" % DRIFT_T1, "tw2": "%.6g" % tw2, "nwin": "%d" % DRIFT_NWIN,
              "tstep": "%.3g" % (period / 50.0),
              "tstop": "%.6g" % (tw2 + (DRIFT_NWIN + 2) * period / 0.9)}
    stim = "\n".join("vb%d b%d 0 {%d*vdd}" % (i, i, v) for i, v in enumerate(bits(b, 4)))
    return build("drift", "drift.sp", params,
                 {"STIMULUS": stim, "KICK": KICK_SOURCE % "p0"}, circuit=False)


def wave1b():
    """The start decks whose first run did not show a start with START_PERIODS_FIRST periods in
    order after it: written again to T_START, their names printed for a second run."""
    names = []
    for name, (band, fine) in START_CODES.items():
        ts, periods, t_end = start_time(name)
        if t_end < T_START and (ts is None or periods < START_PERIODS_FIRST):
            names.append(start_deck(name, band, fine, T_START))
    print("\n".join(names))


def wave2():
    res = range_results()
    codes = {}
    names = []
    for tgt in push_targets():
        b, fine = code_for(res, tgt * 1e6)
        s, vr, ir, f = local_slope(res, b, fine)
        codes["%d" % tgt] = {"band": b, "fine": fine, "slope": s, "vr": vr, "ir": ir, "f": f}
        period = 1.0 / f
        tw0 = TRUN
        t_win_end = tw0 + (2 * NWIN + 1) * period / 0.9
        for tag, dv in PUSH_STEPS:
            params = {"dv": "%g" % dv, "tw0": "%.6g" % tw0, "nwin": "%d" % NWIN,
                      "tstep": "%.3g" % (period / 50.0)}
            step = tgt == STEP_TARGET and tag == "n"
            if step:
                ts1 = t_win_end + 2 * period
                ts2 = ts1 + STEP_PERIODS * period
                tstop = ts2 + STEP_PERIODS * period
                c0, c1, c2 = step_codes(fine)
                codes["%d" % tgt].update({"ts1": ts1, "ts2": ts2, "step_codes": [c0, c1, c2]})
                stim = []
                for i in range(12):
                    pts = [(0.0, (c0 >> i) & 1), (ts1, (c1 >> i) & 1), (ts2, (c2 >> i) & 1)]
                    stim.append("vf%d f%d 0 %s" % (i, i, pwl(pts)))
                for i, v in enumerate(bits(b, 4)):
                    stim.append("vb%d b%d 0 {%d*vdd}" % (i, i, v))
                stim = "\n".join(stim)
            else:
                ts1 = ts2 = 0.0
                tstop = t_win_end + 0.3e-9
                stim = const_code_sources(b, fine)
            params.update({"tstop": "%.6g" % tstop, "tstep1": "%.6g" % ts1, "tstep2": "%.6g" % ts2})
            name = "push%d_%s" % (tgt, tag)
            subs = {"STIMULUS": stim, "ICS": ics_line(vr), "NAME": name,
                    "STEPON": ".csparam stepon=%d" % (1 if step else 0)}
            names.append(build(name, "push.sp", params, subs))
            # the same deck with the current kick, run in its place by rundeck.py where the
            # operating point with the taps' initial condition fails; its windows start KICK_WAIT
            # later (the code-step deck has none: its steps are timed from the windows)
            if not step:
                kp = dict(params, tw0="%.6g" % (tw0 + KICK_WAIT), tstop="%.6g" % (tstop + KICK_WAIT))
                build(name + ".kick", "push.sp", kp, dict(subs, ICS=kick_ics_lines(vr)))
        codes["%d" % tgt]["tstop"] = t_win_end + 0.3e-9
        stim = "\n".join("vf%d f%d 0 {%d*vdd}" % (i, i, v) for i, v in enumerate(bits(fine, 12)))
        names.append(build("tone%d" % tgt, "tone.sp", {"vring": "%.5g" % vr},
                           {"STIMULUS": stim}, circuit=False))
    names.append(dnl_deck(codes["%d" % DNL_TARGET]["vr"]))
    # the drift deck is the wave's longest run: first, so that the others
    # run beside it
    names.insert(0, drift_deck(res))
    with open(os.path.join(RUN, "codes.json"), "w") as fh:
        json.dump(codes, fh, indent=1)
    print("\n".join(names))


def diff_rising(t, a, b):
    """Rising zero crossings of a - b, linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        d0 = a[i - 1] - b[i - 1]
        d1 = a[i] - b[i]
        if d0 < 0.0 <= d1:
            out.append(t[i - 1] + (0.0 - d0) * (t[i] - t[i - 1]) / (d1 - d0))
    return out


def step_10_90(cross, ts, t_next):
    """10-90% time of the ring's per-period frequency after a code step at ts (before t_next):
    each period's frequency is placed at its middle; the levels before and after are the means
    of the four periods before ts and the four periods before t_next."""
    pts = [(0.5 * (a + b), 1.0 / (b - a)) for a, b in zip(cross, cross[1:])]
    before = [f for tm, f in pts if tm < ts][-4:]
    after = [f for tm, f in pts if tm < t_next][-4:]
    if len(before) < 4 or len(after) < 4:
        return None
    f0 = sum(before) / 4.0
    f1 = sum(after) / 4.0
    seg = [(tm, f) for tm, f in pts if ts - 2.0 / f0 <= tm < t_next]

    def first_cross(level):
        for (ta, fa), (tb, fb) in zip(seg, seg[1:]):
            if (fa - level) * (fb - level) <= 0 and fa != fb:
                return ta + (level - fa) * (tb - ta) / (fb - fa)
        return None
    t10 = first_cross(f0 + 0.1 * (f1 - f0))
    t90 = None
    # the last time the response enters the 10% band around its final level
    for (ta, fa), (tb, fb) in zip(seg, seg[1:]):
        level = f0 + 0.9 * (f1 - f0)
        if (fa - level) * (fb - level) <= 0 and fa != fb:
            t90 = ta + (level - fa) * (tb - ta) / (fb - fa)
    if t10 is None or t90 is None:
        return None
    return t90 - t10, (f1 - f0) / f0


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
    """(start, whole periods in order from it to the end of the run, end of the run); start is the
    time from en rising (50%) until all eight taps swing in order, or None.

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
        return None, 0, t[-1]
    # last four periods set T
    t0s = [tc for tc, k in ev if k == 0]
    if len(t0s) < 5:
        return None, 0, t[-1]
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
        return None, 0, t[-1]
    # full swing of each tap between its successive rising crossings in the ordered region
    t_first = ev[i][0]
    for k in range(8):
        cr = [tc for tc in rising(t, taps[k], VDD / 2) if tc >= t_first]
        for ca, cb in zip(cr, cr[1:]):
            seg = [v for tt, v in zip(t, taps[k]) if ca <= tt <= cb]
            if not seg or min(seg) > 0.1 * VDD or max(seg) < 0.9 * VDD:
                return None, 0, t[-1]
    return ev[i + 7][0] - t_en, (n - i - 1) // 8, t[-1]


# ---------------------------------------------------------------- figures
def read_figures(name, keys):
    """The figures that a sub-deck printing its own figures (dac.sp, dnl.sp) wrote to its log as
    "key = number"; a missing key or a non-number ("failed") stops the bench."""
    path = os.path.join(RUN, name + ".log")
    if not os.path.exists(path):
        die("no log for sub-deck %s" % name)
    text = open(path, errors="replace").read()
    vals = {}
    for key in keys:
        m = re.findall(r"^%s\s*=\s*(\S+)\s*$" % key, text, flags=re.M)
        try:
            vals[key] = float(m[-1])
        except (IndexError, ValueError):
            die("%s.sp printed no number for %s" % (name, key))
        if not math.isfinite(vals[key]):
            die("%s.sp printed no number for %s" % (name, key))
    return vals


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
    # pushing: static from the transistor runs (two settled windows each), tone from the DAC's
    # supply admittance
    codes = json.load(open(os.path.join(RUN, "codes.json")))
    worst_static = 0.0
    worst_tone = 0.0
    unsettled = []
    for tgt in push_targets():
        c = codes["%d" % tgt]
        fw = {}
        for tag, dv in PUSH_STEPS:
            name = "push%d_%s" % (tgt, tag)
            v = read_meas(name)
            tend = need(v, "tend", name)
            if c.get("ts1") and tag == "n" and tend >= c["ts1"]:
                die("%s: the pushing windows ran into the code step" % name)
            fw[tag] = [1e12 / need(v, "win%d_ps" % w, name) for w in (1, 2)]
        per_win = []
        for w in (0, 1):
            p_plus = (fw["p"][w] / fw["n"][w] - 1) * 100 / 1.0
            p_minus = (fw["m"][w] / fw["n"][w] - 1) * 100 / -1.0
            per_win.append((max(abs(p_plus), abs(p_minus)),
                            (fw["p"][w] - fw["m"][w]) / fw["n"][w] * 100 / 2.0))
        static, signed = per_win[1]
        drift = max(abs(per_win[1][0] - per_win[0][0]), abs(per_win[1][1] - per_win[0][1]))
        if drift > SETTLE_TOL:
            unsettled.append("%d MHz (windows differ by %.4f %%/%%)" % (tgt, drift))
        t = read_meas("tone%d" % tgt)
        idc = need(t, "idc", "tone%d" % tgt)
        y0 = complex(need(t, "y0r", "tone%d" % tgt), need(t, "y0i", "tone%d" % tgt))
        y1 = complex(need(t, "y1r", "tone%d" % tgt), need(t, "y1i", "tone%d" % tgt))
        s = c["slope"]
        dac0 = s * (y0.real * VDD / idc)             # %/% through the DAC, static
        direct = signed - dac0                       # the ring's own share, quasi-static at 1 MHz
        # tone: peak frequency deviation over the tone's period, in % of f, per 2 mV peak in % of
        # VDD (small-signal, so the ratio does not depend on the 2 mV)
        tone = abs(direct + s * (y1 * VDD / idc))
        out += [("push_%d_band" % tgt, c["band"]), ("push_%d_fine" % tgt, c["fine"]),
                ("push_%d_f_mhz" % tgt, fw["n"][1] / 1e6),
                ("push_%d_static_win1_pct_per_pct" % tgt, per_win[0][0]),
                ("push_%d_static_pct_per_pct" % tgt, static),
                ("push_%d_signed_pct_per_pct" % tgt, signed),
                ("push_%d_settle_diff_pct_per_pct" % tgt, drift),
                ("push_%d_tone_pct_per_pct" % tgt, tone),
                ("push_%d_dac_share_pct_per_pct" % tgt, dac0)]
        worst_static = max(worst_static, static)
        worst_tone = max(worst_tone, tone)
    # code steps on the running ring (the nominal deck at STEP_TARGET)
    c = codes["%d" % STEP_TARGET]
    name = "push%d_n" % STEP_TARGET
    t, cols = read_wrdata(os.path.join(RUN, name + ".dat"))
    cross = diff_rising(t, cols[0], cols[1])
    small = step_10_90(cross, c["ts1"], c["ts2"])
    big = step_10_90(cross, c["ts2"], t[-1])
    if small is None or big is None:
        die("%s: no step response read around the code steps" % name)
    # the step the range decks predict (their fine-code slope at this band), to show the read
    # caught the step itself and not a drift under it
    b = c["band"]
    kd = (res[(b, 4095)]["f"] - res[(b, 0)]["f"]) / 4095.0 / res[(b, 2048)]["f"]
    c0, c1, c2 = c["step_codes"]
    out += [("dac_step_small_expect_pct", (c1 - c0) * kd * 100),
            ("dac_step_msb_expect_pct", (c2 - c1) * kd * 100)]
    out += [("dac_step_small_10_90_ns", small[0] * 1e9), ("dac_step_small_pct", small[1] * 100),
            ("dac_step_msb_10_90_ns", big[0] * 1e9), ("dac_step_msb_pct", big[1] * 100),
            ("dac_step_tau_ns", max(small[0], big[0]) * 1e9)]
    # start-up
    worst_start = 0.0
    for name in START_CODES:
        ts, periods, t_end = start_time(name)
        if ts is None:
            die("%s: the ring was not running in order by the end of the run (%.0f ns)"
                % (name, t_end * 1e9))
        if t_end < T_START and periods < START_PERIODS_FIRST:
            die("%s: %d periods in order in the first run and no second run" % (name, periods))
        out += [("%s_ns" % name, ts * 1e9), ("%s_periods_in_order" % name, periods),
                ("%s_run_ns" % name, t_end * 1e9)]
        worst_start = max(worst_start, ts)
    # the DAC's own figures (dac.sp prints them itself), passed on
    dac = read_figures("dac", DAC_FIGURES)
    out += [(key, dac[key]) for key in DAC_FIGURES]
    # the DAC's linearity (dnl.sp prints its figures; a point whose pins did not carry the code asked
    # for, or a missing figure, fails the bench)
    dnl = read_figures("dnl", DNL_FIGURES + ("dac_dnl_points_missed", "dac_dnl_min_lsb"))
    if dnl["dac_dnl_points_missed"] != 0:
        die("dnl: %d sweep points did not carry the code asked for" % dnl["dac_dnl_points_missed"])
    if dnl["dac_dnl_points"] != 2 + 2 * len(dnl_transitions()):
        die("dnl: %d sweep points, not %d" % (dnl["dac_dnl_points"], 2 + 2 * len(dnl_transitions())))
    out += [(key, dnl[key]) for key in DNL_FIGURES]
    # the ring's drift at one code on a steady supply (review R22): the second read against the first
    v = read_meas("drift")
    drift_band, drift_fine = code_for(res, DRIFT_TARGET * 1e6)   # the deck's code, as drift_deck
    ta1, tb1, ta2, tb2 = (need(v, k, "drift") for k in ("ta1", "tb1", "ta2", "tb2"))
    if not (DRIFT_T1 <= ta1 < tb1 < ta2 < tb2) or ta2 - ta1 < DRIFT_GAP * 0.99:
        die("drift: reads at %.4g-%.4g s and %.4g-%.4g s are not two reads %.2g s apart"
            % (ta1, tb1, ta2, tb2, DRIFT_GAP))
    per1 = need(v, "per1_ps", "drift")
    dper = need(v, "dper_fs", "drift")
    out += [("drift_band", drift_band), ("drift_fine", drift_fine),
            ("drift_f1_mhz", 1e6 / per1), ("drift_gap_us", (ta2 - ta1) * 1e6),
            ("drift_vring1_v", need(v, "vr1", "drift")), ("drift_vring2_v", need(v, "vr2", "drift")),
            ("drift_ppm", -dper * 1e-3 / (per1 + dper * 1e-3) * 1e6)]
    # decks that ran with the current kick (rundeck.py), said in a text line
    kicked = sorted(n[:-len(".retry")] for n in os.listdir(RUN) if n.endswith(".retry"))
    if kicked:
        print("dco bench: run with the current kick, their operating point with the taps' initial"
              " condition having failed: " + ", ".join(kicked))
    # the judged rows last, once each
    out += [("f_min_mhz", f_min / 1e6), ("f_max_mhz", f_max / 1e6),
            ("overlap_min_pct", min(overlaps)),
            ("start_ns", worst_start * 1e9), ("dac_dnl_min_lsb", dnl["dac_dnl_min_lsb"])]
    if push_targets() == TARGETS:
        # the worst of the three codes: printed only where all three ran (row pushing_slow)
        out += [("pushing_pct_per_pct", worst_static), ("pushing_tone_pct_per_pct", worst_tone)]
    for k, v in out:
        print("%s = %.6g" % (k, v))
    if unsettled:
        die("pushing read not settled at " + ", ".join(unsettled))


if __name__ == "__main__":
    if not RUN:
        die("SIGNOFF_DIR is not set")
    {"wave1": wave1, "wave1b": wave1b, "wave2": wave2, "figures": figures}[sys.argv[1]]()
