#!/usr/bin/env python3
"""The spur bench of mudlark-phase (row spur: worst fractional spur over n = 1 to 7, tap errors
measured on the same sample; the architecture, section 6: measured tap errors -> model,
n = 1...7, 2^12 noiseless cycles).

signoff runs it once for each mismatch sample through benches/spur/run.sh, with the taps bench's
cells and environment (SIGNOFF_HEADER with the sample's seed, SIGNOFF_NETLIST, SIGNOFF_DIR).

1. The sample's tap errors. The taps bench's own measurement of this sample (benches/taps/taps.py:
   the analog top on transistors, tap_err0_ps .. tap_err7_ps: each restored tap's edge at the
   selector output against k T/8 after tap 0's, at 600 MHz, (m, n) = (16, 7)), run here again in
   the subfolder taps/ (the same header, netlist and seed, so the same mismatch draws; benches
   share no results). A failed measurement or one missing a figure fails this bench for the sample.
2. The model. The real-number model (model/*.sv around the logic mudlark_ctrl, Icarus; the
   cases in benches/spur/spur_case.sv) with the parameters the logic bench uses, the model
   bench's fit at the typical corner (tests/cases/logic_params_tt.txt, its comment lines
   dropped), in which the sample's eight errors stand in place of the fit's tap_err lines (the
   fit's come from the model bench's ring deck, without mismatch; the measured ones contain
   them). The model takes tap errors in tap_buf (each tap t_k's edges delayed by e_k), which
   phase_sel, the pointer's window check and the cycle counter read; the output clock is t0.
   Noise off (the DCO's and the reference's), phase mode.
   The top of the range in fractional mode: m = 23, n = 1 ... 7, 25 MHz x (23 + n/8) =
   578.125 ... 596.875 MHz (the specification's range ends at 600 MHz, which is m = 24, n = 0,
   integer in effect: m = 23 holds the highest fractional settings, and the taps were measured
   at 600 MHz). For each n: lock from enable (band search included), 1024 reference cycles of
   settling in the tracking gear, then 2^12 reference cycles of the output's time error TE
   (t0 against the ideal clock of N f_ref, eight samples a reference cycle: 200 MHz, so nothing
   below 100 MHz folds).
3. The spectrum. TE less its mean and linear trend, Hann window, amplitude spectrum A(f) (one
   sided, ps, the window's coherent gain taken out). A phase modulation of the output by a tone
   of A ps at offset f_m puts each sideband at
       S = 20 log10(pi f_out A)  dBc        (beta = 2 pi f_out A, S = 20 log10(beta / 2)).
   The fractional spurs lie at the offsets q g f_ref / 8 (g = gcd(n, 8): the pattern of taps
   the divider launches fb from repeats every 8 / g reference cycles), q = 1, 2, ..., below
   100 MHz, less the multiples of f_ref (the reference's own harmonics): each is a whole bin of
   the 2^12-cycle record (bin spacing f_ref / 4096), read at its bin. spur_nN_dbc is the largest
   for n = N; worst_dbc the largest over n = 1..7, with its n (worst_n) and offset
   (worst_offset_mhz).
   Beside them, not judged: the same runs with every tap error 0 (the loop's own noiseless
   pattern at those offsets: zero_err_worst_dbc), and the largest tone elsewhere in the
   spectrum (the bang-bang loop's noiseless limit cycle, which noise turns into a floor:
   other_tone_worst_dbc with its offset).
4. The check on a known case, in this bench's log, every run: tap 3 alone with an error of
   E_CHECK ps, every other 0, n = 7 (every tap launches fb once in 8 periods), the loop opened
   once locked (the ring's current, band and divider pins held: the DCO at one frequency): the
   fb edge times carry E_CHECK once every 8 periods, a pulse train whose lines at q f_fb / 8 are
   E_CHECK / 4 one-sided for q = 1, 2, 3 (E_CHECK / 8 at q = 4), by hand. The model's fb edge
   times through the same spectrum must give that within 1 % (check_model_ps against
   check_hand_ps), else the bench fails. And the spectrum code on a synthetic tone of known
   amplitude at a fractional bin (said on the output).

  spur.py bench                        the bench (signoff's environment)
  spur.py model DIR e0,e1,...,e7       the model part alone on given tap errors (ps) in DIR
                                       (development: given tap errors, e.g. a taps run's)
Figures are printed once each as 'name = number'; other lines avoid ' = '. The bench exits
non-zero when a simulation or a check fails or the measurement can't serve.
"""
import json
import math
import os
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "taps"))
import benchio  # noqa: E402
from benchio import log, say, die, child_cpu  # noqa: E402

