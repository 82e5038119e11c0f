#!/usr/bin/env python3
"""The model bench of mudlark-phase (the architecture, section 6): block decks at this corner ->
fitted parameters -> the real-number SystemVerilog model closed around the RTL in Icarus ->
the noise budget beside the model's time-domain total.

Run by benches/model/run.sh in $SIGNOFF_DIR (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_CORNER, SIGNOFF_VDD). One process at a time (MODEL_BENCH_JOBS is not read: the bench
is serial); each sub-run's CPU time goes to stderr.

Steps
 1. decks (benches/model/decks.py): ring_lo, ring_hi, then ring_mid (its tail at the band
    nearest 600 MHz), then dac, bbpd, div; noise: model/noise_budget.py's decks when that
    script exists, else the hand-written estimate tests/cases/noise_hand_estimate.json (said so).
 2. fit (model/fit.py) -> params.txt.
 3. model runs (benches/model/cases.sv on model/*.sv and rtl/*.sv, Icarus):
    lock cases, every corner (edge mode, noise on, runs to en + RUN_US, 30 us, long enough
      past a first lock near 8 us to see a loss and the relock after it; the lock time is
      lock for good, the architecture's rule): (23,7) from eight
      start phases (the ring started 0, 1/8, ..., 7/8 of its start period later against the
      reference: everything the logic does runs on the reference, so only the ring's phase
      against it varies the start; the other cases take one start phase each, spread over
      the period), integer m = 24 and m = 16,
      (16,2) 406.25 MHz (the range's low end, "405 MHz"), (20,4), and both ends of a band: the
      band whose fine range tops out nearest below 600 MHz, a target just above its bottom and one
      just below its top (the top one starts the frequency step a band's fine range off, since
      the search compares bands 2 % above the bottom);
    jitter runs (phase mode, noise on, fixed seeds, 2^16 reference cycles after lock and 1024
      cycles of settling): every corner: (24,0) fractional (at slow and fast the noise budget's
      model total); tt only: (23,7) fractional and integer m = 24;
    beside the rows, with no noise: every lock case (lock_noiseless_us) and at tt (23,7)
      (jitter_frac_noiseless_ps): the loop, the logic, the DAC's steps and the tap errors by
      themselves.
    The supply run (row supply_jitter) is the supply bench's (benches/supply), which runs only
    the decks that set the supply path (the design review, R30).
 4. figures.
Integrated jitter: the output's time error TE_k at each ideal reference edge (once a reference
cycle, 25 MHz), its one-sided spectrum (Welch, Hann, 2^15-sample segments, half overlap)
summed from 10 kHz to 12.5 MHz. Sampling at 25 MHz folds the time error's content above
12.5 MHz into the band: the model writes four samples a cycle as well, and the same sum over the
100 MHz record (10 kHz to 12.5 MHz, nothing folded below 50 MHz) is printed beside it
(*_os4_ps); their difference is the aliasing left. The free-running ring's white frequency
noise above 12.5 MHz, which the loop does not touch, folds in about W / (f0^2 * 12.5 MHz) s^2
(printed as alias_white_est_ps, an estimate).
The noise budget's report takes the model's time-domain total as the BBPD's input: (23,7) at tt,
(24,0) at slow and fast (neither with supply ripple).
"""
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
RUN = os.environ.get("SIGNOFF_DIR", "")
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
F_REF = 25e6
SEED = 20261222
RUN_US = 30.0           # a lock case's run from en (the lock time of a case not locked then reads RUN_US)
SV = ["model/mudlark_model_pkg.sv", "model/bias_gen.sv", "model/dco_dac.sv", "model/dco_core.sv",
      "model/tap_buf.sv", "model/phase_sel.sv", "model/pointer.sv", "model/mod_counter.sv",
      "model/cycle_counter.sv", "model/bbpd.sv", "model/out_buf.sv", "model/mudlark_model.sv",
      "rtl/reset_sync.sv", "rtl/cdc_sync.sv", "rtl/fb_monitor.sv", "rtl/mudlark_regs.sv",
      "rtl/freq_calc.sv", "rtl/lock_detect.sv", "rtl/mudlark_seq.sv", "rtl/dlf.sv",
      "rtl/mudlark_ctrl.sv", "benches/model/cases.sv"]
