#!/usr/bin/env python3
"""The supply bench of mudlark-phase (row supply_jitter; the architecture, section 6, and the
design review, R30): only the decks that set the supply path at 600 MHz at this corner, then the
real-number model's supply run at (m, n) = (24, 0) with 2 mV peak at 1 MHz on the supply.

Run by benches/supply/run.sh in $SIGNOFF_DIR (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_CORNER, SIGNOFF_VDD). One process at a time; each sub-run's CPU time goes to stderr.
The decks are written by the model bench's writers (benches/model/decks.py) and fitted by the
model bench's fit code (model/fit.py); the model runs are the model bench's jitter case
(benches/model/cases.sv) started at a preset band and code.

Steps
 1. ring_tune (decks.tune_deck): the DCO with bias_gen as the model bench's ring decks have it,
    one band, fine 456, 2148, 3839 in one transient on the running ring (time step 1/50 of a
    600 MHz period, as the push decks): the three tuning points (ring current, frequency, rail
    voltage) and the code step 2148 -> 3839 read period by period (the DAC's lag on the running
    ring, dac_tau).
    The band is the one that the logic's band search keeps: the highest band whose frequency at
    the search code (456) is at or below the target (doc/logic.md, band search). The bench
    starts at band 15 and moves down by the bands that f(456) lies over 600 MHz (a band step
    about 4.5 %), and up again where it went past (ring_tune_bB, one deck a band tried; the one
    kept is copied to ring_tune). It then requires 600 MHz <= f(3839) at that band, inside the
    frequency step's guard band [256, 3839]. Where that does not hold the bench stops with no
    figure.
 2. dac (decks.dac_deck's supply part alone: not its bit weights, not its 1.4 us ready-time
    transient): bias_gen + dco_dac into the rail held at its running value at the 600 MHz code
    (the code where ring_tune, with fast = 1, reads 600 MHz, interpolated; the locked loop, with
    fast = 0, sits higher by the fast step and carries the same current): operating points there
    with fast = 1 and 0 (the settled step when fast opens) and the .ac at 1 Hz and 1 MHz with
    fast = 0: the DAC's supply admittance.
 3. push_n, push_p (decks.push_deck): static pushing at that band and the 600 MHz code, operating
    points at VDD and VDD + 1 %.
 4. parameters (model/fit.py's pieces), each measured here or taken as follows:
      measured: the band's tuning (ring_tune); dac_i0 and dac_i1, the line in the code through
        the ring's measured currents at fine 456 and 3839 (the current at 2148 printed as a
        check); dac_tau (ring_tune's step); dac_fast_step (dac: the settled operating-point step
        at the 600 MHz code; the record runs tens of us after fast opens); dac_y0, dac_yinf, dac_ytau (dac .ac); ring_push (push_n and push_p less the
        DAC's share, as model/fit.py).
      taken, with no bearing on the figure:
        dac_w: binary weights, bit k adds 2^k / 4095 of the span (the cell's binary bits and
          unary segments are exact by construction; the loop moves the code a few tens of LSB);
        the other fifteen bands: the band's points (the run never leaves it: the logic's
          manual override holds it);
        tap_err: 0 (at (24, 0) the pointer never hops, so fb always comes from t0, whose error
          is 0 by definition);
        bbpd_offset 0, bbpd_window 0 (an ideal detector: the threshold is a constant phase
          offset that the loop and the fold remove);
        the divider's release: fb's first rise one whole period of (24, 0) after the release,
          div_fb_delay 0 (a constant offset; the release sets only where acquisition starts);
        bias_ready 500 ns (inside the sequencer's 1 us BIAS state, so that the start-up check
          holds; bias_gen is settled long before the record), bias_i0 20 uA (a scale),
          ring_start 250 ns (the row dco_start's limit), ptr_delay 50 ps, ob_sync 2 (as
          model/fit.py); dac_settle 0 (dac_fast_step is already the settled step);
      taken, with a bearing on the figure: the noise (noise_white, noise_flicker, noise_f0,
        ref_floor_dbc): the architecture's jitter budget (section 5) as the logic bench carries
        it (tests/cases/logic_params_tt.txt: the typical corner's noise-budget estimate scaled
        to the budget's 4 ps ring and 3 ps bias-and-DAC lines), the same at every corner.
 5. model runs (model/*.sv around rtl/*.sv in Icarus, benches/model/cases.sv's jitter case,
    phase mode): the logic started with its manual override (MAN: the band and the fine code
    where the fitted model gives 600 MHz; CTRL: enable and ovr), so that the sequencer runs
    BIAS -> DCO -> ARST -> ACQUIRE -> SHIFT -> TRACK at that band and code with no search or
    frequency step; (24, 0) fractional, 2 mV peak at 1 MHz on the supply; once locked, 1024
    cycles of settling, then the output time error, four samples a cycle: with noise (fixed
    seed) over SUPPLY_CYCLES reference cycles (2^14), and with none over NOISELESS_CYCLES (2^12;
    the noiseless figure beside it). SUPPLY_BENCH_CYCLES in the environment sets another
    record length for both (a count; the design note's runs).
 6. figures.
jitter_pp_ps: the noise run's time error folded on the tone's period (25 reference cycles, 100
samples) and averaged over the record's periods, the part locked to the tone; its peak-to-peak
(as the model bench computed supply_jitter_pp_ps). jitter_noiseless_pp_ps: the same for the
noiseless run. pushing_tone_pct_per_pct: |ring_push + s y(1 MHz) VDD|, s = d ln f / d ln I of
the band at the push code's current, y the DAC's admittance (model/fit.py's pushing).
band_600: the band kept. cpu_s: the bench's own CPU and its child processes'.
"""
import json
import math
import os
import resource
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench as mb  # noqa: E402  (the model bench: run, spice, vvp, the jitter arithmetic)
import decks  # noqa: E402
import fit  # noqa: E402
import benchio  # noqa: E402
from benchio import die, log, say  # noqa: E402
benchio.NAME = "supply bench"