benchio.NAME = "spur bench"
F_REF = 25e6
M = 23                              # the top of the range in fractional mode (above)
NS = range(1, 8)
CYCLES = 4096                       # 2^12 reference cycles recorded after settling
SETTLE = 1024                       # tracking-gear cycles after lock before the record
OS = 8                              # TE samples a reference cycle
F_MAX = OS * F_REF / 2              # offsets read up to here (100 MHz)
E_CHECK = 5.0                       # ps, the known case's single tap error
K_CHECK = 3                         # its tap
PARAMS = os.path.join(ROOT, "tests", "cases", "logic_params_tt.txt")
SV = ["model/mudlark_model_pkg.sv", "model/bias_gen.sv", "model/dco_dac.sv", "model/dco_core.sv",
      "model/tap_buf.sv", "model/phase_sel.sv", "model/pointer.sv", "model/mod_counter.sv",
      "model/cycle_counter.sv", "model/bbpd.sv", "model/out_buf.sv", "model/mudlark_model.sv",
      "rtl/reset_sync.sv", "rtl/cdc_sync.sv", "rtl/fb_monitor.sv", "rtl/mudlark_regs.sv",
      "rtl/freq_calc.sv", "rtl/lock_detect.sv", "rtl/mudlark_seq.sv", "rtl/dlf.sv",
      "rtl/mudlark_ctrl.sv", "benches/spur/spur_case.sv"]


# ------------------------------------------------------------------ spectrum
def amplitude_spectrum(x, fs):
    """One-sided amplitude spectrum of x (mean and linear trend removed, Hann window, its
    coherent gain taken out): (frequencies, amplitudes in x's unit)."""
    x = np.asarray(x, dtype=float)
    k = np.arange(len(x))
    x = x - np.polyval(np.polyfit(k, x, 1), k)
    w = np.hanning(len(x) + 1)[:-1]           # periodic Hann: a whole-bin tone stays in its bin
    X = np.fft.rfft(x * w)
    a = 2.0 * np.abs(X) / w.sum()
    a[0] = a[0] / 2.0
    if len(x) % 2 == 0:
        a[-1] = a[-1] / 2.0
    return np.fft.rfftfreq(len(x), 1.0 / fs), a


def frac_bins(n, cycles, nsamp):
    """Bins of the fractional offsets q g f_ref / 8 in a record of `cycles` reference cycles
    (nsamp samples), less the reference's harmonics."""
    g = math.gcd(n, 8)
    step = g * cycles // 8
    out = []
    b = step
    while b <= nsamp // 2:
        if b % cycles != 0:
            out.append(b)
        b += step
    return out


def dbc(a_ps, f_out):
    return 20.0 * math.log10(max(math.pi * f_out * a_ps * 1e-12, 1e-300))


# ------------------------------------------------------------------ model runs
def params_file(path, errs_ps):
    """The logic bench's parameter file with these tap errors in place of the fit's."""
    lines = [ln for ln in open(PARAMS) if not ln.startswith("#")]
    if not any(ln.split()[:1] == ["end"] for ln in lines):
        die("%s has no 'end' line" % PARAMS)
    n_tap = sum(1 for ln in lines if ln.split()[:1] == ["tap_err"])
    if n_tap != 8:
        die("%s has %d tap_err lines, not 8" % (PARAMS, n_tap))
    out = [ln for ln in lines if ln.split()[:1] != ["tap_err"]]
    at = next(i for i, ln in enumerate(out) if ln.split()[:1] == ["end"])
    out[at:at] = ["tap_err %d %.6e\n" % (k, e * 1e-12) for k, e in enumerate(errs_ps)]
    with open(path, "w") as fh:
        fh.writelines(out)