CPU = {}

sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchio  # noqa: E402
from benchio import child_cpu, die, log, say  # noqa: E402,F401
benchio.NAME = "model bench"


def run(name, cmd, out=None, cwd=None, ok=(0,), err=None):
    """err: a file for the error stream apart (else it joins the output)."""
    c0, w0 = child_cpu(), time.time()
    fh = open(out, "w") if out else None
    fe = open(err, "w") if err else None
    p = subprocess.run(cmd, cwd=cwd or RUN, stdout=fh or subprocess.PIPE,
                       stderr=fe or subprocess.STDOUT, text=True)
    if fh:
        fh.close()
    if fe:
        fe.close()
    cpu = child_cpu() - c0
    CPU[name] = CPU.get(name, 0.0) + cpu
    log("%s: %.1f s CPU, %.1f s wall, exit %d" % (name, cpu, time.time() - w0, p.returncode))
    if p.returncode not in ok:
        die("%s failed (exit %d)%s" % (name, p.returncode, "; see " + out if out else ":\n" + (p.stdout or "")[-2000:]))
    return p.stdout if not fh else open(out, errors="replace").read()


def spice(name):
    # the decks' "M name = value" lines (standard output) into NAME.log, ngspice's error stream
    # (notes, warnings, errors) into NAME.err: in one file a note could land inside an echo line
    # (the dco bench lost a measure so, doc/failures.md)
    err = os.path.join(RUN, name + ".err")
    text = run(name, ["ngspice", "-b", name + ".sp"], out=os.path.join(RUN, name + ".log"), err=err)
    text_err = open(err, errors="replace").read()
    bad = [l for l in (text + "\n" + text_err).splitlines() if re.match(r"^\s*(Error|error)\b", l)]
    if bad:
        die("%s: ngspice reported: %s" % (name, bad[0]))
    if "M done = 1" not in text:
        die("%s did not reach its end" % name)


def decks(step):
    out = run("decks.py " + step, [sys.executable, os.path.join(ROOT, "benches/model/decks.py"), step, RUN],
              cwd=ROOT)
    return out.split()


# ------------------------------------------------------------------ jitter arithmetic
def read_te(path):
    d = np.loadtxt(path, comments="#")
    if d.ndim != 2 or d.shape[0] < 16:
        die("%s: no time-error record" % path)
    return d


def integrated_ps(x_ps, fs, f1=10e3, f2=12.5e6, seg=1 << 15):
    x = np.asarray(x_ps, float) * 1e-12
    seg = min(seg, len(x))
    w = np.hanning(seg)
    step = seg // 2
    acc, n = None, 0
    for s in range(0, len(x) - seg + 1, step):
        y = x[s:s + seg] - np.mean(x[s:s + seg])
        p = np.abs(np.fft.rfft(y * w)) ** 2 / (fs * np.sum(w * w))
        p[1:-1] *= 2.0
        acc = p if acc is None else acc + p
        n += 1
    psd = acc / n
    f = np.fft.rfftfreq(seg, 1.0 / fs)
    df = fs / seg
    sel = (f >= f1) & (f <= f2)
    return math.sqrt(np.sum(psd[sel]) * df) * 1e12


def jitter_figures(d, os_):
    te_os = d[:, 1]
    te_1 = te_os[::os_]
    j1 = integrated_ps(te_1, F_REF)
    j4 = integrated_ps(te_os, F_REF * os_, seg=(1 << 15) * os_)
    return j1, j4, te_1