RUN = mb.RUN
CORNER = mb.CORNER
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
F_TARGET = 600e6
M, N = 24, 0
GUARD = (256, 3839)                 # the frequency step's guard band at reset (doc/logic.md)
SEARCH_CODE = 456                   # the band search's fine code (doc/logic.md)
TUNE_CODES = (SEARCH_CODE, 2148, GUARD[1])  # the search code, the middle, the guard band's top
BAND_STEP = 1.045                   # a band step at fine 2048 near 600 MHz (tt: 652.15 over 624.53 MHz,
                                    # bands 15 and 14; the dco bench, build/run/mend/dco_tt, commit 0224d5d):
                                    # only where the search starts its next try
SUPPLY_CYCLES = 16384               # reference cycles of the noise run's record, and of the
NOISELESS_CYCLES = 4096             # noiseless run's (a limit cycle locked to the tone); the
                                    # design note in doc/failures.md: both against 2^16 at tt
SEED = 20261224
RIPPLE = ["+ripple_mv=2", "+ripple_hz=1e6"]
NOISE_FILE = os.path.join(ROOT, "tests", "cases", "logic_params_tt.txt")
NOISE_KEYS = ("noise_f0", "noise_white", "noise_flicker", "ref_floor_dbc")


def fold_pp(d):
    """The time error (column 1, four samples a reference cycle) folded on the 1 MHz tone's
    period (25 reference cycles, 100 samples), averaged over the record's whole periods: its
    peak-to-peak (ps), and the time error less its mean."""
    te = d[:, 1] - np.mean(d[:, 1])
    per = 25 * 4
    nper = len(te) // per
    folded = te[: nper * per].reshape(nper, per).mean(axis=0)
    return float(folded.max() - folded.min()), te


