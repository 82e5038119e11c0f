#!/usr/bin/env python3
"""The fractional spur of mudlark-phase from one sample's measured tap errors (row spur: worst
fractional spur over n = 1 to 7, tap errors taken from the mismatch bench; the architecture,
section 6, and the design review's R28). The taps bench (benches/taps/taps.py) calls it on each
mismatch sample once that sample's taps are measured, so the row's figure is the taps bench's
(taps.spur_worst_dbc).

1. The tap errors. The taps measurement writes tap_errors.txt in its run folder: eight lines
   "k e_k" (k = 0..7 once each, e_k in ps: restored tap k's edge at the selector output against
   k T/8 after tap 0's, at 600 MHz). read_tap_file() refuses a missing file, a line that is not
   two numbers, a k outside 0..7 or given twice, a k missing, or a value that is not finite.
2. The model. The real-number model (model/*.sv around the logic mudlark_ctrl, Icarus; the cases
   in benches/taps/spur_case.sv) with the parameters the logic bench uses: the model bench's fit
   at the typical corner with the DCO's noise scaled to the architecture's jitter budget
   (tests/cases/logic_params_tt.txt, its comment lines dropped), in which the sample's eight
   errors stand in place of the fit's tap_err lines. The model takes tap errors in tap_buf (each
   tap t_k's edges delayed by e_k), which phase_sel, the pointer's window check and the cycle
   counter read; the output clock is t0. Phase mode.
   The top of the range in fractional mode: m = 23, n = 1 ... 7 (578.125 ... 596.875 MHz; 600 MHz
   is m = 24, n = 0, integer in effect). For each n: lock from enable (band search included),
   SETTLE reference cycles in the tracking gear, then CYCLES reference cycles (CYCLES_NL for the
   noiseless runs) of the output's time error TE (t0 against the ideal clock of N f_ref, OS samples a reference cycle: 200 MHz, so
   nothing below 100 MHz folds). Each n runs twice:
     with the model's budgeted noise on (the DCO's white and flicker frequency noise and the
       reference's floor, fixed seed SEED + n, the same on every sample): the row's figure. A
       bang-bang loop locks its noiseless +-KP limit cycle onto any periodic pattern (the
       design review, R28), which the DCO's own noise breaks up in the product;
     noiseless, printed beside it (spur_noiseless_worst_dbc), not judged.
3. The spectrum. TE less its mean and linear trend, Hann window, amplitude spectrum A(f) (one
   sided, ps, the window's coherent gain taken out). A phase modulation of the output by a tone
   of A ps at offset f_m puts each sideband at
       S = 20 log10(pi f_out A)  dBc        (beta = 2 pi f_out A, S = 20 log10(beta / 2)).
   The fractional spurs lie at the offsets q g f_ref / 8 (g = gcd(n, 8): the pattern of taps
   the divider launches fb from repeats every 8 / g reference cycles), q = 1, 2, ..., below
   100 MHz, less the multiples of f_ref: each is a whole bin of the record (bin spacing
   f_ref / cycles), read at its bin. spur_worst_dbc is the largest over n = 1..7 and its
   offsets, with its n and offset.
   The noise floor per bin (noisy runs): at each fractional bin, the rms of the bins from 4 to
   40 bins away on either side (other fractional offsets and the reference's harmonics, with
   their main lobes, left out), in dBc as a tone; spur_floor_dbc is the highest over every
   fractional bin and n. A record whose floor is not at least FLOOR_MARGIN_DB under the row's
   limit can't judge it: the part fails.
4. The known case (`spur.py check DIR`, the test of this measurement, tests/spur_test.sh): tap 3
   alone with an error of E_CHECK ps, every other 0, n = 7 (every tap launches fb once in 8
   periods), the loop opened once locked (the ring's current, band and divider pins held: the
   DCO at one frequency), noiseless: the fb edge times carry E_CHECK once every 8 periods, a
   pulse train whose lines at q f_fb / 8 are E_CHECK / 4 one-sided for q = 1, 2, 3 (E_CHECK / 8
   at q = 4), by hand. The model's fb edge times through the same spectrum must give each within
   CHECK_DB of that; a synthetic tone of 3 ps at a fractional bin must read 3 ps within 0.1 %.

  spur.py model DIR TAPFILE    the model part on a tap-error file, in DIR (the taps bench calls
                               model_part() itself with its own tap_errors.txt)
  spur.py check DIR            the known case, in DIR
Figures are printed once each as 'name = number'; other lines avoid ' = '. The part exits
non-zero when the tap file can't be read, a simulation fails or loses lock, the floor is too
high, or the known case is off.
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
import benchio  # noqa: E402
from benchio import log, say, die, child_cpu  # noqa: E402

F_REF = 25e6
M = 23                              # the top of the range in fractional mode (above)
NS = range(1, 8)
CYCLES = 4096                       # 2^12 reference cycles recorded after settling: bins of 6.1 kHz;
                                    # the floor per bin sits 23 dB under the limit on sample 2's
                                    # errors (build/run/spur1, run by hand at commit c56f8a5)
CYCLES_NL = 2048                    # the noiseless runs' record: their lines are the limit cycle's,
                                    # whole bins of 2^11 cycles as of 2^12 (q g f_ref / 8)
SETTLE = 256                        # tracking-gear cycles after lock before the record (lock needs
                                    # the tracking gear settled within 50 ps already)
OS = 8                              # TE samples a reference cycle
SEED = 20261224                     # noise seed of the noisy runs: SEED + n, on every sample
LIMIT_DBC = -35.0                   # the row's limit (specification, Rows: fractional spur)
FLOOR_MARGIN_DB = 10.0              # the floor per bin must sit this far under the limit
FLOOR_NEAR, FLOOR_FAR = 4, 40       # bins either side of a fractional bin that set its floor
E_CHECK = 5.0                       # ps, the known case's single tap error
K_CHECK = 3                         # its tap
CHECK_DB = 0.5                      # the known case's lines within this of the hand values
PARAMS = os.path.join(ROOT, "tests", "cases", "logic_params_tt.txt")
SV = ["model/mudlark_model_pkg.sv", "model/bias_gen.sv", "model/dco_dac.sv", "model/dco_core.sv",
      "model/tap_buf.sv", "model/phase_sel.sv", "model/pointer.sv", "model/mod_counter.sv",
      "model/cycle_counter.sv", "model/bbpd.sv", "model/out_buf.sv", "model/mudlark_model.sv",
      "rtl/reset_sync.sv", "rtl/cdc_sync.sv", "rtl/fb_monitor.sv", "rtl/mudlark_regs.sv",
      "rtl/freq_calc.sv", "rtl/lock_detect.sv", "rtl/mudlark_seq.sv", "rtl/dlf.sv",
      "rtl/mudlark_ctrl.sv", "benches/taps/spur_case.sv"]


# ------------------------------------------------------------------ the tap file
def write_tap_file(path, errs_ps):
    with open(path, "w") as fh:
        fh.write("# tap errors at the selector output, ps: k e_k (benches/taps/taps.py)\n")
        for k, e in enumerate(errs_ps):
            fh.write("%d %.6f\n" % (k, e))


def read_tap_file(path):
    """Eight tap errors (ps) from a tap file, or die saying what is wrong with it."""
    if not os.path.isfile(path):
        die("no tap-error file %s" % path)
    errs = {}
    for i, line in enumerate(open(path, errors="replace"), 1):
        w = line.split("#", 1)[0].split()
        if not w:
            continue
        if len(w) != 2:
            die("%s line %d: %d words, not 'k e_k'" % (path, i, len(w)))
        try:
            k, e = int(w[0]), float(w[1])
        except ValueError:
            die("%s line %d: not 'k e_k': %r" % (path, i, line.strip()))
        if not 0 <= k <= 7 or k in errs:
            die("%s line %d: tap %d out of 0..7 or given twice" % (path, i, k))
        if not math.isfinite(e):
            die("%s line %d: tap %d's error is not a number" % (path, i, k))
        errs[k] = e
    if sorted(errs) != list(range(8)):
        die("%s gives taps %s, not 0..7" % (path, sorted(errs)))
    return [errs[k] for k in range(8)]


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


def floor_amp(a, b, lines):
    """rms amplitude of the bins FLOOR_NEAR..FLOOR_FAR away from bin b on either side, the bins
    of `lines` (other tones) and their main lobes left out."""
    take = np.zeros(len(a), bool)
    take[max(b - FLOOR_FAR, 1):b - FLOOR_NEAR + 1] = True
    take[b + FLOOR_NEAR:min(b + FLOOR_FAR + 1, len(a))] = True
    for c in lines:
        take[max(c - 3, 0):c + 4] = False
    if take.sum() < 10:
        die("the floor about bin %d has %d bins" % (b, int(take.sum())))
    return float(np.sqrt(np.mean(a[take] ** 2)))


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


def compile_model(run):
    p = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(run, "spur.vvp")] + SV, cwd=ROOT,
                       capture_output=True, text=True)
    if p.returncode != 0:
        die("iverilog failed:\n" + p.stdout[-2000:] + p.stderr[-2000:])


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


def closed(run, tag, n, params, noise):
    te = "te_%s.txt" % tag
    cycles = CYCLES if noise else CYCLES_NL
    args = ["+params=" + params, "+case=closed", "+m=%d" % M, "+n=%d" % n, "+settle=%d" % SETTLE,
            "+cycles=%d" % cycles, "+os=%d" % OS, "+te=" + te]
    args += ["+noise=1", "+seed=%d" % (SEED + n)] if noise else ["+noise=0"]
    r = vvp(run, "closed_" + tag, args)
    if r.get("lock_end") != 1 or r.get("lol_rises") != 0:
        die("closed_%s: the loop did not hold lock over the record (lock_end %s, lol rises %s)"
            % (tag, r.get("lock_end"), r.get("lol_rises")))
    d = np.loadtxt(os.path.join(run, te), comments="#")
    if d.ndim != 2 or d.shape[0] < cycles * OS:
        die("%s: %d samples, %d expected" % (te, 0 if d.ndim != 2 else d.shape[0], cycles * OS))
    x = d[:cycles * OS, 1]
    f, a = amplitude_spectrum(x, OS * F_REF)
    f_out = (M + n / 8.0) * F_REF
    fb = frac_bins(n, cycles, len(x))
    lines = fb + list(range(cycles, len(a), cycles))
    spurs = [(float(f[b]), float(a[b]), dbc(a[b], f_out)) for b in fb]
    floors = [dbc(floor_amp(a, b, lines), f_out) for b in fb]
    worst = max(spurs, key=lambda s: s[1])
    return dict(n=n, f_out=f_out, spurs=spurs, worst=worst, floor_dbc=max(floors),
                te_rms_ps=float(np.std(x)), band=r.get("band"), fine=r.get("fine"), lock_us=r.get("lock_us"))


def model_part(run, tap_file):
    """Steps 1-3 on the tap file; prints the figures (spur_*)."""
    errs_ps = read_tap_file(tap_file)
    c0, t0 = child_cpu(), time.time()
    compile_model(run)
    say("spur: tap errors of the sample (ps, taps 0 to 7, %s): %s"
        % (os.path.basename(tap_file), " ".join("%.3f" % e for e in errs_ps)))
    say("spur: parameters %s (the model bench's fit at the typical corner, the DCO's noise at the "
        "jitter budget), its tap_err lines replaced by the sample's" % os.path.relpath(PARAMS, ROOT))
    params_file(os.path.join(run, "params.txt"), errs_ps)
    noisy = [closed(run, "n%d" % n, n, "params.txt", True) for n in NS]
    quiet = [closed(run, "nl_n%d" % n, n, "params.txt", False) for n in NS]
    for r, z in zip(noisy, quiet):
        fw, aw, sw = r["worst"]
        say("spur: n %d (%.3f MHz, band %d fine %d, lock %.2f us): worst fractional spur %.2f dBc at "
            "%.4f MHz (%.3f ps), floor per bin at most %.2f dBc, TE rms %.2f ps; noiseless %.2f dBc at %.4f MHz"
            % (r["n"], r["f_out"] / 1e6, r["band"], r["fine"], r["lock_us"], sw, fw / 1e6, aw,
               r["floor_dbc"], r["te_rms_ps"], z["worst"][2], z["worst"][0] / 1e6))
    w = max(noisy, key=lambda r: r["worst"][2])
    wz = max(quiet, key=lambda r: r["worst"][2])
    floor = max(r["floor_dbc"] for r in noisy)
    with open(os.path.join(run, "spur.json"), "w") as fh:
        json.dump(dict(tap_err_ps=errs_ps, runs=noisy, noiseless=quiet, m=M, cycles=CYCLES,
                       cycles_noiseless=CYCLES_NL, os=OS,
                       seed=SEED, sample=os.environ.get("SIGNOFF_SEED", ""),
                       corner=os.environ.get("SIGNOFF_CORNER", "")), fh, indent=1)
    out = [("spur_n%d_dbc" % r["n"], r["worst"][2]) for r in noisy]
    out += [("spur_noiseless_worst_dbc", wz["worst"][2]), ("spur_floor_dbc", floor),
            ("spur_te_rms_ps", max(r["te_rms_ps"] for r in noisy)),
            ("cpu_spur_s", child_cpu() - c0), ("wall_spur_s", time.time() - t0),
            ("spur_worst_n", w["n"]), ("spur_worst_offset_mhz", w["worst"][0] / 1e6)]
    for k, v in out:
        print("%s = %.6g" % (k, v), flush=True)
    if floor > LIMIT_DBC - FLOOR_MARGIN_DB:
        die("the noise floor per bin reaches %.2f dBc, less than %.0f dB under the limit: the record "
            "can't judge the row" % (floor, FLOOR_MARGIN_DB))
    print("spur_worst_dbc = %.6g" % w["worst"][2], flush=True)


def check_known(run):
    """The known case (module docstring, 4). Prints its lines; dies if they are off."""
    compile_model(run)
    errs = [0.0] * 8
    errs[K_CHECK] = E_CHECK
    params_file(os.path.join(run, "params_check.txt"), errs)
    r = vvp(run, "open_check", ["+params=params_check.txt", "+case=open", "+m=%d" % M, "+n=7",
                                "+settle=64", "+cycles=%d" % CYCLES, "+fb=fb_check.txt", "+noise=0"])
    d = np.loadtxt(os.path.join(run, "fb_check.txt"), comments="#")
    if d.ndim != 2 or d.shape[0] < CYCLES:
        die("fb_check.txt: too few fb edges")
    t = d[:CYCLES, 1]
    f_fb = 1e12 * (len(t) - 1) / (t[-1] - t[0])
    f, a = amplitude_spectrum(t, f_fb)
    say("check: tap %d alone at %.1f ps, n 7, loop open (DCO %.3f MHz, fb %.4f MHz)"
        % (K_CHECK, E_CHECK, r.get("f_dco_hz", float("nan")) / 1e6, f_fb / 1e6))
    worst_db = 0.0
    for q in (1, 2, 3, 4):
        b = q * CYCLES // 8
        hand = E_CHECK / 4.0 if q < 4 else E_CHECK / 8.0
        diff = 20.0 * math.log10(max(a[b], 1e-300) / hand)
        worst_db = max(worst_db, abs(diff))
        say("check: fb edge-time line at %d f_fb/8: model %.4f ps, by hand %.4f ps (E/%d), %.3f dB"
            % (q, a[b], hand, 4 if q < 4 else 8, diff))
    nsamp = CYCLES * OS
    b = 3 * CYCLES // 8
    k = np.arange(nsamp)
    _, a_syn = amplitude_spectrum(3.0 * np.cos(2 * np.pi * b * k / nsamp + 0.7) + 1e-3 * k, OS * F_REF)
    say("check: synthetic tone of 3 ps at 3 f_ref/8 in a %d-sample record reads %.4f ps" % (nsamp, a_syn[b]))
    print("check_worst_db = %.6g" % worst_db, flush=True)
    if worst_db > CHECK_DB or abs(a_syn[b] - 3.0) > 0.003:
        die("the known case is off: worst %.3f dB from the hand values (limit %.1f), synthetic %.4f ps"
            % (worst_db, CHECK_DB, a_syn[b]))
    say("check passed: every line within %.3f dB of the hand value" % worst_db)


if __name__ == "__main__":
    benchio.NAME = "spur"
    if sys.argv[1:2] == ["model"] and len(sys.argv) == 4:
        os.makedirs(sys.argv[2], exist_ok=True)
        model_part(os.path.abspath(sys.argv[2]), os.path.abspath(sys.argv[3]))
    elif sys.argv[1:2] == ["check"] and len(sys.argv) == 3:
        os.makedirs(sys.argv[2], exist_ok=True)
        check_known(os.path.abspath(sys.argv[2]))
    else:
        die("usage: spur.py model DIR TAPFILE | check DIR")