# ------------------------------------------------------------------ model runs
def vvp(name, args):
    text = run(name, ["vvp", "-n", "model.vvp", "+params=params.txt"] + args,
               out=os.path.join(RUN, name + ".vlog"), ok=(0, 1))
    res = {}
    for line in text.splitlines():
        m = re.match(r"^R (\w+) (\S+)$", line)
        if m:
            res[m.group(1)] = float(m.group(2))
    if "asserts" not in res:
        die("%s: the model run ended without its results (see %s.vlog)" % (name, name))
    asserts = [l for l in text.splitlines() if l.startswith("ASSERT")]
    for a in asserts[:3]:
        log("%s: %s" % (name, a))
    return res


def band_cases(params):
    """(m, n) just above the bottom and just below the top of the band whose top is nearest
    below 600 MHz (a target the search leaves a band's fine range off)."""
    ring = params["ring"]
    cands = [b for b in range(16) if ring[b][2][1] <= 600e6 * 0.995]
    b = max(cands, key=lambda x: ring[x][2][1])
    lo_f, hi_f = ring[b][0][1] * 1.004, ring[b][2][1] * 0.996
    n_lo = math.ceil(lo_f / F_REF * 8) / 8
    n_hi = math.floor(hi_f / F_REF * 8) / 8
    out = []
    for tag, nn in (("band%d_low" % b, n_lo), ("band%d_high" % b, n_hi)):
        m, n = int(nn), int(round((nn - int(nn)) * 8))
        if 16 <= m <= 23 or (m == 24 and n == 0):
            out.append((tag, m, n))
    return out


def start_period_ps(params):
    """The ring's period at its start (band 8 at the search code, 456: the logic's reset values),
    from the fitted tuning of band 8 between fine 0 and 2048 (near enough to spread the start
    phases evenly over one period)."""
    ring = params["ring"]
    f0, f1 = ring[8][0][1], ring[8][1][1]
    f = f0 + (f1 - f0) * 456.0 / 2048.0
    return 1e12 / f