def interp3(xs, ys, x):
    """The parabola through three points, at x."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def tune_points(name="ring_tune"):
    v = fit.read_meas(os.path.join(RUN, name + ".log"))
    pts = []
    for j, code in enumerate(TUNE_CODES):
        ta, tc, tb, we = (fit.need(v, "%s_%d" % (q, j), "ring_tune") for q in ("ta", "tc", "tb", "we"))
        if not ta < tc <= tb < we:
            die("ring_tune: window %d (code %d) holds no whole period" % (j, code))
        n = int(round((tb - ta) / (tc - ta)))
        if n < 2:
            die("ring_tune: window %d (code %d) holds %d period(s), two or more needed" % (j, code, n))
        pts.append({"code": code, "f": n / (tb - ta), "i": fit.need(v, "ir_%d" % j, "ring_tune"),
                    "vr": fit.need(v, "vr_%d" % j, "ring_tune"), "n": n})
    tau, fa, fb = fit.code_step(v, "ring_tune")
    return pts, tau, fa, fb


def dac_current(p, code, fast_open):
    """mudlark_model_pkg's dac_current (static, nominal supply), times (1 + dac_fast_step) with
    fast = 0, as model/dco_dac.sv."""
    x = sum(p["dac_w"][k] for k in range(12) if (code >> k) & 1)
    i = p["dac_i0"] + (p["dac_i1"] - p["dac_i0"]) * x
    return i * (1.0 + p["dac_fast_step"]) if fast_open else i


def model_f(p, code):
    """The model's frequency at the band (every band holds its points) and a code, tracking
    (fast = 0), nominal supply."""
    return fit.parabola(p["ring"][15], dac_current(p, code, True))


def find_band():
    """The logic search's band: the highest whose frequency at the search code is at or below
    600 MHz, one tuning deck a band tried. Returns the band, its points and its code step."""
    tried = {}
    b = 15
    while True:
        if b not in tried:
            name = "ring_tune_b%d" % b
            open(os.path.join(RUN, name + ".sp"), "w").write(decks.tune_deck(name, b, TUNE_CODES, F_TARGET))
            mb.spice(name)
            tried[b] = tune_points(name)
            say("ring_tune: band %d fine %d: %.4f MHz" % (b, SEARCH_CODE, tried[b][0][0]["f"] / 1e6))
        f0 = tried[b][0][0]["f"]
        if f0 > F_TARGET:
            if b == 0:
                die("band 0 runs at %.2f MHz at fine %d, over 600 MHz: no band holds it" % (f0 / 1e6, SEARCH_CODE))
            step = max(1, int(math.log(f0 / F_TARGET) / math.log(BAND_STEP)))
            # never under a band already read at or below 600 MHz: the search's band is above it
            below = [t for t in tried if tried[t][0][0]["f"] <= F_TARGET]
            b = max([b - step, 0] + below)
            continue
        if b == 15 or (b + 1 in tried and tried[b + 1][0][0]["f"] > F_TARGET):
            break
        b += 1
    for ext in (".sp", ".log"):
        src = os.path.join(RUN, "ring_tune_b%d%s" % (b, ext))
        if os.path.exists(src):
            open(os.path.join(RUN, "ring_tune" + ext), "w").write(open(src).read())
    return b, tried[b]


def self_cpu():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def main():
    if not RUN:
        die("SIGNOFF_DIR is not set")
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(k):
            die(k + " is not set")
    cycles = SUPPLY_CYCLES, NOISELESS_CYCLES
    if os.environ.get("SUPPLY_BENCH_CYCLES"):
        cycles = (int(os.environ["SUPPLY_BENCH_CYCLES"]),) * 2
    say("supply bench at corner %s, run folder %s" % (CORNER, RUN))

    # 1. the band's tuning on the running ring
    BAND, (pts, tau, _, _) = find_band()
    for q in pts:
        say("ring_tune: band %d fine %d: %.4f MHz over %d periods, ring current %.2f uA, rail %.4f V"
            % (BAND, q["code"], q["f"] / 1e6, q["n"], q["i"] * 1e6, q["vr"]))
    if not pts[0]["f"] <= F_TARGET <= pts[2]["f"]:
        die("600 MHz lies outside band %d's fine %d-%d (%.2f-%.2f MHz): the bench's band and codes "
            "do not hold it at this corner" % (BAND, TUNE_CODES[0], TUNE_CODES[2], pts[0]["f"] / 1e6,
                                               pts[2]["f"] / 1e6))
    say("band %d holds 600 MHz: f(%d) %.2f MHz at or below it (the search keeps band %d, the highest "
        "such), f(%d) %.2f MHz above it"
        % (BAND, TUNE_CODES[0], pts[0]["f"] / 1e6, BAND, TUNE_CODES[2], pts[2]["f"] / 1e6))
    # the 600 MHz code for the DAC and pushing decks: ln f as a parabola in the code through the
    # three points, solved by bisection; the rail there from the same parabola in vr
    codes = [q["code"] for q in pts]
    lo, hi = float(codes[0]), float(codes[2])
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if interp3(codes, [math.log(q["f"]) for q in pts], mid) < math.log(F_TARGET):
            lo = mid
        else:
            hi = mid
    c_deck = int(round(0.5 * (lo + hi)))
    vr_deck = interp3(codes, [q["vr"] for q in pts], c_deck)
    say("dac and push decks at fine %d, where the ring runs at 600 MHz with fast high as in the decks "
        "(interpolated in the code), rail %.4f V" % (c_deck, vr_deck))

    # 2. the DAC's supply path; 3. static pushing
    open(os.path.join(RUN, "dac.sp"), "w").write(decks.dac_deck(c_deck, vr_deck, full=False))
    mb.spice("dac")
    for name, dv in (("push_n", 0.0), ("push_p", decks.PUSH_DV)):
        open(os.path.join(RUN, name + ".sp"), "w").write(
            decks.push_deck(name, BAND, c_deck, vr_deck, F_TARGET, dv))
        mb.spice(name)

    # 4. parameters
    dv = fit.read_meas(os.path.join(RUN, "dac.log"))
    p, src = {}, {}
    p["vdd_nom"] = VDD
    src["vdd_nom"] = "the corner"
    ring15 = [[q["i"], q["f"]] for q in pts]
    p["ring"] = [ring15 for _ in range(16)]
    src["ring"] = ("ring_tune: band %d at fine %d, %d, %d; every other band holds band %d's points "
                   "(never run: the manual override holds band %d)" % ((BAND,) + TUNE_CODES + (BAND, BAND)))
    w = [(1 << k) / 4095.0 for k in range(12)]
    x = [sum(w[k] for k in range(12) if (c >> k) & 1) for c in codes]
    span = (pts[2]["i"] - pts[0]["i"]) / (x[2] - x[0])
    p["dac_i0"] = pts[0]["i"] - span * x[0]
    p["dac_i1"] = p["dac_i0"] + span
    src["dac_i0"] = src["dac_i1"] = ("the line in the code through ring_tune's currents at fine %d "
                                     "and %d" % (codes[0], codes[2]))
    p["dac_w"] = w
    src["dac_w"] = "taken: binary weights, bit k adds 2^k / 4095 of the span (the cell's carries are exact by construction)"
    i_mid = p["dac_i0"] + span * x[1]
    say("ring_tune: the ring's current at fine %d %.3f %% off the line through fine %d and %d"
        % (codes[1], (pts[1]["i"] / i_mid - 1) * 100, codes[0], codes[2]))
    p["bias_ready"] = 500e-9
    src["bias_ready"] = "taken: 500 ns, inside the sequencer's 1 us BIAS state (not measured here)"
    p["bias_i0"] = 20e-6
    src["bias_i0"] = "the architecture's 20 uA: a scale only"
    iop1, idc = fit.need(dv, "ac_iop1", "dac"), fit.need(dv, "ac_idc", "dac")
    p["dac_fast_step"] = idc / iop1 - 1
    src["dac_fast_step"] = "dac: operating points at fine %d with fast = 1 and 0 (settled)" % c_deck
    p["dac_settle"], p["dac_settle_tau"] = 0.0, 1e-6
    src["dac_settle"] = src["dac_settle_tau"] = ("taken: no settling after fast opens, since "
                                                 "dac_fast_step is already the settled step")
    sp = fit.supply_path(dv)
    p["dac_y0"], p["dac_yinf"], p["dac_ytau"] = sp["y0"], sp["yinf"], sp["ytau"]
    src["dac_y0"] = src["dac_yinf"] = src["dac_ytau"] = sp["source"] + " (fine %d)" % c_deck
    p["dac_tau"] = tau
    src["dac_tau"] = "ring_tune: code %d -> %d at band %d on the running ring, (10-90 %%) / ln 9" % (
        codes[1], codes[2], BAND)
    i_push = dac_current(p, c_deck, False)            # the push decks run with fast = 1
    slope = fit.parabola_slope(ring15, i_push)
    pu = fit.pushing(RUN, slope, sp["y0"], sp["y1"], VDD)
    p["ring_push"] = pu["ring"]
    src["ring_push"] = ("push_n, push_p: static pushing at band %d, fine %d (operating points at VDD and "
                        "VDD + 1 %%), less the DAC's share s * y0 * VDD" % (BAND, c_deck))
    p["ring_start"] = 250e-9
    src["ring_start"] = "the row dco_start's limit (not measured here)"
    p["tap_err"] = [0.0] * 8
    src["tap_err"] = "taken: 0 (at (24, 0) fb always comes from t0)"
    p["div_fb_delay"] = 0.0
    p["div_first_rises"], p["div_first_hops"] = M, N
    p["div_first_m"], p["div_first_n"] = M, N
    src["div_fb_delay"] = src["div_first_rises"] = src["div_first_hops"] = src["div_first_m"] = \
        src["div_first_n"] = "taken: fb's first rise one whole period of (24, 0) after the release, no delay"
    p["ptr_delay"] = 50e-12
    src["ptr_delay"] = "an estimate (moves no edge)"
    p["bbpd_offset"], p["bbpd_window"] = 0.0, 0.0
    src["bbpd_offset"] = src["bbpd_window"] = "taken: an ideal detector"
    p["ob_sync"] = 2
    src["ob_sync"] = "out_buf's two synchroniser flops"
    nz = {}
    for line in open(NOISE_FILE):
        f = line.split()
        if len(f) == 2 and f[0] in NOISE_KEYS:
            nz[f[0]] = float(f[1])
    if sorted(nz) != sorted(NOISE_KEYS):
        die("%s lacks a noise key (%s)" % (NOISE_FILE, ", ".join(k for k in NOISE_KEYS if k not in nz)))
    for k in NOISE_KEYS:
        p[k] = nz[k]
        src[k] = "the architecture's jitter budget as the logic bench's parameter file carries it (an estimate)"
    # the 600 MHz code in the model's own terms (fast = 0): the preset written to MAN
    c_lo, c_hi = GUARD
    if not model_f(p, c_lo) < F_TARGET < model_f(p, c_hi):
        die("the fitted model does not reach 600 MHz inside the guard band at band %d" % BAND)
    while c_hi - c_lo > 1:
        c = (c_lo + c_hi) // 2
        if model_f(p, c) < F_TARGET:
            c_lo = c
        else:
            c_hi = c
    c_man = c_lo if F_TARGET - model_f(p, c_lo) < model_f(p, c_hi) - F_TARGET else c_hi
    kdco = (model_f(p, c_man + 16) - model_f(p, c_man - 16)) / 32
    p["_source"] = src
    json.dump(p, open(os.path.join(RUN, "params.json"), "w"), indent=1)
    fit.write_txt(p, os.path.join(RUN, "params.txt"))
    say("fit: pushing at band %d fine %d: static %.4f %%/%% (first window %.4f), DAC share %.4f, ring "
        "%.4f, with the 1 MHz tone %.4f %%/%%; DAC supply admittance %.4f %%/%% static, %.4f at 1 MHz"
        % (BAND, c_deck, pu["static"], pu["static_w1"], pu["dac_share"], pu["ring"], pu["tone"],
           sp["y0"] * VDD, abs(sp["y1"]) * VDD))
    say("fit: dac_tau %.3f ns, fast step %.4f %%; the model's 600 MHz code %d (MAN), %.3f kHz per LSB there"
        % (tau * 1e9, p["dac_fast_step"] * 100, c_man, kdco / 1e3))

    # 5. model runs
    mb.run("iverilog", ["iverilog", "-g2012", "-o", os.path.join(RUN, "model.vvp")] + mb.SV, cwd=ROOT)
    res = {}
    for k, (tag, extra) in enumerate((("supply", []), ("supply_nl", ["+noise=0"]))):
        te = os.path.join(RUN, "te_%s.txt" % tag)
        r = mb.vvp("run_" + tag, ["+case=jitter", "+m=%d" % M, "+n=%d" % N, "+frac=1", "+os=4",
                                  "+te=" + te, "+seed=%d" % (SEED + k), "+cycles=%d" % cycles[k],
                                  "+man_band=%d" % BAND, "+man_fine=%d" % c_man] + RIPPLE + extra)
        if r.get("refused"):
            die("run %s: a register write was refused" % tag)
        if r.get("no_lock"):
            say("run %s: not locked by en + 20 us; the record starts there all the same" % tag)
        if r.get("lock_end") != 1:
            say("run %s: lock was low at the record's end" % tag)
        d = mb.read_te(te)
        if len(d) != 4 * cycles[k]:
            die("run %s: %d samples, %d expected" % (tag, len(d), 4 * cycles[k]))
        pp, te0 = fold_pp(d)
        j1 = mb.integrated_ps(d[::4, 1], mb.F_REF)
        res[tag] = (pp, te0, j1, r, d)
        say("run %s: (24, 0) fractional, band %d from fine %d, 2 mV at 1 MHz%s, %d cycles: lock %s, "
            "tone-locked peak-to-peak %.3f ps, whole time error %.2f ps peak-to-peak, %.3f ps rms "
            "10 kHz-12.5 MHz, fine %d-%d, band at the end %d, lol rises %d, assertion failures %d"
            % (tag, BAND, c_man, ", no noise" if extra else ", noise on", cycles[k],
               ("%.3f us" % r["lock_us"]) if r.get("lock_us", -1) >= 0 else "none by en + 20 us", pp,
               float(te0.max() - te0.min()), j1, int(d[:, 3].min()), int(d[:, 3].max()),
               int(r.get("band", -1)), int(r.get("lol_rises", -1)), int(r.get("asserts", -1))))

    # 6. figures
    cpu = sum(mb.CPU.values()) + self_cpu()
    log("CPU by step: " + ", ".join("%s %.1f s" % kv for kv in mb.CPU.items()) + ", the bench itself %.1f s"
        % self_cpu())
    figs = [("pushing_tone_pct_per_pct", pu["tone"]), ("pushing_static_pct_per_pct", pu["static"]),
            ("ring_push_pct_per_pct", pu["ring"]), ("dac_y_1mhz_pct_per_pct", abs(sp["y1"]) * VDD),
            ("dac_tau_ns", tau * 1e9), ("kdco_khz_per_lsb", kdco / 1e3), ("fine_600", c_man),
            ("jitter_noiseless_pp_ps", res["supply_nl"][0]),
            ("run_te_pp_ps", float(res["supply"][1].max() - res["supply"][1].min())),
            ("run_jitter_ps", res["supply"][2]),
            ("lol_rises_in_record", sum(int(res[t][3].get("lol_rises", 0)) for t in res)),
            ("model_assert_failures", sum(int(res[t][3].get("asserts", 0)) for t in res))]
    for k, v in figs:
        print("%s = %.6g" % (k, v))
    print("jitter_pp_ps = %.6g" % res["supply"][0])
    print("band_600 = %d" % BAND)
    print("cpu_s = %.1f" % cpu)


if __name__ == "__main__":
    main()