def vvp(run, name, args):
    c0, w0 = child_cpu(), time.time()
    logp = os.path.join(run, name + ".vlog")
    with open(logp, "w") as fh:
        p = subprocess.run(["vvp", "-n", "spur.vvp"] + args, cwd=run, stdout=fh, stderr=subprocess.STDOUT)
    text = open(logp, errors="replace").read()
    log("%s: %.1f s CPU, %.1f s wall, exit %d" % (name, child_cpu() - c0, time.time() - w0, p.returncode))
    if p.returncode != 0:
        die("%s failed (exit %d); see %s.vlog" % (name, p.returncode, name))
    r = {}
    for ln in text.splitlines():
        w = ln.split()
        if len(w) == 3 and w[0] == "R":
            r[w[1]] = float(w[2])
    if r.get("done") != 1:
        die("%s did not reach its end; see %s.vlog" % (name, name))
    bad = [k for k in ("no_lock", "refused") if k in r]
    if r.get("asserts", 1) != 0 or r.get("div_errors", 1) != 0 or bad:
        die("%s: asserts %s, div_errors %s%s; see %s.vlog" % (name, r.get("asserts"), r.get("div_errors"),
                                                             (", " + ", ".join(bad)) if bad else "", name))
    return r


def closed(run, tag, n, params):
    te = "te_%s.txt" % tag
    r = vvp(run, "closed_" + tag, ["+params=" + params, "+case=closed", "+m=%d" % M, "+n=%d" % n,
                                   "+settle=%d" % SETTLE, "+cycles=%d" % CYCLES, "+os=%d" % OS, "+te=" + te])
    if r.get("lock_end") != 1 or r.get("lol_rises") != 0:
        die("closed_%s: the loop did not hold lock over the record (lock_end %s, lol rises %s)"
            % (tag, r.get("lock_end"), r.get("lol_rises")))
    d = np.loadtxt(os.path.join(run, te), comments="#")
    if d.ndim != 2 or d.shape[0] < CYCLES * OS:
        die("%s: %d samples, %d expected" % (te, 0 if d.ndim != 2 else d.shape[0], CYCLES * OS))
    x = d[:CYCLES * OS, 1]
    f, a = amplitude_spectrum(x, OS * F_REF)
    f_out = (M + n / 8.0) * F_REF
    fb = frac_bins(n, CYCLES, len(x))
    spurs = [(float(f[b]), float(a[b]), dbc(a[b], f_out)) for b in fb]
    worst = max(spurs, key=lambda s: s[1])
    # the largest tone elsewhere: every bin that is no fractional offset, no reference harmonic
    # and not next to either (the window's main lobe)
    mask = np.ones(len(a), bool)
    mask[:3] = False
    for b in fb + list(range(CYCLES, len(a), CYCLES)):
        mask[max(b - 2, 0):b + 3] = False
    i = int(np.argmax(np.where(mask, a, 0.0)))
    other = (float(f[i]), float(a[i]), dbc(a[i], f_out))
    return dict(n=n, f_out=f_out, spurs=spurs, worst=worst, other=other, te_rms_ps=float(np.std(x)),
                te_pp_ps=float(np.ptp(x)), band=r.get("band"), fine=r.get("fine"), lock_us=r.get("lock_us"))