def main():
    if not RUN:
        die("SIGNOFF_DIR is not set")
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(k):
            die(k + " is not set")
    say("model bench at corner %s, run folder %s" % (CORNER, RUN))
    # 1. decks
    for name in decks("ring"):
        spice(name)
    for name in decks("tail"):
        spice(name)
    for name in decks("blocks"):
        spice(name)
    nb = os.path.join(ROOT, "model", "noise_budget.py")
    ndir = os.path.join(RUN, "noise")
    if os.path.exists(nb):
        os.makedirs(ndir, exist_ok=True)
        run("noise_budget decks", [sys.executable, nb, "decks", ndir], cwd=ROOT)
        run("noise_budget run", [sys.executable, nb, "run", ndir, "--jobs", "1"], cwd=ROOT)
        run("noise_budget fit", [sys.executable, nb, "fit", ndir], cwd=ROOT)
        noise_json = os.path.join(ndir, "noise.json")
        say("noise: model/noise_budget.py at this corner (every figure an estimate)")
    else:
        nb = None
        noise_json = os.path.join(ROOT, "tests", "cases", "noise_hand_estimate.json")
        say("noise: model/noise_budget.py is not on this branch; the model reads the hand-written "
            "estimate tests/cases/noise_hand_estimate.json (not a measurement)")
    # 2. fit
    out = run("fit.py", [sys.executable, os.path.join(ROOT, "model", "fit.py"), RUN, noise_json], cwd=ROOT)
    for line in out.splitlines():
        say(line.strip())
    params = json.load(open(os.path.join(RUN, "params.json")))
    # 3. model
    run("iverilog", ["iverilog", "-g2012", "-o", os.path.join(RUN, "model.vvp")] + SV, cwd=ROOT)
    figs = []
    seed = [SEED]

    def next_seed():
        seed[0] += 1
        return "+seed=%d" % seed[0]
    t_start = start_period_ps(params)
    lock_cases = [("frac_23_7_ph%d" % i, 23, 7, 1, i * t_start / 8.0) for i in range(8)]
    others = [("int_24", 24, 0, 0), ("int_16", 16, 0, 0), ("frac_16_2", 16, 2, 1), ("frac_20_4", 20, 4, 1)]
    others += [(tag, m, n, 1) for tag, m, n in band_cases(params)]
    # one start phase each, 3/8 of the start period apart (every eighth in turn)
    lock_cases += [(tag, m, n, fr, ((3 * k) % 8) * t_start / 8.0) for k, (tag, m, n, fr) in enumerate(others)]
    worst, asserts, lol_lock, runts, lol_cases = 0.0, 0, 0, 0, 0
    run_arg = "+run_us=%g" % RUN_US
    for tag, m, n, fr, ph in lock_cases:
        r = vvp("lock_" + tag, ["+case=lock", run_arg, "+m=%d" % m, "+n=%d" % n, "+frac=%d" % fr,
                                "+ring_delay_ps=%.1f" % ph, next_seed()])
        lt, l1 = r.get("lock_us", -1.0), r.get("first_lock_us", -1.0)
        say("lock case %s: (m, n) (%d, %d) %s, ring start %.0f ps late: %s (first lock %s, losses "
            "of lock after it %d), band %d fine %d, assertion failures %d, runts %d"
            % (tag, m, n, "fractional" if fr else "integer", ph,
               ("%.3f us" % lt) if lt >= 0 else "not locked at en + %g us" % RUN_US,
               ("%.3f us" % l1) if l1 >= 0 else "none", r.get("lol_rises", -1),
               r.get("band", -1), r.get("fine", -1), r.get("asserts", -1), r.get("runts", -1)))
        figs.append(("lock_us_" + tag, lt if lt >= 0 else RUN_US))
        worst = max(worst, lt if lt >= 0 else RUN_US)
        asserts += int(r.get("asserts", 0))
        runts += int(r.get("runts", 0))
        lol_cases += int(r.get("lol_rises", 0) > 0)
    # the same cases with no noise (the DCO's and the reference's): what the loop and the logic
    # do by themselves, printed beside the rows (lock_noiseless_us)
    worst_nl = 0.0
    for tag, m, n, fr, ph in lock_cases:
        r = vvp("lock_nl_" + tag, ["+case=lock", run_arg, "+m=%d" % m, "+n=%d" % n, "+frac=%d" % fr,
                                   "+ring_delay_ps=%.1f" % ph, "+noise=0", next_seed()])
        lt = r.get("lock_us", -1.0)
        say("lock case %s with no noise: %s, losses of lock after the first %d"
            % (tag, ("%.3f us" % lt) if lt >= 0 else "not locked at en + %g us" % RUN_US, r.get("lol_rises", -1)))
        worst_nl = max(worst_nl, lt if lt >= 0 else RUN_US)
        asserts += int(r.get("asserts", 0))
    figs.append(("lock_noiseless_us", worst_nl))
    jit = [("frac_24_0", 24, 0, 1, [])]
    if CORNER == "tt":
        jit += [("frac_23_7", 23, 7, 1, []), ("int_24", 24, 0, 0, []), ("nl_23_7", 23, 7, 1, ["+noise=0"])]
    jres = {}
    for tag, m, n, fr, extra in jit:
        te = os.path.join(RUN, "te_%s.txt" % tag)
        r = vvp("jitter_" + tag, ["+case=jitter", "+m=%d" % m, "+n=%d" % n, "+frac=%d" % fr,
                                  "+os=4", "+te=" + te, next_seed()] + extra)
        if r.get("no_lock"):
            say("jitter run %s: not locked by en + 20 us; the record starts there all the same" % tag)
        if r.get("lock_end") != 1:
            say("jitter run %s: lock was low at the record's end" % tag)
        d = read_te(te)
        if len(d) < 4 * 65536:
            die("jitter run %s: %d samples, %d expected" % (tag, len(d), 4 * 65536))
        j1, j4, te1 = jitter_figures(d, 4)
        jres[tag] = (j1, j4, d)
        asserts += int(r.get("asserts", 0))
        lol_lock += int(r.get("lol_rises", 0))
        say("jitter run %s: (m, n) (%d, %d) %s, 2^16 cycles: %.3f ps rms at 25 MHz sampling, %.3f ps "
            "at 100 MHz, fb - ref rms %.2f ps, lol rises %d, assertion failures %d"
            % (tag, m, n, "fractional" if fr else "integer", j1, j4, float(np.std(d[::4, 2])),
               r.get("lol_rises", -1), r.get("asserts", -1)))
    # 4. figures
    p = params
    f6 = p["_figures"]
    figs += [("kdco_khz_per_lsb", f6["kdco_hz_per_lsb"] / 1e3), ("band_600", f6["band_600"]),
             ("pushing_static_pct_per_pct", f6["pushing_static"]),
             ("pushing_tone_pct_per_pct", f6["pushing_tone"]),
             ("dac_tau_ns", p["dac_tau"] * 1e9), ("bias_ready_ns", p["bias_ready"] * 1e9),
             ("dac_fast_step_pct", p["dac_fast_step"] * 100),
             ("dac_settle_pct", p["dac_settle"] * 100), ("dac_settle_tau_us", p["dac_settle_tau"] * 1e6),
             ("bbpd_offset_ps", p["bbpd_offset"] * 1e12), ("bbpd_window_ps", p["bbpd_window"] * 1e12),
             ("div_first_rises", p["div_first_rises"]), ("div_first_hops", p["div_first_hops"]),
             ("tap_err_max_ps", max(abs(x) for x in p["tap_err"]) * 1e12)]
    W = p["noise_white"]
    alias = math.sqrt(W / (p["noise_f0"] ** 2) / 12.5e6) * 1e12
    figs.append(("alias_white_est_ps", alias))
    figs.append(("jitter_frac_24_0_ps", jres["frac_24_0"][0]))
    if CORNER == "tt":
        jf = max(jres["frac_24_0"][0], jres["frac_23_7"][0])
        figs += [("jitter_frac_23_7_ps", jres["frac_23_7"][0]),
                 ("jitter_frac_os4_ps", max(jres["frac_24_0"][1], jres["frac_23_7"][1])),
                 ("jitter_int_os4_ps", jres["int_24"][1])]
        figs.append(("jitter_frac_noiseless_ps", jres["nl_23_7"][0]))
    figs += [("model_assert_failures", asserts), ("lol_rises_in_lock", lol_lock), ("runt_pulses", runts),
             ("lock_cases_lost", lol_cases)]
    cpu_total = sum(CPU.values())
    log("CPU by step: " + ", ".join("%s %.1f s" % kv for kv in CPU.items()))
    log("CPU total %.1f s" % cpu_total)
    if nb:
        tot = jres["frac_23_7"][0] if CORNER == "tt" else jres["frac_24_0"][0]
        pj = os.path.join(RUN, "noise_loop.json")    # the tracking gear at its reset gains
        json.dump({"kp_lsb": 4.0, "ki_lsb": 1.0 / 8, "kdco_hz_per_lsb": f6["kdco_hz_per_lsb"]},
                  open(pj, "w"))
        out = run("noise_budget report", [sys.executable, nb, "report", ndir, "--model-total-ps",
                                          "%.4f" % tot, "--params", pj], cwd=ROOT)
        for line in out.splitlines():
            if " = " in line:
                die("noise_budget report printed a line with ' = ': %s" % line)
            say(line)
    for k, v in figs:
        print("%s = %.6g" % (k, v))
    if CORNER == "tt":
        print("jitter_frac_ps = %.6g" % jf)
        print("jitter_int_ps = %.6g" % jres["int_24"][0])
    print("lock_us = %.6g" % worst)
    print("cpu_s = %.1f" % cpu_total)


if __name__ == "__main__":
    main()