def check_known(run):
    """The known case (module docstring, 4): tap K_CHECK alone at E_CHECK ps, loop open, n = 7."""
    errs = [0.0] * 8
    errs[K_CHECK] = E_CHECK
    p = "params_check.txt"
    params_file(os.path.join(run, p), errs)
    r = vvp(run, "open_check", ["+params=" + p, "+case=open", "+m=%d" % M, "+n=7", "+settle=64",
                                "+cycles=%d" % CYCLES, "+fb=fb_check.txt"])
    d = np.loadtxt(os.path.join(run, "fb_check.txt"), comments="#")
    if d.ndim != 2 or d.shape[0] < CYCLES:
        die("fb_check.txt: too few fb edges")
    t = d[:CYCLES, 1]
    f_fb = 1e12 * (len(t) - 1) / (t[-1] - t[0])
    f, a = amplitude_spectrum(t, f_fb)
    lines = []
    for q in (1, 2, 3, 4):
        b = q * CYCLES // 8
        hand = E_CHECK / 4.0 if q < 4 else E_CHECK / 8.0
        lines.append((q, float(a[b]), hand))
    worst_rel = max(abs(m - h) / h for q, m, h in lines)
    # the synthetic tone: 3 ps at the fractional bin 3 f_ref / 8 of a closed-loop record's length
    nsamp = CYCLES * OS
    b = 3 * CYCLES // 8
    k = np.arange(nsamp)
    _, a_syn = amplitude_spectrum(3.0 * np.cos(2 * np.pi * b * k / nsamp + 0.7) + 1e-3 * k, OS * F_REF)
    return dict(lines=lines, worst_rel=worst_rel, f_fb=f_fb, f_dco=r.get("f_dco_hz"),
                synthetic=float(a_syn[b]))


def model_part(run, errs_ps):
    """Steps 2-4 on the eight tap errors (ps); prints the figures; returns the record."""
    c0 = child_cpu()
    t0 = time.time()
    vvp_path = os.path.join(run, "spur.vvp")
    p = subprocess.run(["iverilog", "-g2012", "-o", vvp_path] + SV, cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        die("iverilog failed:\n" + p.stdout[-2000:] + p.stderr[-2000:])
    say("tap errors of the sample (ps, taps 0 to 7): " + " ".join("%.3f" % e for e in errs_ps))
    say("parameters: %s (the model bench's fit at the typical corner), its tap_err lines replaced "
        "by the sample's" % os.path.relpath(PARAMS, ROOT))
    # the known case first: a method that fails it judges nothing
    ck = check_known(run)
    say("check, known case: tap %d alone at %.1f ps, n 7, loop open (DCO %.3f MHz, fb %.4f MHz)" % (K_CHECK, E_CHECK, ck["f_dco"] / 1e6, ck["f_fb"] / 1e6))
    for q, m, h in ck["lines"]:
        say("check: fb edge-time line at %d f_fb/8: model %.4f ps, by hand %.4f ps (E/%d)"
            % (q, m, h, 4 if q < 4 else 8))
    say("check: synthetic tone of 3 ps at 3 f_ref/8 in a %d-sample record reads %.4f ps" % (CYCLES * OS, ck["synthetic"]))
    if ck["worst_rel"] > 0.01 or abs(ck["synthetic"] - 3.0) > 0.003:
        die("the known case is off: worst relative difference %.4f (limit 0.01), synthetic %.4f ps"
            % (ck["worst_rel"], ck["synthetic"]))
    say("check passed: the model's lines within %.3f %% of the hand values" % (100 * ck["worst_rel"]))
    params_file(os.path.join(run, "params.txt"), errs_ps)
    params_file(os.path.join(run, "params_zero.txt"), [0.0] * 8)
    res, zero = [], []
    for n in NS:
        res.append(closed(run, "n%d" % n, n, "params.txt"))
        zero.append(closed(run, "zero_n%d" % n, n, "params_zero.txt"))
    for r, z in zip(res, zero):
        fw, aw, sw = r["worst"]
        say("n %d (%.3f MHz, band %d fine %d, lock %.2f us): worst fractional spur %.2f dBc at %.4f MHz "
            "(%.3f ps); tap errors 0: %.2f dBc at %.4f MHz; other tone %.2f dBc at %.4f MHz; TE rms %.2f ps"
            % (r["n"], r["f_out"] / 1e6, r["band"], r["fine"], r["lock_us"], sw, fw / 1e6, aw,
               z["worst"][2], z["worst"][0] / 1e6, r["other"][2], r["other"][0] / 1e6, r["te_rms_ps"]))
    w = max(res, key=lambda r: r["worst"][2])
    wz = max(zero, key=lambda r: r["worst"][2])
    wo = max(res, key=lambda r: r["other"][2])
    with open(os.path.join(run, "spur.json"), "w") as fh:
        json.dump(dict(tap_err_ps=errs_ps, runs=res, zero=zero, check=ck, m=M, cycles=CYCLES, os=OS,
                       seed=os.environ.get("SIGNOFF_SEED", ""), corner=os.environ.get("SIGNOFF_CORNER", "")),
                  fh, indent=1)
    out = [("spur_n%d_dbc" % r["n"], r["worst"][2]) for r in res]
    out += [("zero_err_worst_dbc", wz["worst"][2]),
            ("other_tone_worst_dbc", wo["other"][2]), ("other_tone_offset_mhz", wo["other"][0] / 1e6),
            ("check_hand_ps", ck["lines"][0][2]), ("check_model_ps", ck["lines"][0][1]),
            ("cpu_model_s", child_cpu() - c0), ("wall_model_s", time.time() - t0),
            ("worst_n", w["n"]), ("worst_offset_mhz", w["worst"][0] / 1e6), ("worst_dbc", w["worst"][2])]
    for k, v in out:
        print("%s = %.6g" % (k, v), flush=True)


def bench():
    """The sample's own taps measurement (taps.py measure in the subfolder taps/ of this run's
    folder: the same header, netlist and seed as the taps bench's run of the sample, so the same
    mismatch draws; measured again here, since benches share no results), then the model part."""
    run = os.environ.get("SIGNOFF_DIR", "")
    if not run:
        die("SIGNOFF_DIR is not set")
    tdir = os.path.join(run, "taps")
    os.makedirs(tdir, exist_ok=True)
    say("the sample's taps measurement (seed %s) in %s" % (os.environ.get("SIGNOFF_SEED", "none"), tdir))
    with open(os.path.join(tdir, "measure.out"), "w") as out, \
            open(os.path.join(tdir, "measure.err"), "w") as err:
        r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "taps", "taps.py"), "measure"],
                           cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=tdir), stdout=out, stderr=err)
    text = open(os.path.join(tdir, "measure.out")).read()
    if r.returncode != 0:
        die("the taps measurement of this sample failed (exit %d); see taps/measure.err" % r.returncode)
    vals = {}
    for line in text.splitlines():
        if line.count(" = ") == 1:
            k, v = line.split(" = ")
            try:
                vals[k.strip()] = float(v)
            except ValueError:
                die("the taps measurement printed an unparsed figure line: %r" % line)
    need = ["tap_err%d_ps" % k for k in range(8)] + ["f_mhz", "spacing_error_ps"]
    missing = [k for k in need if k not in vals]
    if missing:
        die("the taps measurement printed no %s" % ", ".join(missing))
    errs = [vals["tap_err%d_ps" % k] for k in range(8)]
    say("taps measurement: %.3f MHz, spacing error %.3f ps" % (vals["f_mhz"], vals["spacing_error_ps"]))
    model_part(run, errs)


if __name__ == "__main__":
    if sys.argv[1:2] == ["bench"]:
        bench()
    elif sys.argv[1:2] == ["model"] and len(sys.argv) == 4:
        os.makedirs(sys.argv[2], exist_ok=True)
        e = [float(x) for x in sys.argv[3].split(",")]
        if len(e) != 8:
            die("eight tap errors, please")
        model_part(os.path.abspath(sys.argv[2]), e)
    else:
        die("usage: spur.py bench | model DIR e0,...,e7")
