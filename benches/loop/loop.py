#!/usr/bin/env python3
"""The loop bench of mudlark-phase: decks, runs and figures (the architecture, sections 4 to 6).

Fractional (m, n) = (23, 7): N = 23.875, 596.875 MHz from 25 MHz.  The loop filter
(rtl/dlf.sv) runs in XSPICE d_cosim (Icarus); each analog block is its behavioural view
(spice/beh/) or its transistors, chosen per run.  Every run is a plain ngspice deck written
into the work folder (signoff's $SIGNOFF_DIR, or --work); a run that must decide something
on the way pauses (`stop when`), writes what it has, calls this script (`shell ... stage`),
loads the answer (a one-line raw file of values), alters DC and pulse sources, and resumes:
no second start-up and no second operating point.

Runs
  band   the transistor DCO with bias_gen alone (each tap loaded as in the analog top), a
         chain of short runs, one deck each: the band nearest the target, a code near it,
         and the ring rail's running mean there (each run forces the rail to the last
         run's running mean during its operating point, until it holds); then the plate
         run (the off band loads' running charge, below) and the final run, the code stepped
         by 64 LSB with the plates at that charge: the gain, the DAC's code-step time
         constant, the rail at both codes.  Largest step 25 ps, as the transistor loop runs.
         The gain is the one measured gain of the bench (review R19): the step run's preset
         moves, the behavioural DCO and both runs' tracking gains (KP, KI) come from it.
  step   mudlark_analog on transistors, one run (25 ps largest step, 5 ps near each
         reference edge: GRID_STEP below), started settled:
         bias_gen and dco_dac from their operating point (en and fast high: their DC state),
         the ring rail at its running mean, the off plates at their running charge, so the
         DCO does not drift (review R15); a free-running pre-run part, loop open and the loop
         filter held by its preset, at the band run's code (review R11: presets from the same
         deck at this corner); the preset code set from the measured frequency, the reference
         placed STEP_OFFSET after the next fb edge, the preset released: ten reference
         cycles started near lock (review R10).  step_hold_ps (every judged cycle),
         count_errors, sign_errors, analog_power_mw.
  settle the settling run on the behavioural DCO and divider (frequency from the step run's
         first pre-run read, the band run's gain; transistor BBPD, 10 ps largest step), the
         same structure with the reference placed START_OFFSET after fb, ended once
         |fb - ref| has stayed within 25 ps for 30 cycles plus a margin (or at 3 us plus
         those cycles): settle_us, hold_error_ps.
  full   the settling run on mudlark_analog (make loop-full): the same, on transistors.
  bbpd   the BBPD alone, the reference's 40 ps edge against fb's own edge copied from the step
         run (its rehearsed edge), the loop's fine step: its decision threshold by bisection (the
         model's bbpd_offset; on an ideal 40 ps fb edge it sat 7 ps higher at tt).
  model  the real-number model (model/step.py: model/*.sv around mudlark_ctrl in Icarus) from
         the step run's start (band, preset code, gains, fb - ref at the first decision, the tap
         of the first judged fb edge), its parameters (P.json) from this bench's runs at this
         corner; model_error_pct, the larger of the pull-in time's difference and the rms
         difference of the trajectories e_k, each relative to the step run's own (row
         model_match; the architecture, section 6).
The runs go one after the other, except the settling run: it needs only the step run's pre-run
part (its reads and its rehearsed fb edge, read from the part written when the reference is
placed), so it runs beside the step run's closed cycles; the rehearsed edge is read again from
the whole step run and must be the same, or the settling run is made again after it.
Each run's CPU time goes to stderr as it ends, and a sum by run at the end.
Figures are printed once each as 'name = number'; the lines before them name the run that
made each figure.  Any other line avoids ' = '.
"""
import argparse
import json
import math
import re
import os
import resource
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
from fit import parse_meas  # noqa: E402  (a deck's "M name = value" lines, as model/fit.py reads them)
SELF = os.path.abspath(__file__)
F_REF = 25e6
T_REF = 1.0 / F_REF
M, NFRAC = 23, 7                       # (m, n)
N_DIV = M + NFRAC / 8.0                # 23.875
F_TARGET = N_DIV * F_REF               # 596.875 MHz
TAPS_PER_PERIOD = 8 * M + NFRAC        # 191 tap edges in one divider period
FINE_BITS = 12
REF_EDGE = 40e-12                      # reference edge, 0 to 100 %
MAX_PROCS = 2                          # ngspice processes of this bench at once (the settling
                                       # run beside the step run's closed cycles)
SETTLE_BAND = 25e-12                   # |fb - ref| band of settle_us
HOLD_CYCLES = 30
START_OFFSET = 100e-12                 # settling runs: reference placed this far after fb
STEP_OFFSET = 16e-12                   # step run: 15 to 20 ps asked; the step lands later than
                                       # placed by the ring's run over one reference period after
                                       # the rehearsed edge, by +0.58 / +3.16 / +0.40 ps at tt /
                                       # slow / fast on the extracted core at 17.5 ps (-20.66 ps
                                       # at slow, outside the window): aimed 1.5 ps low
STEP_WINDOW = (15e-12, 20e-12)
STEP_CYCLES = 10
DRIFT_MAX = 12.5e-12                   # step run: fb's open-loop drift over the ten cycles, at
                                       # most (0.75 LSB of residual at 20 kHz/LSB: 9.7 ps)
# settling runs end once settled and held: read every FULL_CHECK cycles, ended FULL_MARGIN
# cycles after the 30 held cycles that hold_error_ps needs, or at FULL_CAP (settled by 3 us
# and held 30 cycles after it, plus two)
FULL_CAP = 3e-6 + (HOLD_CYCLES + 2) * T_REF
FULL_CHECK = 5
FULL_MARGIN = 3
T_DIV = 4e-9                           # the divider's reset is released
T_F0 = 3e-9                            # pre-run frequency window starts (the DCO is kicked at 0)
T_STAGE1 = 36e-9                       # pre-run part: first read-out
T_READ0 = 20e-9                        # pre-run part: the first read starts (the current kick's
                                       # ring settles by about 20 ns: at slow its 4 ns windows ran
                                       # 598.0, 596.5, 596.7, 596.9 MHz from 8 to 24 ns; a read
                                       # from 3 ns ran 550 ppm fast in its first half at tt)
SETTLE_CODE = 12e-9                    # after a code change: the DAC's step, 95 % (band run tau)
READ_CODE = 16e-9                      # pre-run part: a read after a code change, at least
                                       # (10 ns reads scatter by about 1 LSB at 25 ps steps)
PRE_CAP = 600e-9                       # the pre-run part's room in the run's tstop (costs
                                       # nothing: the run ends where the stage stops it)
MAX_READS = 8                          # pre-run part: frequency reads before giving up
                                       # (a code asked for again is judged on the pooled reads,
                                       # below: the reads scatter by about 1 LSB, as much as the
                                       # 0.75 LSB asked, and at tt on the analog top with the
                                       # enables the preset hunted 2287-2291 through eight reads)
GUARD = 4.8e-9                         # the reference is placed from a pause this long before fb
                                       # (the keep-alive point after the pause, KEEP at most,
                                       # must come before the first edge's fine window)
TMAX_TR = 25e-12                       # largest step, transistor DCO (see below)
TMAX_BEH = 10e-12                      # largest step, behavioural DCO and divider
# Near each reference edge every loop run takes a fine step (design review, second turn, R17: at
# the loop's 25 ps step the BBPD's threshold with the real fb sat 7 ps off its converged value,
# since a coarse step delays fb's simulated edge and the decision by different amounts).  The
# reference is a PWL source, so it has breakpoints at its own edges (a pulse source altered in a
# pause gets none), with a breakpoint every GRID_STEP from GRID_BEFORE before each rising edge
# (fb's whole edge, for |fb - ref| up to 100 ps) to GRID_AFTER past it (the BBPD's sampling and
# regeneration): after each breakpoint ngspice cuts the step to a tenth of the smaller of the
# interval and the last step, then doubles it, so the steps there run from about 0.4 to 5 ps
# (2 ps on average; a 12.5 ps interval gave up to 6.4 ps, build/run/loopmodel/dry1).  The
# edge's own 40 ps ramp is on the same grid (points at -20, -10, 0, +10 and +20 ps).  fb's timing and shape at the detector
# come from this window; fb's launching tap edge and path lie before it, and their time step
# only moves fb's edge, which e_k reads on the same waveform as the BBPD decides on.
# ngspice-45 registers an altered PWL source's next point only at a breakpoint, so the PWL
# carries a keep-alive point (0 V, or VDD while high) every KEEP from the start to the run's end,
# the same before and after the reference is placed: each breakpoint (its first step a tenth
# of the usual, backward Euler) moves the ring's phase a little (+47 ppm of frequency with one
# every 2 ns at tt, build/run/loopmodel/L2_tt), so the band run, the pre-run reads that set the
# preset and the closed cycles all see the same ones.  The fine window itself moves fb's edge
# (2.7 ps earlier at tt, 3.9 at fast, 0.9 at slow than predicted from coarse-stepped edges, so
# the step came out 20.2 and 21.4 ps, build/run/loopmodel/L2_*): before the reference is placed,
# one fb edge is rehearsed, simulated with a fine window (and no reference edge), and the
# placement predicts from it.
GRID_STEP = 10e-12
GRID_BEFORE = 0.2e-9
GRID_AFTER = 0.25e-9
KEEP = 4e-9
# Why 25 ps on transistors: about 67 time points a DCO cycle; the trapezoidal rule's phase
# error shifts the ring's frequency by 0.045 % against 10 ps (tt), the same in the band run,
# the pre-run part and the closed part of one run, so it cancels in the presets; the BBPD's
# decisions, the tap counts and the power agree with 10 ps within their accuracy (tt runs in
# the failure notes).  Why 10 ps on the behavioural views: their B-source edges (30 ps) are
# invisible to the step control, and need three points each.


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def say(msg):
    """A text line of the bench's output (never a figure)."""
    assert " = " not in msg
    print(msg, flush=True)


# ----------------------------------------------------------------------------- raw files
def read_raw(path):
    """ngspice binary raw file (real transient): dict name -> numpy array."""
    with open(path, "rb") as fh:
        data = fh.read()
    pos = data.index(b"Binary:\n")
    header = data[:pos].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    body = np.frombuffer(data[pos + len(b"Binary:\n"):], dtype="<f8")
    npts = min(npts, body.size // nvar)
    body = body[: npts * nvar].reshape(npts, nvar)
    out = {n: body[:, i] for i, n in enumerate(names)}
    for n in list(out):                 # 'xan.t0' and 'v(xan.t0)' alike
        if not n.startswith(("v(", "i(")) and n != "time" and "#branch" not in n:
            out.setdefault(f"v({n})", out[n])
    return out


def write_values(path, values):
    """A one-point ASCII raw file of named values (lists become vectors of 7, for pulses, or
    of the longest list's length; shorter ones are padded with their last value)."""
    width = max([7] + [len(v) for v in values.values() if isinstance(v, (list, tuple))])
    cols = {}
    for k, v in values.items():
        v = list(v) if isinstance(v, (list, tuple)) else [v]
        cols[k] = (v + [v[-1]] * width)[:width]
    tmp = path + ".tmp"
    with open(tmp, "w") as fh:
        fh.write("Title: loop bench stage\nDate: -\nPlotname: stage\nFlags: real\n")
        fh.write(f"No. Variables: {len(cols)}\nNo. Points: {width}\nVariables:\n")
        for i, k in enumerate(cols):
            fh.write(f"\t{i}\t{k}\tvoltage\n")
        fh.write("Values:\n")
        for p in range(width):
            for i, k in enumerate(cols):
                fh.write((f"{p}" if i == 0 else "") + f"\t{cols[k][p]:.17e}\n")
    os.replace(tmp, path)


def crossings(t, v, level, rising=True, t_from=0.0, t_to=None, refine=True):
    """Times where v crosses level: a cubic through the two time points on either side of
    each crossing (sub-ps on an edge of a few time points), linear where those four points
    are not monotonic."""
    if rising:
        idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        idx = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    tc = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    for n, i in enumerate(idx if refine else []):
        if 1 <= i < len(t) - 2:
            tt, vv = t[i - 1:i + 3], v[i - 1:i + 3]
            if np.all(np.diff(vv) * (1 if rising else -1) > 0):      # monotonic: one root
                c = np.polyfit(tt - t0[n], vv - level, 3)
                r = np.roots(c)
                r = r[np.isreal(r)].real
                r = r[(r >= 0) & (r <= t1[n] - t0[n])]
                if len(r) == 1:
                    tc[n] = t0[n] + r[0]
    keep = tc >= t_from
    if t_to is not None:
        keep &= tc <= t_to
    return tc[keep]


def sample(raw, name, times):
    return np.interp(times, raw["time"], raw[name])


def code_at(raw, times, vdd):
    """Fine code read from the fine pins (each thresholded at VDD/2) at the given times."""
    code = np.zeros(len(times), dtype=int)
    for b in range(FINE_BITS):
        code += (sample(raw, f"v(fine{b})", times) > vdd / 2).astype(int) << b
    return code


def mean_between(raw, key, t_a, t_b):
    t = raw["time"]
    m = (t >= t_a) & (t <= t_b)
    return float(np.trapezoid(raw[key][m], t[m]) / (t[m][-1] - t[m][0]))


# ----------------------------------------------------------------------------- measures
def tap_edges(raw, pre, vdd, t_a, t_b=None):
    return [crossings(raw["time"], raw[f"v({pre}t{k})"], vdd / 2, True, t_a, t_b)
            for k in range(8)]


def freq_window(raw, pre, vdd, t_a, t_b):
    """The DCO's frequency over [t_a, t_b]: each tap's whole periods between its first and
    last rising edge in the window (a tap against itself: tap spacing errors cancel),
    weighted by their span; the behavioural DCO's phase node where it has one."""
    if f"v({pre}xdco.ph)" in raw:
        ph = sample(raw, f"v({pre}xdco.ph)", [t_a, t_b])
        return float((ph[1] - ph[0]) / (t_b - t_a))
    num = den = 0.0
    for e in tap_edges(raw, pre, vdd, t_a, t_b):
        if len(e) >= 2:
            num += len(e) - 1
            den += e[-1] - e[0]
    if num == 0:
        raise RuntimeError(f"no tap has a whole period between {t_a:.4e} and {t_b:.4e} s")
    return num / den


def rail_window(raw, pre, vdd, t_a, t_b):
    """The ring rail's mean over the whole periods of t0 in [t_a, t_b]."""
    e = crossings(raw["time"], raw[f"v({pre}t0)"], vdd / 2, True, t_a, t_b)
    if len(e) < 2:
        raise RuntimeError("no whole period of t0 for the rail's mean")
    return mean_between(raw, f"v({pre}xdco.vring)", e[0], e[-1])


def predict_fb(raw, pre, vdd, t_after, f_now):
    """The first fb rising edge after t_after, from the last fb edge seen and the taps: fb
    rises every 191 tap edges (N = 23.875 DCO periods, wrap included); each tap counts its own
    edges from the last fb edge on (its spacing error cancels), and its last edge is
    extrapolated at f_now.  The mean over the eight taps."""
    t = raw["time"]
    fb = crossings(t, raw["v(fb)"], vdd / 2, True, T_DIV)
    if len(fb) == 0:
        raise RuntimeError("no fb edge after the divider's reset")
    t_fb = fb[-1]
    preds = []
    for e in tap_edges(raw, pre, vdd, T_F0):
        if len(e) < 3 or e[0] > t_fb or e[-1] <= t_fb:
            continue                                   # a tap with no edge after fb's
        i = np.searchsorted(e, t_fb)                   # e[i-1] <= t_fb < e[i]
        frac = (t_fb - e[i - 1]) / (e[i] - e[i - 1])    # phase of fb within this tap's cycle
        ph_fb = (i - 1) + frac
        ph_last = len(e) - 1
        preds.append((ph_fb, e[-1], ph_last))
    if not preds:
        raise RuntimeError("no tap edges around fb")
    k = 1
    while True:
        ts = [el + (pf + k * N_DIV - pl) / f_now for pf, el, pl in preds]
        t_pred = float(np.mean(ts))
        if t_pred > t_after:
            return t_pred, float(np.ptp(ts)), t_fb
        k += 1


def dac_tau(raw, pre, vdd, t_a, t_step, t_b):
    """The DAC's code-step time constant from the phase that the DCO loses after a step:
    for t well after the step, phase(t) = phase(t_step) + f_b (t - t_step) - (f_b - f_a) tau,
    with f_a from [t_a, t_step] and f_b from the last 8 ns before t_b (t0 alone)."""
    e = crossings(raw["time"], raw[f"v({pre}t0)"], vdd / 2, True, t_a, t_b)
    k = np.arange(len(e))
    bef, aft = e < t_step, e > t_b - 8e-9
    f_a = (bef.sum() - 1) / (e[bef][-1] - e[bef][0])
    f_b = (aft.sum() - 1) / (e[aft][-1] - e[aft][0])
    k_step = k[bef][-1] + f_a * (t_step - e[bef][-1])          # phase at the step, in cycles
    lost = np.mean(k_step + f_b * (e[aft] - t_step) - k[aft])
    return max(lost / (f_b - f_a), 1e-12)


def phase_errors(raw, vdd, t_from, t_to=None):
    """Per reference edge in [t_from, t_to]: (t_ref, t_fb - t_ref), nearest fb edge.  The
    reference is a PWL source with a point at each VDD/2 crossing: read linearly."""
    t = raw["time"]
    ref = crossings(t, raw["v(ref)"], vdd / 2, True, t_from, t_to, refine=False)
    fb = crossings(t, raw["v(fb)"], vdd / 2, True)
    if len(fb) == 0 or len(ref) == 0:
        raise RuntimeError("no fb or reference edges")
    if fb[-1] < ref[-1] - T_REF / 2:
        raise RuntimeError("fb stopped before the reference")
    return np.array([(tr, fb[np.argmin(np.abs(fb - tr))] - tr) for tr in ref])


def settle_figures(err, t_start):
    """settle: from t_start to the first reference edge from which on every |e| <= 25 ps
    (None unless 30 cycles or more follow it); hold: the largest |e| over the last 30."""
    e = np.abs(err[:, 1])
    k_set = None
    for k in range(len(e)):
        if (e[k:] <= SETTLE_BAND).all():
            k_set = k
            break
    held = 0 if k_set is None else len(e) - k_set
    settle = None if held < HOLD_CYCLES else err[k_set, 0] - t_start
    return settle, float(e[-HOLD_CYCLES:].max()), held


def gains_for(kdco):
    """Tracking gains from the measured DCO gain: KP the power of two nearest 80 kHz of DCO
    frequency (4 LSB from 16.6 to 21.5 kHz per LSB: 66-86 kHz, 4.5-5.8 ps of fb a reference
    cycle), KI = KP/32 (a proportional-to-integral ratio that keeps the bang-bang loop's
    limit cycle at two to three cycles).  Exponents as rtl/dlf.sv: 2^e/64 LSB."""
    kp = 6 + int(round(math.log2(80e3 / kdco)))
    kp = max(3, min(10, kp))
    return kp, max(0, kp - 5)


# ----------------------------------------------------------------------------- decks
def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def pwl_levels(points, vdd, edge=20e-12):
    """PWL text for logic levels [(t, level)], the first at time 0."""
    out = []
    last = None
    for t, lvl in points:
        v = vdd * lvl
        if last is None:
            out.append(f"0 {v:.6g}")
        else:
            out.append(f"{t:.12e} {last:.6g}")
            out.append(f"{t + edge:.12e} {v:.6g}")
        last = v
    return "pwl(" + " ".join(out) + ")"


class Env:
    """Where a run's inputs come from.  The bench (CI) takes the header, the cells' netlist,
    the folder, the corner and the supply from signoff ($SIGNOFF_*), and nothing else; runs
    outside signoff (make loop-full, hand runs) name them (--header, --netlist, --work) and
    get a start-up file (the kit's, one thread) in their folder."""

    def __init__(self, args, bench):
        if bench:
            need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
            miss = [v for v in need if not os.environ.get(v)]
            if miss and not args.dry:
                raise RuntimeError("the bench runs under signoff: " + ", ".join(miss) + " unset")
            self.corner = os.environ.get("SIGNOFF_CORNER", args.corner)
            self.header = os.environ.get("SIGNOFF_HEADER", args.header)
            self.netlist = os.environ.get("SIGNOFF_NETLIST", args.netlist)
            self.work = os.environ.get("SIGNOFF_DIR", args.work)
        else:
            self.corner, self.header, self.netlist, self.work = \
                args.corner, args.header, args.netlist, args.work
        if not self.work:
            raise RuntimeError("no work folder (--work)")
        self.work = os.path.abspath(self.work)
        vdd = os.environ.get("SIGNOFF_VDD") if bench else None
        self.vdd = float(vdd or {"tt": 1.2, "slow": 1.14, "fast": 1.26}[self.corner])
        self.vvp = os.path.join(ROOT, "build", "rtl", "dlf_cosim.vvp")
        if not os.path.exists(self.vvp):
            raise RuntimeError("build/rtl/dlf_cosim.vvp is missing: make rtl")
        os.makedirs(self.work, exist_ok=True)
        if not bench:
            init = os.path.join(self.work, ".spiceinit")
            if not os.path.exists(init):
                src = os.path.join(os.environ.get("PDK_ROOT") or sys.exit("loop bench: PDK_ROOT is not set"), "ihp-sg13g2",
                                   "libs.tech", "ngspice", ".spiceinit")
                shutil.copy(src, init)
                with open(init, "a") as fh:
                    fh.write("\nset num_threads=1\n")

    def includes(self, cells, levels):
        if not self.header or not os.path.exists(self.header):
            raise RuntimeError("the model header is missing")
        L = [f".include {self.header}"]
        if cells:
            if not self.netlist or not os.path.exists(self.netlist):
                raise RuntimeError("the cells' netlist is missing")
            L.append(f".include {self.netlist}")
        for f in ("beh/dco_beh.sp", "beh/divider_beh.sp", "beh/bbpd_beh.sp") + tuple(levels):
            p = os.path.join(ROOT, "spice", f)
            if not os.path.exists(p):
                raise RuntimeError(f"spice/{f} is missing")
            L.append(f".include {p}")
        return L


def static_pins(band=None):
    """Divider setting and the top's static controls; the band pins as DC sources too."""
    pins = {}
    if band is not None:
        pins.update({f"band{i}": b for i, b in enumerate(bits(band, 4))})
    pins.update({f"d{i}": b for i, b in enumerate(bits(M - 16, 4))})
    pins.update({f"n{i}": b for i, b in enumerate(bits(NFRAC, 3))})
    pins.update(frac_en=1, bias_en=1, oe=1, cnt_gate=0, cnt_clear=1)
    return ["* static controls"] + [f"v_{p} {p} 0 {{{'vdd' if b else '0'}}}"
                                     for p, b in pins.items()]


START_TEXT = """* start: bias and DAC enabled from the operating point (settled there: the DAC's own ready
* time is 0.5-0.75 us); fast = 1 throughout, so the DAC's gate filter is shorted, which leaves
* every static current as it is (a noiseless run needs no filter); the ring's balance point is
* an exact equilibrium, so an initial condition on one tap pair kicks it.  The rail vring
* starts at its running mean at the starting code (measured by the band run): from its
* standing value the DAC's current settles over some 100 ns (0.6 % of frequency)."""


def dco_lines(dco, fit, prefix=""):
    fine = " ".join(f"{prefix}fine{i}" for i in range(12))
    taps = " ".join(f"t{i}" for i in range(8))
    band = "band0 band1 band2 band3"
    if dco == "beh":
        return ["* DCO: behavioural view fitted to the transistor runs of this corner",
                f"xdco dco_en fast iref {band} {fine} {taps} vdda 0 dco_beh",
                f"+ fc={fit['fc']:.12e} kdco={fit['kdco']:.9e} k2=0"
                f" c0={fit['c0']:.6f} bref={fit['bref']} bstep={fit['bstep']:.6e}"
                f" tau={fit['tau']:.4e} tedge={fit.get('tedge', 30e-12):.4e}"]
    return ["* DCO on transistors, its bias from bias_gen as in the analog top",
            "xbias bias_en fast iref_dco iref_aux vdda 0 bias_gen",
            "xauxload iref_aux iref_aux vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1",
            f"xdco dco_en fast iref_dco {band} {fine} {taps} vdda 0 dco"]


# ----------------------------------------------------------------------------- band run
BAND_FIRST = 25e-9                     # the first point: the rail left free, so a longer run
BAND_RUN = 7e-9                        # one point of the search: 3 ns to settle (the kick's
BAND_READ = 4e-9                       # ringing), 4 ns read
BAND_STEP = 64                         # the gain's code step
BAND_HOLD = 24e-9                      # final run: the code held (read from BAND_HOLD_READ),
BAND_HOLD_READ = 14e-9                 # stepped ... (the current kick's ring swings in full from
                                       # about 10 ns: at slow its periods ran 600.4 to 593.5 MHz
                                       # over the first 10 ns at a held code)
BAND_AFTER = 26e-9                     # ... and read 14 to 26 ns after the step
BAND_MAX_POINTS = 9
KICK_LATE = 12e-9                      # a search point started by the current kick runs this much
                                       # longer (its ring reaches full swing by about 10 ns; 7 ns
                                       # points so started read 3 MHz fast at slow)
BAND_IN_BAND = 5                       # search points in one band before the final run
NOM_GAIN_PPM = 32e-6                   # fine gain per LSB, a first guess (dco bench, tt)
NOM_BAND_STEP = 1.058                  # band step, a first guess


def kick_ic(pre, kick, rail=None):
    """The ring's kick, an initial condition on one tap pair: p0 low and p4 at VDD/2 (half),
    or p4 at VDD (full), forms for where the first fails the operating point; none for the
    current kick (kick_lines).  The snapshot (snap) sets all eight ring nodes as the running
    ring has them at one instant: p0-p3 at the rail, p4-p7 at 0 (p_k lags p0 by k/8 of a
    period), so every tap buffer and every tap is decided at the operating point (the loop
    runs, with the divider's state, see divider_state)."""
    if kick == "current":
        return ""
    if kick == "snap":
        p = ring_op(kick, None, None, rail)
        return " ".join(f"v({pre}xdco.p{k})={p[k]:.6f}" for k in range(8))
    p4 = "{vdd/2}" if kick == "half" else "{vdd}"
    return f"v({pre}xdco.p0)=0 v({pre}xdco.p4)={p4}"


def kick_lines(pre, kick):
    """The current kick: the operating point keeps the ring at its balance point (which
    converges where an initial condition on the taps does not), and 12 fC drawn from p0 at
    5 ps starts it (the first full swing about 2 ns later at tt)."""
    if kick != "current":
        return []
    return ["* the ring's kick: 300 uA for 40 ps out of p0",
            f"ikick {pre}xdco.p0 0 pulse(0 300u 5p 5p 5p 40p 1)"]


# ----------------------------------------------------------------------------- band loads' plates
# dco_core's band loads are cmim capacitors whose bottom plate goes to vss through an NMOS switch.
# A load that is off leaves its plate with no DC path (the switch's leakage and rshunt alone), so
# the operating point puts the plate wherever those leave it, while the running ring, whose node
# swings the plate through the cap, holds it at another level: each negative swing below about
# -0.2 V turns the off switch on backwards (and forward-biases its drain junction), pumping the
# plate up with a time constant near 60 ns, and above that level only rshunt (100 Mohm on about
# 17 fF, 1.7 us) and leakage bring it down.  Started from the operating point, the plates moved
# the tt DCO +145 kHz over 200 ns and then -0.27 kHz a ns for the next microsecond, with every
# node of bias_gen and dco_dac within 10 uV of its operating point (failure notes).  Every run
# of the transistor DCO therefore gives each off plate an initial condition at the running
# level: the plate's charge, set as its offset o = v(plate) - v(ring node) at the operating
# point, so that its running mean is the ring node's running mean plus o.  The equilibrium
# offset comes from the plate run below, on the same DCO and loads at this corner.
PLATE_LEVELS = [0.08 + 0.04 * i for i in range(8)]   # plate ICs, times the rail: one per node
PLATE_RUN = 40e-9
PLATE_WINDOWS = ((12e-9, 22e-9), (30e-9, 40e-9))     # plate means, to a rate (from 12 ns: the
                                                     # current kick's ring has its full swing)
PLATE_TRIES = [(0, "current"), (0, "half"), (1, "current"), (1, "half"), (0, "full"),
               (-1, "current")]


def off_loads(band):
    """dco_core's load j (1..15) is on when band <= 15 - j: the off ones."""
    return list(range(16 - band, 16))


def ring_op(kick, p_bal, vdd, rail=None):
    """Each ring node's value at the operating point: the current kick leaves the ring at its
    balance point p_bal; a tap kick forces p0 and p4, and (with plates) the others at p_bal;
    the snapshot forces p0-p3 to the rail and p4-p7 to 0."""
    if kick == "snap":
        return [rail] * 4 + [0.0] * 4
    p = [p_bal] * 8
    if kick != "current":
        p[0] = 0.0
        p[4] = vdd / 2 if kick == "half" else vdd
    return p


def plate_lines(pre, band, plates, kick, vdd, levels=None, rail=None):
    """Initial conditions of the off plates: p_op(k) + o_eq (levels: absolute plate values,
    one per ring node, for the plate run), and of the untouched ring nodes under a tap kick."""
    if plates is None or not off_loads(band):
        return []
    L = ["* the off band loads' plates at their running charge (see the plate run)"]
    p_op = ring_op(kick, plates["p_bal"], vdd, rail)
    ics = []
    if kick not in ("current", "snap"):
        ics += [f"v({pre}xdco.p{k})={p_op[k]:.6f}" for k in (1, 2, 3, 5, 6, 7)]
    for j in off_loads(band):
        for k in range(8):
            v = levels[k] if levels is not None else p_op[k] + plates["o_eq"]
            ics.append(f"v({pre}xdco.xcore.n{j}[{k}])={v:.6f}")
    for i in range(0, len(ics), 6):
        L.append(".ic " + " ".join(ics[i:i + 6]))
    return L


def plate_run(env, band, code, rail):
    """The plates' running charge: the DCO alone (as a band run point, the rail forced at its
    running mean) at the target's band and code, each ring node's off plates started at their
    own level (PLATE_LEVELS times the rail); each node's plate mean is read over two windows,
    and the equilibrium offset o_eq is where the rate, against the offset from the ring node's
    operating-point value, crosses zero (pumped up below, leaking down above).  A range with
    no crossing is moved and run again (three runs at most)."""
    if not off_loads(band):
        return None
    shift = 0.0
    for attempt in range(3):
        levels = [rail * (x + shift) for x in PLATE_LEVELS]
        name = f"plates{attempt}"
        v = band_values(dict(vdd=env.vdd, band=band, code=code, rail=rail, points=[1]), True)
        v.update(tlen=PLATE_RUN)

        def make(shift_code, kick, v=v):
            vv = dict(v)
            vv.update({f"fine{i}": env.vdd * b
                       for i, b in enumerate(bits(code + shift_code, 12))})
            # the reference p_bal under a tap kick: half the rail (the others forced there)
            pl = dict(p_bal=0.4875 * rail, o_eq=0.0)
            return band_deck(env, name, vv, "tr", None, kick, plates=pl, levels=levels), None
        raw, _, sh = run_shifted(env, name, make, tries=PLATE_TRIES)
        kick = LAST_KICK[0]
        t = raw["time"]
        p_op = [float(raw[f"v(xdco.p{k})"][0]) for k in range(8)]
        p_bal = float(np.mean(p_op)) if kick == "current" else 0.4875 * rail
        e = crossings(t, raw["v(t0)"], env.vdd / 2, True, 3e-9)
        wins = []
        for a, b in PLATE_WINDOWS:
            ee = e[(e >= a) & (e <= b)]
            if len(ee) < 2:
                raise RuntimeError(f"plate run: no whole t0 period in {a * 1e9:.0f}-{b * 1e9:.0f} ns")
            wins.append((ee[0], ee[-1]))
        dt = 0.5 * (wins[1][0] + wins[1][1] - wins[0][0] - wins[0][1])
        pts = []
        for k in range(8):
            m = [np.mean([mean_between(raw, f"v(xdco.xcore.n{j}[{k}])", a, b)
                          for j in off_loads(band)]) for a, b in wins]
            pts.append((levels[k] - p_op[k], (m[1] - m[0]) / dt))
        os.remove(os.path.join(env.work, name + ".raw"))
        pts.sort()
        log("plate run: offset and rate " + ", ".join(f"{o:+.4f} V {r * 1e-6:+.3f} mV/ns"
                                                       for o, r in pts))
        for (o1, r1), (o2, r2) in zip(pts[:-1], pts[1:]):
            if r1 > 0 >= r2:
                o_eq = o1 + r1 * (o2 - o1) / (r1 - r2)
                return dict(o_eq=o_eq, p_bal=p_bal, band=band, code=code + sh, kick=kick,
                            points=pts, runs=attempt + 1)
        shift += 0.24 if pts[-1][1] > 0 else -0.24
    raise RuntimeError("plate run: no equilibrium of the off plates in three ranges")


# ----------------------------------------------------------------------------- divider's state
# The divider's pointer and counter are clocked (TSPC) stages: with the taps static their
# dynamic nodes have no DC path but leakage and rshunt, and the analog top's operating point
# failed with them at slow on the drawn core with the redesigned tap_buf (both gmin steppings,
# "check node xan.xdiv.xptr.pb2"), while the same deck without the divider converged (failure
# notes).  The loop runs therefore start the ring from a snapshot (kick "snap": p0-p3 at the
# rail, p4-p7 at 0, so t0-t3 high and t4-t7 low) and give every node of the divider the value
# that the divider alone reaches in that state: the divider on ideal taps (8 phases at
# F_TARGET, 40 ps edges) with its reset held, DIV_STATE_PERIODS tap periods, the taps then
# stopped where t0-t3 are high and t4-t7 low (7/16 of a period after t0's rise) and held for
# DIV_STATE_HOLD; its nodes' last values become .ic lines, so the operating point holds the
# divider where its own reset put it and the rest of the top converges around it.
DIV_STATE_PERIODS = 12                 # reset held with the taps running: the reset's two
                                       # stages on mux_out and the pointer's start need five
DIV_STATE_HOLD = 3e-9                  # the taps stopped: dynamic nodes settle to leakage
DIV_STATE_EDGE = 40e-12


def divider_state(env):
    """The divider-alone run above; writes div_state.inc (.ic lines of xan.xdiv's nodes) in
    the run folder and returns its path.  Raises unless the run ends with s0 alone high."""
    path = os.path.join(env.work, "div_state.inc")
    vdd = env.vdd
    T = 1.0 / F_TARGET
    t_stop = DIV_STATE_PERIODS * T + 7 * T / 16
    t_end = t_stop + DIV_STATE_HOLD
    name = "divstate"
    L = [f"mudlark-phase loop bench: run {name} (the divider alone in reset, its taps stopped"
         " in the ring's snapshot)"]
    L += env.includes(True, ["divider.sp"])
    L += ["vdd vdd 0 {vdd}"]
    L += [x for x in static_pins(band=None)
          if x.split()[0][2:] in ("d0", "d1", "d2", "d3", "n0", "n1", "n2", "frac_en")
          or x.startswith("*")]
    L += ["* reset held throughout", "v_rst rst_n 0 0",
          "* ideal taps: t_k lags t0 by k/8 of a period, stopped at t0-t3 high, t4-t7 low"]
    h = DIV_STATE_EDGE / 2
    for k in range(8):
        pts = ["0 0"]
        rise = k * T / 8
        while rise < t_stop:
            if rise > h:
                pts += [f"{rise - h:.6e} 0", f"{rise + h:.6e} {{vdd}}"]
            fall = rise + T / 2
            if fall < t_stop:
                pts += [f"{fall - h:.6e} {{vdd}}", f"{fall + h:.6e} 0"]
            rise += T
        L.append(f"vt{k} t{k} 0 pwl(" + pts[0])
        L += ["+ " + " ".join(pts[i:i + 6]) for i in range(1, len(pts), 6)]
        L.append("+ )")
    L.append("xdiv t0 t1 t2 t3 t4 t5 t6 t7 d0 d1 d2 d3 n0 n1 n2 frac_en rst_n fb vdd 0 divider")
    # only the last 0.2 ns are written (every node of the divider)
    L += [".options rshunt=1e8 klu", f".tran 1p {t_end:.4e} {t_end - 0.2e-9:.4e} 20p",
          ".control", "set num_threads=1", "run", f"write {name}.raw", ".endc", ".end"]
    raw, _ = run_deck(env, name, "\n".join(L) + "\n")
    if raw is None:
        raise RuntimeError(f"run {name} wrote no data (see {name}.log)")
    os.remove(os.path.join(env.work, name + ".raw"))
    taps = [float(raw[f"v(t{k})"][-1]) > vdd / 2 for k in range(8)]
    sel = [float(raw[f"v(xdiv.s{k})"][-1]) > vdd / 2 for k in range(8)]
    if taps != [True] * 4 + [False] * 4:
        raise RuntimeError(f"run {name}: the taps did not stop in the snapshot ({taps})")
    if sel != [True] + [False] * 7:
        raise RuntimeError(f"run {name}: the divider's reset left the select at {sel}, not s0")
    ics = [f"v(xan.{k[2:-1]})={float(v[-1]):.6f}" for k, v in raw.items()
           if k.startswith("v(xdiv.") and "#" not in k]
    with open(path, "w") as fh:
        fh.write(f"* the divider's nodes at the end of run {name} (written by benches/loop/loop.py,"
                 " divider_state)\n")
        for i in range(0, len(ics), 6):
            fh.write(".ic " + " ".join(ics[i:i + 6]) + "\n")
    log(f"divider state: {len(ics)} nodes of the divider from run {name} (reset held, taps"
        f" stopped at t0-t3 high; s0 alone high)")
    return path


def band_deck(env, name, v, dco="tr", fit=None, kick="half", plates=None,
              levels=None):
    """One point of the band run: the DCO alone, band and fine code from DC sources written
    into the deck (values v of band_values), every tap loaded as in the analog top; with the
    transistor DCO, the rail is forced to v['rail'] through a switch that opens 10 ps into the
    run.  The final point holds the code for thold, then steps it (PWL fine pins)."""
    vdd = env.vdd
    L = [f"mudlark-phase loop bench: run {name} (band search on the DCO alone)"]
    L += env.includes(dco == "tr", ["dco.sp"] if dco == "tr" else [])
    L += ["* supplies: the DCO and its bias on vdda", "vdd vdd 0 {vdd}", "vdda vdda 0 {vdd}"]
    L += static_pins(band=None)
    L += [f"v_band{i} band{i} 0 {{{'vdd' if v[f'band{i}'] > vdd / 2 else '0'}}}" for i in range(4)]
    for i in range(12):
        a = v[f"fine{i}"] > vdd / 2
        if v.get("step"):
            b = v[f"sfine{i}"] > vdd / 2
            L.append(f"v_fine{i} fine{i} 0 "
                     + pwl_levels([(0, int(a)), (v["thold"], int(b))], vdd))
        else:
            L.append(f"v_fine{i} fine{i} 0 {{{'vdd' if a else '0'}}}")
    L += ["v_dco_en dco_en 0 {vdd}", "v_fast fast 0 {vdd}"]
    L += dco_lines(dco, fit)
    if dco == "tr":
        L += START_TEXT.splitlines()
        if kick_ic("", kick):
            L.append(".ic " + kick_ic("", kick))
        L += kick_lines("", kick)
        band = sum(int(v[f"band{i}"] > vdd / 2) << i for i in range(4))
        L += plate_lines("", band, plates, kick, vdd, levels)
        forced = v["rcpulse"][0] > 0.5
        L += ["* the rail's initial condition: v_rail through srail while vrc is high (the",
              "* operating point and the first 10 ps of the run; vrc low: left free)",
              f"v_rail railf 0 {v['rail']:.6f}",
              f"vrc rc 0 pulse({1 if forced else 0} 0 0 10p 10p 1 2)",
              "srail railf xdco.vring rc 0 swrail",
              ".model swrail sw vt=0.5 vh=0.1 ron=1 roff=1e14"]
        L += ["* the taps' receivers in the analog top, as gate pairs (P 2u / N 1u, L 0.13u):",
              "* phase_sel's and the pointer's on every tap; out_buf's on t0 and t4 and the",
              "* cycle counter's on t0 (spice/dco.sp has the same on the other taps)"]
        for k in range(8):
            n = 2 + (2 if k == 0 else 1 if k == 4 else 0)
            for j in range(n):
                L.append(f"xrp{k}_{j} vdda t{k} vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1")
                L.append(f"xrn{k}_{j} 0 t{k} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1")
    # the keep-alive breakpoints that the loop runs have (KEEP, see GRID_STEP): the frequency
    # read here at a code is then the one the step run reads at it
    kp_ = [f"{x:.6e} 0" for x in keep_points(v["tlen"])]
    L += ["* keep-alive breakpoints every KEEP, as in the loop runs", "vkeep keepn 0 pwl(0 0"]
    L += ["+ " + " ".join(kp_[i:i + 8]) for i in range(0, len(kp_), 8)] + ["+ )", "rkeep keepn 0 1k"]
    saves = [f"t{i}" for i in range(8)] + (["xdco.vring"] if dco == "tr" else ["xdco.ph"])
    if levels is not None:                      # the plate run: ring nodes and off plates
        saves += [f"xdco.p{k}" for k in range(8)]
        saves += [f"xdco.xcore.n{j}[{k}]" for j in off_loads(band) for k in range(8)]
    L += [".options rshunt=1e8 klu", f".tran 1p {v['tlen']:.4e} 0 {TMAX_TR:.3e}", ".control",
          "set num_threads=1", "set xtrtol=7", "save " + " ".join(saves), "run",
          f"write {name}.raw", ".endc", ".end"]
    return "\n".join(L) + "\n"


def band_stage(st, raw):
    """One point of the band search (see band_deck); returns the next values."""
    vdd, pre = st["vdd"], ""
    tr = st["dco"] == "tr"
    pts = st.setdefault("points", [])
    if raw is not None and not st.get("final"):
        t_end = raw["time"][-1]
        t_read = 2 * BAND_READ if not pts else BAND_READ
        f = freq_window(raw, pre, vdd, t_end - t_read, t_end)
        rail = rail_window(raw, pre, vdd, t_end - t_read, t_end) if tr else None
        pts.append(dict(band=st["band"], code=st["code"], forced=st.get("rail"), f=f, rail=rail))
        log(f"band run: band {st['band']} code {st['code']}: {f / 1e6:.4f} MHz"
            + (f", rail {rail:.5f} V (forced {st.get('rail')})" if tr else ""))
    elif raw is not None and st.get("final"):
        # the final run: the code held BAND_HOLD, stepped by BAND_STEP, read after it
        c_a, c_b = st["code"], st["code_b"]
        t_end = raw["time"][-1]
        f_a = freq_window(raw, pre, vdd, BAND_HOLD_READ, BAND_HOLD)
        f_b = freq_window(raw, pre, vdd, BAND_HOLD + 14e-9, t_end)
        k = (f_b - f_a) / (c_b - c_a)
        tau = dac_tau(raw, pre, vdd, BAND_HOLD_READ, BAND_HOLD, t_end)
        # a final run whose start disturbs its reads (at slow, after a failed operating point
        # with the tap kick, the current kick's later start gave -9.9 kHz per LSB): the gain
        # outside 0.5 to 2.5 times the first guess, or tau below 0.2 ns, is not used; the
        # first guess stands in (said in the bench's text line), the pre-run part reads on
        fallback = not (0.5 <= k / (NOM_GAIN_PPM * f_a) <= 2.5) or not tau > 0.2e-9
        if fallback:
            log(f"band run: final run's gain {k / 1e3:.2f} kHz per LSB, tau {tau * 1e9:.2f} ns"
                " not used")
            k, tau = NOM_GAIN_PPM * f_a, SETTLE_CODE / 4
        res = dict(band=st["band"], code_a=c_a, code_b=c_b, f_a=f_a, f_b=f_b, kdco=k, tau=tau,
                   fallback=fallback)
        if tr:
            res["rail_a"] = rail_window(raw, pre, vdd, BAND_HOLD_READ, BAND_HOLD)
            res["rail_b"] = rail_window(raw, pre, vdd, BAND_HOLD + 14e-9, t_end)
        c0 = int(round(c_a + (F_TARGET - f_a) / k))
        if not 0 <= c0 <= 4095:
            raise RuntimeError(f"band run: the target needs fine code {c0} in band {st['band']}")
        x = (c0 - c_a) / (c_b - c_a)
        res["code"] = c0
        res["extrapolation"] = x
        if tr:
            res["rail"] = res["rail_a"] + x * (res["rail_b"] - res["rail_a"])
        res["bstep"] = st.get("bstep", NOM_BAND_STEP - 1)
        st["result"] = res
        return dict(go=0)
    # the next point
    if not pts:
        st.update(band=8, code=2048, rail=None)
        return band_values(st, tr)
    last = pts[-1]
    # band step from two measured bands (normalised to code 2048), else the guess
    by_band = {}
    for p in pts:
        by_band[p["band"]] = p["f"] * (1 + NOM_GAIN_PPM * (2048 - p["code"]))
    step = NOM_BAND_STEP
    if len(by_band) >= 2:
        bs = sorted(by_band)
        step = (by_band[bs[-1]] / by_band[bs[0]]) ** (1.0 / (bs[-1] - bs[0]))
    st["bstep"] = step - 1

    def est(b):
        near = min(by_band, key=lambda bb: abs(bb - b))
        return by_band[near] * step ** (b - near)
    best = min(range(16), key=lambda b: abs(math.log(est(b) / F_TARGET)))
    if best != last["band"] and best not in [p["band"] for p in pts[-2:]]:
        f2048 = est(best)
        st.update(band=best, code=int(np.clip(round(2048 + (F_TARGET - f2048) /
                                                     (NOM_GAIN_PPM * f2048)), 0, 4095)))
        st["rail"] = last["rail"] if tr else None
        return band_values(st, tr)
    if best != last["band"]:
        best = last["band"]                        # two bands alike: keep the last one
    code = int(np.clip(round(last["code"] + (F_TARGET - last["f"]) / (NOM_GAIN_PPM * last["f"])),
                       0, 4095))
    rail_ok = (not tr) or (last["forced"] is not None and abs(last["rail"] - last["forced"]) < 0.15e-3)
    in_band = 0
    for p in reversed(pts):
        if p["band"] != last["band"]:
            break
        in_band += 1
    settled = abs(code - last["code"]) <= 3 and rail_ok
    # a short point reads to about 20 LSB at slow (the forced rail's start differs a little
    # from run to run): after BAND_IN_BAND points in one band, or BAND_MAX_POINTS in all, the
    # final run takes the last estimate; its 8 ns hold read sets the target code, and the
    # step run's pre-run part reads on from there
    if settled or in_band >= BAND_IN_BAND or len(pts) >= BAND_MAX_POINTS:
        st["final"] = True
        st["code"] = last["code"] if settled else code
        st["search_settled"] = bool(settled)
        st["code_b"] = st["code"] + (BAND_STEP if st["code"] < 2048 else -BAND_STEP)
        st["rail"] = last["rail"] if tr else None
        return band_values(st, tr, final=True)
    st.update(code=code, rail=last["rail"] if tr else None)
    return band_values(st, tr)


def band_values(st, tr, final=False):
    vdd = st["vdd"]
    # the first point has no rail to force: it runs BAND_FIRST, so that the rail has settled
    # in its read (at slow, 7 ns read 16 % fast on the rail of the operating point)
    first = not st.get("points")
    v = dict(go=1, tlen=BAND_FIRST if first else BAND_RUN, thold=1.0, step=0)
    v.update({f"band{i}": vdd * b for i, b in enumerate(bits(st["band"], 4))})
    v.update({f"fine{i}": vdd * b for i, b in enumerate(bits(st["code"], 12))})
    v.update({f"sfine{i}": vdd * b for i, b in enumerate(bits(st.get("code_b", 0), 12))})
    if tr:
        forced = st.get("rail") is not None
        v["rail"] = st["rail"] if forced else 0.8
        v["rcpulse"] = [1.0 if forced else 0.0, 0.0, 0.0, 10e-12, 10e-12, 1.0, 2.0]
    if final:
        v.update(tlen=BAND_HOLD + BAND_AFTER, thold=BAND_HOLD, step=1)
    return v


# ----------------------------------------------------------------------------- loop runs
# bias_gen's and dco_dac's slow nodes (gate lines, the regulated base's gate, the Vgs/R
# follower's gate; the low-noise feed's second reference stage vb2 and iref2 and the base
# source's filtered gate vbf, R1 C1 = 18 us): the step run shows them at their operating point
# over the whole run
SETTLED_NODES = ["xan.xdco.xdac.vb", "xan.xdco.xdac.vff", "xan.xdco.xdac.gc",
                 "xan.xdco.xdac.vb2", "xan.xdco.xdac.iref2", "xan.xdco.xdac.vbf",
                 "xan.xbias.h", "xan.xbias.pc"]


def loop_deck(env, name, st):
    """One run of the loop: mudlark_analog on transistors (st['analog']) or the behavioural
    DCO and divider (fit), the loop filter's RTL in d_cosim, and the control that pauses for
    the presets and the reference's placement."""
    analog = st["analog"]
    L = [f"mudlark-phase loop bench: run {name} ({st['kind']})"]
    levels = ["dco.sp", "divider.sp", "mudlark_analog.sp"] if analog else []
    L += env.includes(analog or st["bbpd"] == "tr", levels)
    L += ["* supplies: the analog blocks on vdda alone, so its current is theirs",
          "vdd vdd 0 {vdd}", "vdda vdda 0 {vdd}", "vlo lo 0 0", "vhi hi 0 {vdd}"]
    L += static_pins(band=st["band"])
    L += ["v_dco_en dco_en 0 {vdd}", "v_fast fast 0 {vdd}"]
    L += START_TEXT.splitlines()
    if analog:
        kick = st.get("kick", "half")
        L.append(f".ic {kick_ic('xan.', kick, st['rail'])} v(xan.xdco.vring)={st['rail']:.6f}")
        L += kick_lines("xan.", kick)
        L += plate_lines("xan.", st["band"], st.get("plates"), kick, env.vdd, rail=st["rail"])
        if kick == "snap":
            L.append("* the divider's nodes as the divider alone holds them in reset with its taps")
            L.append("* stopped in the ring's snapshot (see divider_state)")
            L.append(f".include {st['div_state']}")
    L.append("* divider reset, released at T_DIV")
    L.append(f"v_div_rst_n div_rst_n 0 {pwl_levels([(0, 0), (T_DIV, 1)], env.vdd)}")
    L.append("* reference: 40 ps edges, no edge until the run places it (alter of its PWL:")
    L.append("* its edges and the fine step's breakpoints; keep-alive points until then)")
    pts = [f"{x:.6e} 0" for x in keep_points(st["t_cap"])]
    L.append("vref ref 0 pwl(0 0")
    L += ["+ " + " ".join(pts[i:i + 8]) for i in range(0, len(pts), 8)]
    L.append("+ )")
    L += dlf_lines(st, env)
    fine = " ".join(f"fine{i}" for i in range(12))
    if analog:
        L.append("* the analog top on transistors, alone on vdda; clk_out into its rated load")
        L.append("xan ref bias_en fast dco_en band0 band1 band2 band3")
        L.append(f"+ {fine}")
        L.append("+ d0 d1 d2 d3 n0 n1 n2 frac_en div_rst_n cnt_gate cnt_clear oe early fb")
        L.append("+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 clk_out vdda 0 mudlark_analog")
        L.append("cload clk_out 0 1p")
        taps = [f"xan.t{i}" for i in range(8)] + ["xan.xdco.vring"] + SETTLED_NODES
        # the divider's selector output and selects: its latency and the tap that launches
        # each fb edge, for the model (divider_figures)
        taps += ["xan.xdiv.mux_out"] + [f"xan.xdiv.s{i}" for i in range(8)]
    else:
        taps = " ".join(f"t{i}" for i in range(8))
        L += dco_lines("beh", st["fit"])
        L.append("* divider: behavioural view, reading the behavioural DCO's phase")
        # fb's edge as the step run's real fb has it (the BBPD's threshold follows fb's edge
        # rate: +10.3 ps on an ideal 40 ps edge at slow); divider_beh's default without one
        edge = f" tedge={st['fb_edge']:.4e}" if st.get("fb_edge") else ""
        L.append(f"xdiv {taps} d0 d1 d2 d3 n0 n1 n2 frac_en div_rst_n fb vdda 0 xdco.ph"
                 f" divider_beh fnom={F_TARGET:.6e} tdel=0{edge}")
        L.append("xpd ref fb early vdda 0 " + ("bbpd_beh" if st["bbpd"] == "beh" else "bbpd"))
        taps = [f"t{i}" for i in range(8)] + ["xdco.ph"]
    saves = ["ref", "fb", "early", "dn", "preset"] + [f"fine{i}" for i in range(12)] + taps
    saves.append("i(vdda)")
    tmax = st["tmax"]
    # the stage writes NAME_ref.raw (the reference's PWL) when it places the reference; it is
    # loaded first, then NAME_next.raw, whose vectors the loop reads
    ref_alter = [f"load {name}_next.raw", "if refnew[0] > 0.5", f"  load {name}_ref.raw",
                 "  alter @vref[pwl] = refpwl", f"  load {name}_next.raw", "end"]
    L += [".options rshunt=1e8 klu", f".tran 1p {st['t_cap']:.6e} 0 {tmax:.3e}", ".control",
          "set num_threads=1", "set xtrtol=7", "save " + " ".join(saves),
          f"stop when time > {T_STAGE1:.4e}", "run",
          "set runplot = $curplot",
          f"write {name}_part.raw",
          f"shell {sys.executable} {SELF} stage {name}"]
    L += ref_alter
    L += ["while go[0] > 0.5"]
    L += [f"  alter v_pf{i} dc = pf{i}[0]" for i in range(12)]
    L += ["  alter @v_preset[pulse] = prepulse",
          "  let tn = tnext[0]",
          "  set tnext = $&tn",
          "  setplot $runplot",
          "  delete all",
          "  stop when time > $tnext",
          "  resume",
          f"  write {name}_part.raw",
          f"  shell {sys.executable} {SELF} stage {name}"]
    L += ["  " + x for x in ref_alter]
    L += ["end",
          "setplot $runplot",
          f"write {name}.raw",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def dlf_lines(st, env):
    """The loop filter in d_cosim.  Its preset code comes from DC sources (altered by the
    run); fine pins: the filter's outputs, and from the operating point until 3 ns the
    starting code as well (the co-simulator has no outputs at the operating point, which
    would start the DAC at code 0 and cost a 0.3 % drift over 30 ns)."""
    vdd = env.vdd
    L = ["* loop filter: rtl/dlf.sv in d_cosim (Icarus); bridge delays in ps"]
    L.append(f"v_dlf_rst dlf_rst_n 0 {pwl_levels([(0, 1), (0.5e-9, 0), (2e-9, 1)], vdd)}")
    L.append("* preset: high (loop open) until the run releases it (alter of td)")
    L.append("v_preset preset 0 pulse({vdd} 0 1 20p 20p 1 2)")
    L.append("v_strk start_track 0 {vdd}")
    L.append("v_gear gear 0 0")
    L += [f"v_pf{i} pf{i} 0 {{{'vdd' if b else '0'}}}" for i, b in enumerate(bits(st["code"], 12))]
    pf = " ".join(f"pf{i}" for i in range(12))
    dpf = " ".join(f"d_pf{i}" for i in range(12))
    L.append(f"adlf_in [ref dlf_rst_n early gear preset start_track hi lo {pf}]"
             f" [d_ref d_rstn d_early d_gear d_preset d_strk d_hi d_lo {dpf}] dlf_in")
    L.append(".model dlf_in adc_bridge in_low={0.5*vdd+1e-6} in_high={0.5*vdd+1e-6}"
             " rise_delay=1e-12 fall_delay=1e-12")

    def cb(val, width):
        return [("d_hi" if b else "d_lo") for b in reversed(bits(val, width))]
    # gain fields of the wrapper: 3 bits, offsets 0 / 3 / 3 / 6 (rtl/dlf_cosim.sv)
    kp_trk, ki_trk, kp_acq, ki_acq = st["kp"], st["ki"], 12, 9
    for val, lo in ((ki_trk, 0), (kp_trk, 3), (ki_acq, 3), (kp_acq, 6)):
        if not lo <= val <= lo + 7:
            raise ValueError(f"gain exponent {val} outside the wrapper's field {lo}..{lo + 7}")
    vec = (cb(ki_trk, 3) + cb(kp_trk - 3, 3) + cb(ki_acq - 3, 3) + cb(kp_acq - 6, 3)
           + [f"d_pf{i}" for i in reversed(range(12))]
           + ["d_strk", "d_preset", "d_gear", "d_early", "d_rstn", "d_ref"])
    outs = ["d_trk", "d_dn"] + [f"d_f{i}" for i in reversed(range(12))]
    L.append("actl [ " + " ".join(vec) + " ]")
    L.append("+ [ " + " ".join(outs) + " ] dlf")
    L.append(f'.model dlf d_cosim simulation="ivlng" sim_args=["{env.vvp}"]')
    fo = " ".join(f"d_f{i}" for i in range(12))
    fa = " ".join(f"dfo{i}" for i in range(12))
    L.append(f"adlf_out [{fo} d_dn d_trk] [{fa} dn trk] dlf_out")
    L.append(".model dlf_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p")
    L.append("* fine pins: the starting code until 3 ns, then the filter's outputs (a blend")
    L.append("* without a kink, which would cost Newton iterations at every time point)")
    L.append(f"vfsel fsel 0 pwl(0 0 3n 0 3.02n 1)")
    for i, b in enumerate(bits(st["code"], 12)):
        L.append(f"bfine{i} fine{i} 0 v = v(dfo{i})*v(fsel) + {vdd * b:.6g}*(1 - v(fsel))")
    return L


def keep_points(t_to):
    """The reference's keep-alive points: every KEEP from KEEP to t_to."""
    return [KEEP * i for i in range(1, int(t_to / KEEP) + 1)]


def ref_pwl(st, t_pause, rehearse=None):
    """The reference's PWL once placed (flat list t0, v0, t1, v1, ...): each rising edge k (VDD/2
    at t_first + k T_REF, 0 to 100 % in REF_EDGE) with its fine window of breakpoints, each
    falling edge (VDD/2 T_REF/2 later) by its corners and middle, and the keep-alive points
    between them (those within GRID_STEP of an edge's points dropped).  The first keep-alive
    point after the pause, already registered, must come before the first window.  rehearse:
    the time of a would-be reference edge; its fine window alone, the reference held at 0 V."""
    vdd, t0 = st["vdd"], (st["t_first"] if rehearse is None else rehearse)
    half = REF_EDGE / 2
    keep = keep_points(st["t_cap"])
    nxt = [x for x in keep if x > t_pause]
    if nxt and nxt[0] >= t0 - GRID_BEFORE - GRID_STEP:
        raise RuntimeError(f"the reference's keep-alive point at {nxt[0] * 1e9:.3f} ns does not"
                           f" come before the first edge's fine window ({(t0 - GRID_BEFORE) * 1e9:.3f} ns)")
    n_edges = 1 if rehearse is not None else int(math.ceil((st["t_cap"] - t0) / T_REF)) + 1
    lvl = 0.0 if rehearse is not None else vdd
    pts = []
    for k in range(n_edges):
        e = t0 + k * T_REF
        nb = int(math.ceil((GRID_BEFORE - half) / GRID_STEP))
        na = int(math.ceil((GRID_AFTER - half) / GRID_STEP))
        pts += [(e - half - GRID_STEP * j, 0.0) for j in range(nb, 0, -1)]
        pts += [(x, lvl * (x - (e - half)) / REF_EDGE)
                for x in (e - half, e - half / 2, e, e + half / 2, e + half)]
        pts += [(e + half + GRID_STEP * j, lvl) for j in range(1, na + 1)]
        if rehearse is None:
            f = e + T_REF / 2
            pts += [(f - half, vdd), (f, vdd / 2), (f + half, 0.0)]
    # keep-alive points between: the level the reference has there
    spans = [(pts[i][0], pts[i + 1][0], pts[i][1]) for i in range(len(pts) - 1)
             if pts[i + 1][0] - pts[i][0] > 2 * GRID_STEP and pts[i][1] == pts[i + 1][1]]
    extra = [(0.0, 0.0)] + [(x, 0.0) for x in keep if x < pts[0][0] - GRID_STEP]
    for a_, b_, lvl in spans:
        extra += [(x, lvl) for x in keep if a_ + GRID_STEP < x < b_ - GRID_STEP]
    extra += [(x, 0.0) for x in keep if x > pts[-1][0] + GRID_STEP]
    pts = sorted(pts + extra)
    ts = [x for x, _ in pts]
    if any(b_ <= a_ for a_, b_ in zip(ts[:-1], ts[1:])):
        raise RuntimeError("the reference's PWL times are not increasing")
    flat = []
    for x, v in pts:
        flat += [x, v]
    return flat


def loop_values(st, go=1, tnext=None, refnew=0):
    vdd = st["vdd"]
    v = dict(go=go, tnext=tnext if tnext is not None else 1.0, refnew=refnew)
    v.update({f"pf{i}": vdd * b for i, b in enumerate(bits(st["code"], 12))})
    if st.get("t_first") is not None:
        v["prepulse"] = [vdd, 0, st["t_first"] + 30e-9, 20e-12, 20e-12, 1, 2]
    else:
        v["prepulse"] = [vdd, 0, 1, 20e-12, 20e-12, 1, 2]
    return v


def pooled_freq(hist, k):
    """The frequency at the code in use (hist[-1]) from every read after the first (the start's
    own drift), each moved to that code by the band run's gain k and weighted by its length."""
    reads = [h for h in hist[1:] if "f" in h]
    code = hist[-1]["code"]
    w = [h["t_to"] - h["t_from"] for h in reads]
    return sum(wi * (h["f"] + k * (code - h["code"])) for wi, h in zip(w, reads)) / sum(w)


def loop_stage(st, raw):
    """Pre-run part: at each pause read the frequency of the code in use (from T_READ0, or from
    SETTLE_CODE after the code was set), and move the preset code by the residual over the
    band run's gain until the residual is within 0.75 LSB; then place the reference
    `offset` after the next fb edge, from a pause
    GUARD before it.  Closed part: stop at the end (step, settle), or once settled and held
    30 cycles plus FULL_MARGIN (full)."""
    vdd, pre = st["vdd"], ("xan." if st["analog"] else "")
    t_now = float(raw["time"][-1])
    hist = st["codes"]                         # [{code, t_set, f, t_from, t_to}]
    if st.get("t_first") is None:
        cur = hist[-1]
        t_from = T_READ0 if len(hist) == 1 else cur["t_set"] + st.get("settle_code", SETTLE_CODE)
        f = freq_window(raw, pre, vdd, t_from, t_now)
        cur.update(f=f, t_from=t_from, t_to=t_now)
        if len(hist) == 1:                     # the start: is the DCO steady? (rail IC)
            mid = 0.5 * (t_from + t_now)
            cur["f_halves"] = [freq_window(raw, pre, vdd, t_from, mid),
                               freq_window(raw, pre, vdd, mid, t_now)]
        if st["analog"]:
            cur["rail"] = rail_window(raw, pre, vdd, t_from, t_now)
        log(f"{st['name']}: code {cur['code']}: {f / 1e6:.5f} MHz over {t_from * 1e9:.1f}-"
            f"{t_now * 1e9:.1f} ns")
        k = st["kdco"]                         # the band run's gain (review R19)
        f_est = pooled_freq(hist, k) if cur.get("pooled") else f
        resid = (F_TARGET - f_est) / k
        # fb's edges are predicted from its last one; the first after the divider's reset now
        # ends an exact period (design review, second turn, R20: the divider holds fb low from
        # its reset to the first period boundary, N T after the release), so it serves (before
        # R20 that period ran two taps long at fast, and a reference placed from it came 400 ps
        # before fb)
        fb_seen = len(crossings(raw["time"], raw["v(fb)"], vdd / 2, True, T_DIV)) >= 1
        if fb_seen:
            # the next fb edge at least GUARD - 0.5 ns ahead: the keep-alive point after this
            # pause comes before the first edge's fine window (ref_pwl)
            fb_next, spread, _ = predict_fb(raw, pre, vdd, t_now + GUARD - 0.5e-9, f)
        want = int(round(cur["code"] + resid))
        if abs(resid) > 0.75 and not cur.get("pooled") and any(
                h["code"] == want for h in hist[:-1]):
            # a code asked for again: the reads scatter as much as the tolerance, so from here the
            # code is judged on all reads after the first, pooled at this code by the gain
            f_est = pooled_freq(hist, k)
            resid = (F_TARGET - f_est) / k
            cur["pooled"] = True
            log(f"{st['name']}: code {want} asked for again from code {cur['code']}: the reads"
                f" pooled at code {cur['code']} {f_est / 1e6:.5f} MHz ({resid:+.2f} LSB)")
        if abs(resid) > 0.75:
            if len(hist) >= MAX_READS:
                raise RuntimeError(f"{st['name']}: the preset code did not settle in"
                                   f" {MAX_READS} reads")
            # the next code from the residual alone: the DCO starts settled (the off plates'
            # charge), so no drift is carried forward
            want = int(round(cur["code"] + resid))
            if not 0 <= want <= 4095:
                raise RuntimeError(f"{st['name']}: the target needs fine code {want}")
            hist.append(dict(code=want, t_set=t_now))
            st["code"] = want
            # the next read: once the DAC has settled, READ_CODE long (the placement's pause
            # before an fb edge comes after the last read)
            return loop_values(st, tnext=t_now + st.get("settle_code", SETTLE_CODE) + READ_CODE)
        if not fb_seen:                        # a longer read, to fb's first edge
            return loop_values(st, tnext=t_now + 20e-9)
        # the rehearsal: one fb edge simulated with a fine window, at the code in use, and the
        # placement's prediction made from it (its last fb edge); the read goes on through it
        reh = st.get("rehearsal")
        fb_last = crossings(raw["time"], raw["v(fb)"], vdd / 2, True, T_DIV)[-1]
        if reh is None or reh["code"] != st["code"] or abs(fb_last - reh["t"]) > 0.2e-9:
            if reh is not None and reh["code"] == st["code"] and fb_last < reh["t"]:
                raise RuntimeError(f"{st['name']}: the rehearsed fb edge at {reh['t'] * 1e9:.3f} ns"
                                   f" did not come by {t_now * 1e9:.3f} ns")
            st["rehearsal"] = dict(t=fb_next, code=st["code"])
            flat = ref_pwl(st, t_now, rehearse=fb_next + st["offset"])
            write_values(f"{st['name']}_ref.raw", {"refpwl": flat})
            log(f"{st['name']}: fb edge at {fb_next * 1e9:.4f} ns rehearsed with the fine window")
            return loop_values(st, tnext=fb_next + 1e-9, refnew=1)
        st["rehearsal"]["fb"] = float(fb_last)
        st["rehearsal"]["shift"] = float(fb_last - reh["t"])
        if fb_next - t_now > GUARD + 2e-9:
            # not yet just before an fb edge: pause there (a longer read), then place
            return loop_values(st, tnext=fb_next - GUARD)
        st.update(t_fb_pred=fb_next, fb_pred_spread=spread, t_first=fb_next + st["offset"],
                  f_preset=f_est, preset_code=st["code"], k_used=k, resid=resid,
                  preset_from="the reads pooled" if cur.get("pooled") else "the last read")
        flat = ref_pwl(st, t_now)
        write_values(f"{st['name']}_ref.raw", {"refpwl": flat})
        st["ref_points"] = len(flat) // 2
        log(f"{st['name']}: preset code {st['code']} ({resid:+.2f} LSB), reference at"
            f" {st['t_first'] * 1e9:.4f} ns (fb predicted {fb_next * 1e9:.4f} ns)")
        return loop_values(st, tnext=st["t_first"] + st["first_stop"], refnew=1)
    # closed part
    if st["kind"] == "step":
        return loop_values(st, go=0)
    err = phase_errors(raw, vdd, st["t_first"] - 1e-9, t_now - 2e-9)
    settle, hold, held = settle_figures(err, st["t_first"])
    st["held"] = held
    log(f"{st['name']}: {len(err)} reference cycles, held {held}, last |fb - ref|"
        f" {abs(err[-1, 1]) * 1e12:.1f} ps")
    if held >= HOLD_CYCLES + FULL_MARGIN or t_now >= st["t_first"] + FULL_CAP:
        return loop_values(st, go=0)
    return loop_values(st, tnext=min(t_now + FULL_CHECK * T_REF, st["t_first"] + FULL_CAP))


def mode_stage(args):
    """Called by a paused run (ngspice's shell, in the run's folder): read NAME_part.raw and
    NAME.json, write NAME_next.raw.  On any error: go = 0 and the error in NAME.json."""
    name = args.name
    st_path, out, part = f"{name}.json", f"{name}_next.raw", f"{name}_part.raw"
    st = json.load(open(st_path))
    if os.path.exists(out):
        os.remove(out)
    try:
        raw = read_raw(part) if os.path.exists(part) else None
        vals = loop_stage(st, raw)
    except Exception as exc:                   # noqa: BLE001 - reported through the state
        st["error"] = f"{type(exc).__name__}: {exc}"
        vals = dict(go=0)
    json.dump(st, open(st_path + ".tmp", "w"), indent=1)
    os.replace(st_path + ".tmp", st_path)
    write_values(out, vals)


# ----------------------------------------------------------------------------- running
# Operating points: the ring at its balance point with a kick and the rail's initial
# condition make a hard one, and at some codes and corners ngspice 45 fails it (both gmin
# steppings; the run is stopped where source stepping starts: at slow that converged into a
# state whose ring did not run), while another kick or the next code converges; rshunt
# 1 Gohm got through by source stepping into a state 3 MHz off (failure notes).  A run whose
# operating point fails is run again with another kick (a current pulse on p0 in place of the
# taps' initial condition, or p4 at VDD) or one LSB off (OP_TRIES): each search point, and the step run's pre-run part, reads the frequency of the
# code it ran at, so the shift costs nothing but the retry.  Each retry is said in the
# bench's text lines.
OP_TRIES = [(0, "half"), (0, "current"), (1, "half"), (1, "current"), (0, "full"),
            (-1, "current")]
# the analog top's loop runs: the snapshot with the divider's state first (see divider_state),
# then the DCO's own forms
LOOP_TRIES = [(0, "snap"), (1, "snap")] + [(0, "current"), (0, "half"), (1, "current"),
                                           (1, "half"), (0, "full"), (-1, "current")]
RETRIES = []


class OpFailed(RuntimeError):
    pass


LAST_KICK = [None]
CPU_BY_RUN = {}                        # CPU seconds of each run (retries added in)                     # the kick of the last run that got through


def run_shifted(env, name, make, state=None, tries=None):
    """run_deck on make(shift, kick) for each (shift, kick) of OP_TRIES (or tries) in turn,
    until one runs.  Returns (raw, state, shift); LAST_KICK holds the kick used."""
    for shift, kick in (tries or OP_TRIES):
        text, st0 = make(shift, kick)
        try:
            raw, st = run_deck(env, name, text, st0)
            LAST_KICK[0] = kick
            return raw, st, shift
        except OpFailed as exc:
            log(f"{exc}; the next kick or code next")
            RETRIES.append(f"{name} at code shift {shift:+d} with the {kick} kick")
    raise RuntimeError(f"run {name}: the operating point failed at every kick and code shift")


def run_deck(env, name, text, state=None, stepping=False):
    """Write and run one deck (with its state file for the pauses); returns the raw data and
    the final state.  A failed simulation or stage raises.  stepping: an operating point alone
    (no transient after it), where ngspice's source stepping is let run."""
    deck = os.path.join(env.work, name + ".sp")
    raw = os.path.join(env.work, name + ".raw")
    for stale in (raw, os.path.join(env.work, name + "_part.raw"),
                  os.path.join(env.work, name + "_next.raw"),
                  os.path.join(env.work, name + "_ref.raw")):
        if os.path.exists(stale):
            os.remove(stale)
    if state is not None:
        state["name"] = name
        json.dump(state, open(os.path.join(env.work, name + ".json"), "w"), indent=1)
    with open(deck, "w") as fh:
        fh.write(text)
    t0 = time.time()
    envv = dict(os.environ, PDK="ihp-sg13g2")
    # ngspice's standard output (the decks' echo lines: the bbpd run's "M name = value") into
    # NAME.log, its error stream (notes, warnings, errors) into NAME.err: in one file a note
    # could land inside an echo line (the dco bench lost a measure so, doc/failures.md)
    log_path = os.path.join(env.work, name + ".log")
    err_path = os.path.join(env.work, name + ".err")

    def both():
        text = ""
        for path in (log_path, err_path):
            with open(path, errors="replace") as fh:
                text += fh.read() + "\n"
        return text
    op_failed = False
    with open(log_path, "w") as logf, open(err_path, "w") as errf:
        proc = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=env.work, stdout=logf,
                                stderr=errf, env=envv)
        # both gmin steppings failed once ngspice starts source stepping: that converged once
        # (slow) into a state whose ring did not run, and the transient operating point after
        # it runs for many minutes on the ring (or ends in "timestep too small"); the run is
        # stopped there and the caller tries the next kick or code (see OP_TRIES)
        # reaped by wait4, whose resource use is this process's own with the stages it ran
        # (the settling run may run beside the step run: a difference of RUSAGE_CHILDREN
        # would count the other one's CPU too)
        while True:
            pid, status, ru = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                break
            time.sleep(1)
            text_now = both()
            if not op_failed and not stepping and ("Starting source stepping" in text_now
                                  or "Transient op started" in text_now):
                proc.kill()
                op_failed = True
        rc = os.waitstatus_to_exitcode(status)
        proc.returncode = rc
    cpu = ru.ru_utime + ru.ru_stime
    CPU_BY_RUN[name] = CPU_BY_RUN.get(name, 0.0) + cpu
    log(f"run {name}: {time.time() - t0:.0f} s wall, {cpu:.0f} s CPU (ngspice, Icarus, stages)")
    text_log = both()
    if (op_failed or "operating point could not be simulated" in text_log
            or "initial timepoint" in text_log):
        raise OpFailed(f"run {name}: the operating point failed, see {name}.log and {name}.err")
    st = json.load(open(os.path.join(env.work, name + ".json"))) if state is not None else None
    if st is not None and st.get("error"):
        raise RuntimeError(f"run {name}: {st['error']}")
    if rc != 0:
        raise RuntimeError(f"run {name}: ngspice failed (exit {rc}), see {name}.log and {name}.err")
    data = read_raw(raw) if os.path.exists(raw) else None
    return data, st


def band_run(env, dco="tr", fit=None):
    """The band search on the DCO alone: a chain of short runs, one deck each (see band_deck
    and band_stage).  Each run is its own ngspice process: an `alter` of the fine pins'
    sources before a run's operating point made that operating point fail (ngspice 45,
    failure notes), so every point's pins are written into its deck.  Returns the result."""
    st = dict(kind="band", vdd=env.vdd, dco=dco)
    vals = band_stage(st, None)
    k = 0
    while vals.get("go", 0) > 0.5:
        name = f"band{k}"
        final = bool(st.get("final")) and dco == "tr"
        if final and "plates" not in st:
            # the final run (the gain) starts with the off plates at their running charge
            st["plates"] = plate_run(env, st["band"], st["code"], st["rail"])
        plates = st.get("plates") if final else None

        def make(shift, kick, vals=vals, plates=plates):
            v = dict(vals)
            if kick == "current" and not v.get("step"):
                v["tlen"] += KICK_LATE               # a search point reads its last ns
            code = st["code"] + shift
            v.update({f"fine{i}": env.vdd * b for i, b in enumerate(bits(code, 12))})
            return band_deck(env, name, v, dco, fit, kick, plates=plates), None
        raw, _, shift = run_shifted(env, name, make, tries=PLATE_TRIES if plates else None)
        st["code"] += shift
        if raw is None:
            raise RuntimeError(f"band run: {name} wrote no data (see {name}.log)")
        os.remove(os.path.join(env.work, name + ".raw"))
        vals = band_stage(st, raw)
        k += 1
    if "result" not in st:
        raise RuntimeError("band run: no result")
    res = st["result"]
    res["points"] = st["points"]
    res["plates"] = st.get("plates")
    return res


def settle_time(band):
    """The wait after a preset code change before a read: four of the DAC's code-step time
    constants from the band run, 6 to 20 ns."""
    return float(min(max(4 * band["tau"], 6e-9), 20e-9))


def loop_run(env, name, kind, band, code, kdco, gains, rail=None, fit=None, bbpd="tr",
             settle_code=SETTLE_CODE, plates=None, fb_edge=None):
    """One loop run (see loop_deck and loop_stage); gains, the tracking gains (KP, KI
    exponents) derived once from the measured gain kdco; plates, the off plates' running
    charge (transistor DCO)."""
    analog = fit is None
    kp, ki = gains
    first_stop, cap = {"step": (STEP_CYCLES * T_REF + 2.5e-9, None),
                       "settle": (FULL_CHECK * T_REF, FULL_CAP),
                       "full": (FULL_CHECK * T_REF, FULL_CAP)}[kind]
    st = dict(kind=kind, name=name, vdd=env.vdd, analog=analog, band=band, code=code,
              kdco=kdco, rail=rail, fit=fit, bbpd=bbpd, kp=kp, ki=ki,
              codes=[dict(code=code, t_set=0.0)], tmax=TMAX_TR if analog else TMAX_BEH,
              offset=STEP_OFFSET if kind == "step" else START_OFFSET, plates=plates,
              first_stop=first_stop, t_cap=PRE_CAP + (cap or first_stop),
              settle_code=settle_code, fb_edge=fb_edge)
    path = os.path.join(env.work, name + ".json")
    if os.path.exists(path):
        os.remove(path)
    if analog:
        st["div_state"] = divider_state(env)

    def make(shift, kick):
        s2 = json.loads(json.dumps(st))
        s2["kick"] = kick
        s2["code"] += shift
        s2["codes"][0]["code"] += shift
        return loop_deck(env, name, s2), s2
    raw, st, _ = run_shifted(env, name, make, tries=LOOP_TRIES if analog else
                             PLATE_TRIES if plates else None)
    if st.get("t_first") is None or raw is None:
        raise RuntimeError(f"run {name}: the reference was never placed")
    if raw["time"][-1] < st["t_first"] + (first_stop if kind != "full" else 0) - 1e-9:
        raise RuntimeError(f"run {name}: stopped at {raw['time'][-1]:.4e} s")
    return raw, st


def placed_fbw(env, th_step, dry):
    """Waits until the step run has placed its reference (the end of its pre-run part: the
    state holds t_first and NAME_part.raw the run up to that pause) or has ended; returns fb's
    rehearsed edge read from that part (dry: True), or None when the part could not be read
    before the step run went on (then the settling run follows the step run)."""
    path = os.path.join(env.work, "step.json")
    part = os.path.join(env.work, "step_part.raw")
    snap = os.path.join(env.work, "step_pre.raw")
    while th_step.is_alive():
        try:
            st = json.load(open(path))
            placed = st.get("name") == "step" and st.get("t_first") is not None
        except (OSError, ValueError):
            placed = False
        if placed:
            if dry:
                return True
            try:
                shutil.copyfile(part, snap)
                raw = read_raw(snap)
                if float(raw["time"][-1]) < st["t_first"]:
                    return fb_wave(env, raw, st)
            except Exception as exc:           # noqa: BLE001 - the sequential path serves
                log(f"step run's pre-run part not read: {type(exc).__name__}: {exc}")
            return None
        time.sleep(2)
    return None


# ----------------------------------------------------------------------------- figures
def step_figures(env, raw, st):
    """count_errors, sign_errors and power from the step run; the start's phase error and
    fb's drift."""
    t = raw["time"]
    vdd = env.vdd
    tp = "xan.t" if st["analog"] else "t"
    t_first = st["t_first"]
    # count: tap rising edges (all eight taps) in each divider period, every period of the run
    fb = crossings(t, raw["v(fb)"], vdd / 2, True, T_DIV)
    taps = np.sort(np.concatenate([crossings(t, raw[f"v({tp}{i})"], vdd / 2, True, T_F0)
                                   for i in range(8)]))
    fb = fb[(fb > taps[0]) & (fb < taps[-1])]
    idx = np.interp(fb, taps, np.arange(len(taps)))
    counts = [int(round(b - a)) for a, b in zip(idx[:-1], idx[1:])]
    # the first period after the divider's reset is its start (the divider bench states its
    # first fb edge), not a period of the running divider: counted apart, not judged
    first_count = counts[0] if fb[0] - T_DIV < T_REF else None
    if first_count is not None:
        counts = counts[1:]
        fb = fb[1:]
    count_errors = sum(1 for c in counts if c != TAPS_PER_PERIOD)
    closed = [c for a, c in zip(fb[:-1], counts) if a >= t_first - T_REF / 2]
    # sign: decision at reference edge k, correction at edge k+1 (dn, and the code's move)
    err = phase_errors(raw, vdd, t_first - 1e-9, t_first + (STEP_CYCLES - 1) * T_REF + 1e-9)
    sign_errors = 0
    rows = []
    for k, (tr, e) in enumerate(err):
        t_upd = tr + T_REF
        if t_upd + 2e-9 > t[-1]:
            raise RuntimeError(f"step run: cycle {k}'s correction lies after the run's end")
        before = code_at(raw, [t_upd - 2e-9], vdd)[0]
        after = code_at(raw, [t_upd + 2e-9], vdd)[0]       # d_cosim's outputs: 1 ns late
        dn = sample(raw, "v(dn)", [t_upd + 2e-9])[0] > vdd / 2
        want_dn = e < 0                 # fb before ref: the DCO is fast, the code must fall
        wrong = (dn != want_dn) or (want_dn and after > before) or (not want_dn and after < before)
        sign_errors += int(wrong)
        # the BBPD's decision, retimed on ref falling: which side made a wrong sign
        early = sample(raw, "v(early)", [tr + T_REF / 2 + 5e-9])[0] > vdd / 2
        rows.append((k, e, before, after, int(dn), int(wrong), int(early)))
    np.savetxt(os.path.join(env.work, f"{st['name']}.csv"), np.array(rows, dtype=float),
               header="k,phase_error_s,code_before,code_after,dn,wrong,early", delimiter=",",
               fmt="%.9e")
    # power: over the ten closed-loop cycles, scaled by 600/596.875 (an upper bound: only the
    # part that switches with the DCO scales with its frequency)
    m = (t >= t_first) & (t <= t_first + STEP_CYCLES * T_REF)
    i_avg = -np.trapezoid(raw["i(vdda)"][m], t[m]) / (t[m][-1] - t[m][0])
    e_ps = err[:, 1] * 1e12
    # bias and DAC: each slow node's mean over the last pre-run read (the preset code) against
    # the judged cycles
    last = [h for h in st["codes"] if "f" in h][-1]
    settled = {}
    for n in SETTLED_NODES:
        if f"v({n})" in raw:
            a = mean_between(raw, f"v({n})", last["t_from"], last["t_to"])
            b = mean_between(raw, f"v({n})", t_first, t_first + STEP_CYCLES * T_REF)
            settled[n] = (b - a) * 1e6
    # fb's drift: the open loop's, from the preset's measured frequency, and the closed loop's
    # mean slope over the ten cycles
    drift_open = -(st["f_preset"] - F_TARGET) / F_TARGET * T_REF * 1e12
    drift_closed = float(np.polyfit(np.arange(len(e_ps)), e_ps, 1)[0])
    return dict(count_errors=count_errors, periods=len(counts), closed_periods=len(closed),
                first_count=first_count,
                sign_errors=sign_errors, wrong_ps=[r[1] * 1e12 for r in rows if r[5]],
                wrong_pd=[(r[6] == 1) != (r[1] < 0) for r in rows if r[5]],
                counts_seen=sorted(set(counts)), cycles=len(rows),
                power_mw=i_avg * vdd * 1e3 * 600e6 / F_TARGET, p_raw=i_avg * vdd * 1e3,
                e_ps=e_ps, drift_open=drift_open, drift_closed=drift_closed,
                step_hold=float(np.max(np.abs(e_ps))), settled=settled,
                codes=[int(r[2]) for r in rows] + [int(rows[-1][3])])


def settle_result(env, raw, st):
    err = phase_errors(raw, env.vdd, st["t_first"] - 1e-9, raw["time"][-1] - 2e-9)
    settle, hold, held = settle_figures(err, st["t_first"])
    codes = code_at(raw, err[:, 0] + T_REF - 2e-9, env.vdd)
    np.savetxt(os.path.join(env.work, f"{st['name']}.csv"),
               np.column_stack([err[:, 0] - st["t_first"], err[:, 1], codes]),
               header="t_s,phase_error_s,fine_code", delimiter=",", fmt="%.9e")
    return dict(settle=settle, hold=hold, held=held, e0=err[0, 1], n=len(err),
                t_run=raw["time"][-1] - st["t_first"])


def fit_from(band, pre):
    """Behavioural DCO parameters: the frequency at the preset code from the step run's
    pre-run part (its last read, or its reads pooled; the transistor top, started settled),
    the gain, the band step and tau from the band run (review R19: the one measured gain of
    both runs)."""
    meas = [h for h in pre["codes"] if "f" in h]
    return dict(fc=pre.get("f_preset", meas[-1]["f"]), kdco=band["kdco"], c0=meas[-1]["code"],
                bref=band["band"],
                bstep=band["bstep"], tau=band["tau"], tedge=30e-12)


DRY_FIT = dict(fc=F_TARGET * 1.0003, kdco=20e3, c0=2048, bref=8, bstep=0.058, tau=2e-9,
               tedge=30e-12)


def say_band(band):
    say(f"band run (transistor DCO with bias_gen alone, taps loaded as in the top, 25 ps):"
        f" band {band['band']}, f({band['code_a']}) {band['f_a'] / 1e6:.4f} MHz,"
        f" f({band['code_b']}) {band['f_b'] / 1e6:.4f} MHz, gain {band['kdco'] / 1e3:.2f} kHz"
        f" per LSB{' (first guess: the final run gave no sound gain)' if band.get('fallback') else ''},"
        f" DAC code-step tau {band['tau'] * 1e9:.2f} ns, target code {band['code']}"
        + (f", rail {band['rail']:.5f} V" if band.get("rail") else "")
        + f", {len(band['points'])} search points")


def say_pre(st, what):
    meas = [h for h in st["codes"] if "f" in h]
    parts = [f"f({h['code']}) {h['f'] / 1e6:.5f} MHz" for h in meas]
    first = meas[0]
    steady = ""
    if "f_halves" in first:
        a, b = first["f_halves"]
        steady = f"; first read's halves differ by {(b - a) / first['f'] * 1e6:+.1f} ppm"
    if first.get("rail") is not None and st.get("rail") is not None:
        steady += (f", rail {first['rail']:.5f} V running against {st['rail']:.5f} V at the"
                   f" start")
    say(f"{what} pre-run part (loop open, preset held): " + ", ".join(parts) + steady
        + f"; preset code {st['preset_code']} ({st['resid']:+.2f} LSB from the target by"
        f" {st.get('preset_from', 'the last read')}); reference placed {st['offset'] * 1e12:.1f} ps after the predicted fb"
        f" edge at {st['t_fb_pred'] * 1e9:.3f} ns (the taps' predictions within"
        f" {st['fb_pred_spread'] * 1e12:.2f} ps), predicted from the fb edge at"
        f" {st['rehearsal']['fb'] * 1e9:.3f} ns, rehearsed with the fine window (it came"
        f" {st['rehearsal']['shift'] * 1e12:+.2f} ps from its coarse-step prediction)")


# ----------------------------------------------------------------------------- model against transistors
# Row model_match (the architecture, section 6): the real-number model (model/*.sv around the
# logic) against the step run on transistors, from the same start: the same corner, band, preset
# code, gains and step.  The model's parameters (P.json, the keys of model/fit.py) come from this
# bench's own runs at this corner: the DCO's frequency at the preset code (the step run's last
# pre-run read), its gain and the DAC's code-step time constant (band run), the taps' time errors
# and the divider's latency (step run), the BBPD's threshold (bbpd deck below); what no run here
# reaches is set as model/fit.py sets it or to zero, each said in P.json's '_source'.
MODEL_STEP = os.path.join(ROOT, "model", "step.py")
P_KEYS = ["vdd_nom", "bias_i0", "bias_ready", "dac_i0", "dac_i1", "dac_w", "dac_tau",
          "dac_fast_step", "dac_settle", "dac_settle_tau", "dac_y0", "dac_yinf", "dac_ytau", "ring", "ring_push", "ring_start",
          "tap_err", "div_fb_delay", "div_first_rises", "div_first_hops", "ptr_delay",
          "bbpd_offset", "bbpd_window", "ob_sync", "noise_f0", "noise_white", "noise_flicker",
          "ref_floor_dbc"]
DAC_SPAN = (0.5e-3, 1.5e-3)            # the model's DAC current at codes 0 and 4095: a scale only


FB_WAVE = (-0.15e-9, 0.2e-9, 2e-12)    # fb's own edge for the bbpd run: from, to, spacing


def fb_wave(env, raw, st):
    """fb's own rising edge from the step run: its rehearsed edge (loop open, fine window, no
    reference edge near it), v(fb) every FB_WAVE[2] from FB_WAVE[0] to FB_WAVE[1] about its
    VDD/2 crossing (the raw's steps there are 5 ps at most: linear between them)."""
    t = raw["time"]
    reh = st.get("rehearsal") or {}
    if "fb" not in reh:
        raise RuntimeError("fb's rehearsed edge is missing from the step run's state")
    c = crossings(t, raw["v(fb)"], env.vdd / 2, True, reh["fb"] - 0.1e-9, reh["fb"] + 0.1e-9)
    if len(c) != 1:
        raise RuntimeError("fb's rehearsed edge: not one VDD/2 crossing")
    rel = np.arange(FB_WAVE[0], FB_WAVE[1] + FB_WAVE[2] / 2, FB_WAVE[2])
    return rel, np.interp(c[0] + rel, t, raw["v(fb)"])


def bbpd_deck(env, fbw=None):
    """The BBPD alone: ref with the loop's 40 ps edge rising at 2 ns (VDD/2), fb rising through
    VDD/2 at 2 ns + x, either with the same ideal edge or (fbw) with fb's own edge from the step
    run (fb_wave); ref falls at 6 ns (the retiming edge).  Bisection on x
    over [-20, +20] ps, 12 steps (10 fs): early reads 1 for fb before the threshold.  The loop's
    largest step (25 ps), and its fine step near the edge (a breakpoint every GRID_STEP from
    GRID_BEFORE before ref's edge to GRID_AFTER after it, as the loop runs have); each step
    one 8 ns transient."""
    L = ["mudlark-phase loop bench: run bbpd (the BBPD's threshold)"]
    L += env.includes(True, [])
    half = REF_EDGE / 2
    L += ["vdd vdd 0 {vdd}",
          f"vref ref 0 pwl(0 0 {2e-9 - half:.6e} 0 {2e-9 + half:.6e} {{vdd}}"
          f" {6e-9 - half:.6e} {{vdd}} {6e-9 + half:.6e} 0)",
          ".param x=0"]
    if fbw is None:
        L.append(f"vfb fb 0 pwl(0 0 {{{2e-9 - half:.6e}+x}} 0 {{{2e-9 + half:.6e}+x}} {{vdd}})")
    else:
        rel, val = fbw
        pts = [f"{{{2e-9 + a:.6e}+x}} {v:.6f}" for a, v in zip(rel, val)]
        L.append(f"vfb fb 0 pwl(0 {val[0]:.6f}")
        L += ["+ " + " ".join(pts[i:i + 6]) for i in range(0, len(pts), 6)] + ["+ )"]
    L += [
          "xpd ref fb early vdd 0 bbpd"]
    grid = np.arange(2e-9 - GRID_BEFORE, 2e-9 + GRID_AFTER + GRID_STEP / 2, GRID_STEP)
    L += ["* the fine step near the edge: breakpoints (a PWL into a resistor)",
          "vgrid gridn 0 pwl(0 0 " + " ".join(f"{x:.6e} {i % 2}" for i, x in enumerate(grid)) + ")",
          "rgrid gridn 0 1k",
          ".control", "set num_threads=1",
          "set lo = -20e-12", "set hi = 20e-12",
          "alterparam x = -20e-12", "reset", f"tran 1p 8n 0 {TMAX_TR:.3e}",
          "meas tran elo find v(early) at=7.9n", 'echo "M early_lo = $&elo"',
          "alterparam x = 20e-12", "reset", f"tran 1p 8n 0 {TMAX_TR:.3e}",
          "meas tran ehi find v(early) at=7.9n", 'echo "M early_hi = $&ehi"',
          "repeat 12",
          "  let mid = ($lo + $hi) / 2",
          '  set midv = "$&mid"',
          "  alterparam x = $midv",
          "  reset",
          f"  tran 1p 8n 0 {TMAX_TR:.3e}",
          "  meas tran em find v(early) at=7.9n",
          f"  if em > {0.5 * env.vdd:.4f}",
          "    set lo = $midv",
          "  else",
          "    set hi = $midv",
          "  end",
          "end",
          'echo "M thr_lo = $lo"', 'echo "M thr_hi = $hi"', 'echo "M done = 1"',
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def blocks_top():
    """spice/mudlark_analog.sp as subcircuit mudlark_analog_blocks: the same text, each block's
    supply pin (vdd, or the divider's switched vdd_div) through an ammeter of its own
    (v_<instance>), for the disabled run's shares."""
    text = open(os.path.join(ROOT, "spice", "mudlark_analog.sp")).read()
    lines = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]
    out, names = [], []
    for ln in lines:
        m = re.match(r"^(.*\S) (vdd\w*) vss (\w+)$", ln)
        if m and not ln.startswith(".subckt"):
            inst = next(l2.split()[0] for l2 in reversed(out + [ln]) if l2.startswith("x"))
            ln = f"{m.group(1)} {m.group(2)}_{inst} vss {m.group(3)}"
            names.append((inst, m.group(2)))
        if ln.startswith(".subckt mudlark_analog "):
            ln = ln.replace(".subckt mudlark_analog ", ".subckt mudlark_analog_blocks ")
        if ln.startswith(".ends"):
            out += [f"v_{n} {rail} {rail}_{n} 0" for n, rail in names]
            ln = ".ends mudlark_analog_blocks"
        out.append(ln)
    if not names:
        raise RuntimeError("disabled run: no block of spice/mudlark_analog.sp found")
    return out, [n for n, _ in names]


def disabled_deck(env, blocks, rshunt, nodeset=None):
    """The analog top with the IP disabled (row power_down): an operating point with bias_en,
    fast, dco_en, oe, frac_en, cnt_gate and div_rst_n low and cnt_clear high (the sequencer's
    OFF state), every input static (ref low, band 8, fine 0, the divider at (23, 7)), clk_out
    into its rated load; the supply current of vdda and every node's voltage.  blocks: the same
    top with an ammeter in each block's vdd.  rshunt: the leak from every node to ground (ohm);
    nodeset: {node: volts}, the first guess."""
    L = ["mudlark-phase loop bench: run disabled (the analog top's current with the IP disabled)"]
    L += env.includes(True, ["dco.sp", "divider.sp", "mudlark_analog.sp"])
    names = []
    if blocks:
        blk, names = blocks_top()
        L += blk
    pins = {f"band{i}": b for i, b in enumerate(bits(8, 4))}
    pins.update({f"fine{i}": 0 for i in range(12)})
    pins.update({f"d{i}": b for i, b in enumerate(bits(M - 16, 4))})
    pins.update({f"n{i}": b for i, b in enumerate(bits(NFRAC, 3))})
    pins.update(ref=0, bias_en=0, fast=0, dco_en=0, oe=0, frac_en=0, div_rst_n=0, cnt_gate=0,
                cnt_clear=1)
    L += ["vdda vdda 0 {vdd}"]
    L += [f"v_{p} {p} 0 {{{'vdd' if b else '0'}}}" for p, b in pins.items()]
    fine = " ".join(f"fine{i}" for i in range(12))
    L += ["xan ref bias_en fast dco_en band0 band1 band2 band3", f"+ {fine}",
          "+ d0 d1 d2 d3 n0 n1 n2 frac_en div_rst_n cnt_gate cnt_clear oe early fb",
          "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 clk_out vdda 0 "
          + ("mudlark_analog_blocks" if blocks else "mudlark_analog"),
          "cload clk_out 0 1p"]
    for node, volts in sorted((nodeset or {}).items()):
        L.append(f".nodeset v({node})={volts:.6g}")
    L += [f".options rshunt={rshunt:g} klu",
          ".control", "set num_threads=1", "op",
          "let iua = -i(vdda) * 1e6", 'echo "M disabled_ua = $&iua"']
    for n in names:
        L += [f"let s_{n} = i(v.xan.v_{n}) * 1e6", f'echo "M share_{n} = $&s_{n}"']
    L += ["let ivr = v(xan.xdco.vring)", 'echo "M vring = $&ivr"', "print all > nodes.txt",
          'echo "M done = 1"', ".endc", ".end"]
    return "\n".join(L) + "\n"


TOP_OUTS = ("early", "fb", "clk_out") + tuple(f"q{i}" for i in range(10))


def op_nodes(path):
    """The node voltages of an OP's `print all` listing: {node: volts}, the top's own nodes and
    its outputs (names with '#', a device's inner nodes, left out)."""
    out = {}
    for line in open(path, errors="replace"):
        m = re.match(r"^\s*([\w.\[\]]+)\s+=\s+(\S+)\s*$", line)
        name = m.group(1) if m else ""
        if "#" not in name and (name.startswith("xan.") or name in TOP_OUTS):
            out[name] = float(m.group(2))
    if not out:
        raise RuntimeError(f"disabled run: no node voltage in {path}")
    return out


def disabled_run(env):
    """Row power_down: the analog top's supply current in uA with the IP disabled, and each
    block's share.  The OP converges at tt and slow only with a node leak of 1e8 ohm, whose own
    current (about 5 uA over the top) would be in the figure; so that OP gives the first guess of
    the two at 1e12 ohm (1 pA a volt a node): the top alone (the figure) and the top with an
    ammeter in each block's vdd (the shares; its total must agree with the figure)."""
    def one(name, blocks, rshunt, guess):
        run_deck(env, name, disabled_deck(env, blocks, rshunt, guess), stepping=True)
        v = parse_meas(os.path.join(env.work, name + ".log"))
        if v.get("done") != 1.0 or v.get("disabled_ua") is None:
            raise RuntimeError(f"run {name}: the operating point gave no current, see {name}.log")
        os.replace(os.path.join(env.work, "nodes.txt"), os.path.join(env.work, name + "_nodes.txt"))
        return v
    first = one("disabled_guess", False, 1e8, None)
    guess = op_nodes(os.path.join(env.work, "disabled_guess_nodes.txt"))
    vals = one("disabled", False, 1e12, guess)
    vals["guess_ua"] = first["disabled_ua"]
    # the instrumented copy from the top's own solution: from the first guess it landed on the
    # BBPD output latch's balanced point at fast (58.8 uA against the top's 0.1 uA)
    blk = one("disabled_blocks", True, 1e12, op_nodes(os.path.join(env.work, "disabled_nodes.txt")))
    vals.update({k: x for k, x in blk.items() if k.startswith("share_")})
    vals["blocks_ua"] = blk["disabled_ua"]
    if abs(vals["blocks_ua"] - vals["disabled_ua"]) > 0.02 * max(vals["disabled_ua"], 1.0):
        raise RuntimeError(f"disabled run: the instrumented top draws {vals['blocks_ua']:.3f} uA"
                           f" against the top's {vals['disabled_ua']:.3f} uA, see disabled*.log")
    return vals


def bbpd_run(env, fbw=None):
    """The BBPD's threshold at this corner: (offset, window) as model/fit.py defines them."""
    run_deck(env, "bbpd", bbpd_deck(env, fbw))
    return bbpd_result(os.path.join(env.work, "bbpd.log"), env.vdd)


def bbpd_result(path, vdd):
    """The bbpd run's threshold from its log (path): (offset, window)."""
    vals = parse_meas(path)
    if vals.get("done") != 1.0 or any(vals.get(k) is None for k in
                                      ("early_lo", "early_hi", "thr_lo", "thr_hi")):
        raise RuntimeError("bbpd run: a measure failed, see bbpd.log")
    if not (vals["early_lo"] > 0.5 * vdd and vals["early_hi"] < 0.5 * vdd):
        raise RuntimeError("bbpd run: early does not read 1 for fb 20 ps before ref and 0 after")
    return dict(offset=0.5 * (vals["thr_lo"] + vals["thr_hi"]),
                window=vals["thr_hi"] - vals["thr_lo"])


def divider_figures(env, raw, st, fig):
    """The divider and the taps in the step run, as the model needs them.  From the selector's
    output mux_out and its selects: each fb rise's launching mux_out rise (the last before it),
    the tap selected there and that tap's rising edge before it; div_fb_delay, fb after that
    tap edge (the model's mux_out has no delay of its own), mean over the running periods;
    div_first_rises and div_first_hops, the mux_out rises from the reset's release to the first
    fb's launching one and the select's moves among them; the tap that launched each judged fb
    edge.  The taps' time errors as the divider sees them: each tap's rising edges against
    t0's plus k T/8 over the last pre-run read (the preset code), plus the selector's path
    from that tap: mux_out's rise after the selected tap's edge, over every mux_out rise of the
    pre-run part (the pointer hops through all eight taps in each period), less its mean over
    the taps (the model's selector has matched paths; its common part is in div_fb_delay).
    Only the pre-run part (loop open) serves these, never the judged cycles."""
    vdd, t = env.vdd, raw["time"]
    t_rel = T_DIV + 10e-12                      # div_rst_n's 20 ps edge through VDD/2
    fb = crossings(t, raw["v(fb)"], vdd / 2, True, t_rel)
    mux = crossings(t, raw["v(xan.xdiv.mux_out)"], vdd / 2, True, t_rel)
    te = [crossings(t, raw[f"v(xan.t{k})"], vdd / 2, True, T_F0) for k in range(8)]

    def sel_at(tt):
        on = [k for k in range(8) if sample(raw, f"v(xan.xdiv.s{k})", [tt])[0] > vdd / 2]
        if len(on) != 1:
            raise RuntimeError(f"divider: the select is not one-hot at {tt * 1e9:.4f} ns ({on})")
        return on[0]
    rows = []
    for f in fb:
        m = mux[mux < f]
        if len(m) == 0:
            raise RuntimeError("divider: an fb rise with no mux_out rise before it")
        k = sel_at(m[-1])
        e = te[k][te[k] <= m[-1]]
        if len(e) == 0:
            raise RuntimeError(f"divider: no edge of tap {k} before mux_out's rise")
        rows.append(dict(t=f, mux=m[-1], tap=k, delay=f - e[-1], mux_delay=m[-1] - e[-1]))
    if len(rows) < 4:
        raise RuntimeError("divider: fewer than four fb rises in the step run")
    run = rows[1:]
    delays = np.array([r["delay"] for r in run])
    first = rows[0]
    m_first = mux[mux <= first["mux"]]
    # the select the pointer holds at the release: the first one-hot sample from the release on,
    # before mux_out's first rise (a select bit may be on its own tap's edge at the release: at
    # slow on the extracted core s1 was falling through VDD/2 at 4.01 ns, s0 held)
    t_hold = t[(t >= t_rel) & (t < mux[0])]
    high = sum((sample(raw, f"v(xan.xdiv.s{k})", t_hold) > vdd / 2).astype(int) for k in range(8))
    one_hot = np.nonzero(high == 1)[0]
    if len(one_hot) == 0:
        raise RuntimeError("divider: the select is not one-hot between the release and mux_out's"
                           " first rise")
    sels = [sel_at(t_hold[one_hot[0]])] + [sel_at(x) for x in m_first]
    hops = sum(1 for a, b in zip(sels[:-1], sels[1:]) if a != b)
    # the tap of the fb edge nearest each judged reference edge
    t_ref = [st["t_first"] + k * T_REF for k in range(len(fig["e_ps"]))]
    judged = [rows[int(np.argmin([abs(r["t"] - tr) for r in rows]))] for tr in t_ref]
    # taps' time errors at the preset code
    last = [h for h in st["codes"] if "f" in h][-1]
    per = 1.0 / last["f"]
    errs, spread = [], []
    e0 = te[0][(te[0] >= last["t_from"]) & (te[0] <= last["t_to"] - per)]
    for k in range(8):
        d = []
        for x in e0:
            nxt = te[k][(te[k] >= x - per / 16) & (te[k] < x + per - per / 16)]
            if len(nxt) == 1:
                d.append(nxt[0] - x - k * per / 8)
        if len(d) < 4:
            raise RuntimeError(f"divider: tap {k} has too few edges in the last pre-run read")
        errs.append(float(np.mean(d)))
        spread.append(float(np.std(d)))
    # the selector's path from each tap, over the pre-run part's mux_out rises
    paths = {k: [] for k in range(8)}
    for x in mux[mux < st["t_first"] - T_REF / 2]:
        on = [k for k in range(8) if sample(raw, f"v(xan.xdiv.s{k})", [x])[0] > vdd / 2]
        if len(on) != 1:
            continue                            # a select in motion: not read
        e = te[on[0]][te[on[0]] <= x]
        if len(e):
            paths[on[0]].append(x - e[-1])
    if any(len(v) == 0 for v in paths.values()):
        raise RuntimeError("divider: a tap selected by no mux_out rise of the pre-run part: "
                           + str({k: len(v) for k, v in paths.items()}))
    path = np.array([np.mean(paths[k]) for k in range(8)])
    path_dev = path - path.mean()
    return dict(fb_delay=float(delays.mean()), fb_delay_ptp=float(np.ptp(delays)),
                path_dev=[float(x) for x in path_dev], path_n=[len(paths[k]) for k in range(8)],
                tap_own=errs, tap_err=[float(a + b) for a, b in zip(errs, path_dev)],
                mux_delay=float(np.mean([r["mux_delay"] for r in run])),
                first_rises=len(m_first), first_hops=hops,
                first_fb_ns=(first["t"] - t_rel) * 1e9, first_tap=first["tap"],
                judged_taps=[r["tap"] for r in judged], tap_err_std=spread,
                n_edges=len(e0))


def model_params(env, band, st, div, pd):
    """P.json for the model's step run: the keys of model/fit.py, each from this bench's runs
    at this corner where one measures it ('_source' says where)."""
    b, c = st["band"], st["preset_code"]
    f_p, k = st["f_preset"], band["kdco"]
    i0, i1 = DAC_SPAN

    def cur(code):
        return i0 + (i1 - i0) * code / 4095
    codes = sorted({max(0, c - BAND_STEP), c, min(4095, c + BAND_STEP)})
    if len(codes) != 3:
        raise RuntimeError(f"model: no three tuning points about code {c}")
    ring = [[[cur(x), (f_p + k * (x - c)) * (1 + band["bstep"]) ** (bb - b)] for x in codes]
            for bb in range(16)]
    p = dict(vdd_nom=env.vdd, bias_i0=20e-6, bias_ready=1e-9, dac_i0=i0, dac_i1=i1,
             dac_w=[2.0 ** j / 4095 for j in range(12)], dac_tau=band["tau"],
             dac_fast_step=0.0, dac_settle=0.0, dac_settle_tau=1e-6, dac_y0=0.0, dac_yinf=0.0, dac_ytau=1e-6, ring=ring,
             ring_push=0.0, ring_start=250e-9, tap_err=div["tap_err"],
             div_fb_delay=div["fb_delay"], div_first_rises=int(div["first_rises"]),
             div_first_hops=int(div["first_hops"]), ptr_delay=50e-12,
             bbpd_offset=pd["offset"], bbpd_window=pd["window"], ob_sync=2,
             noise_f0=F_TARGET, noise_white=0.0, noise_flicker=0.0, ref_floor_dbc=-150.0)
    p["_source"] = dict(
        vdd_nom="the corner",
        bias_i0="model/fit.py's scale (the architecture's 20 uA)",
        bias_ready="1 ns stands in for zero: the step run starts bias_gen and dco_dac at their "
                   "operating point, settled from its start (the model's form needs a time)",
        dac_i0="a scale: the model's DAC is linear over DAC_SPAN; only f(code) enters the run",
        dac_i1="as dac_i0", dac_w="binary weights 2^j/4095 (linear; the step run's codes cross "
                                  "no segment boundary of weight)",
        dac_tau="band run: the DAC's code-step time constant on the running ring (final run)",
        dac_fast_step="0: the step run holds fast at 1 throughout, so the frequency read at the "
                      "preset code is the one its loop sees",
        dac_settle="0: as dac_fast_step", dac_settle_tau="as dac_fast_step (any positive time)",
        dac_y0="0: no supply ripple in the step run", dac_yinf="as dac_y0", dac_ytau="as dac_y0",
        ring=f"band {b}: the step run's last pre-run read at the preset code {c} and the band "
             f"run's gain, at codes {codes}; other bands scaled by the band run's band step (not "
             "reached)",
        ring_push="0: no supply ripple", ring_start="model/fit.py's value (dco_start's limit)",
        tap_err="step run, pre-run part: each tap's rising edges against t0 + k T/8 over the last "
                "read, plus the selector's path from that tap (mux_out after the tap's edge) less "
                "its mean over the taps",
        div_fb_delay="step run: fb after the edge of the tap that launched it, running periods",
        div_first_rises="step run: mux_out rises from the divider's release to the first fb's "
                        "launching one",
        div_first_hops="step run: the select's moves before the first fb rise",
        ptr_delay="model/fit.py's estimate (moves no edge)",
        bbpd_offset="bbpd run: bisection, the reference's 40 ps edge against fb's own edge from"
                    " the step run, at this corner",
        bbpd_window="bbpd run: the bisection's last bracket",
        ob_sync="out_buf's two synchroniser flops (not reached)",
        noise_f0="the target; noise off in the step run",
        noise_white="0: noise off (the transistor run is noiseless)",
        noise_flicker="0: noise off", ref_floor_dbc="not used (the reference's jitter is off)")
    miss = [key for key in P_KEYS if key not in p]
    if miss:
        raise RuntimeError("model: P.json lacks " + ", ".join(miss))
    return p


def zero_crossing(e):
    """The step's pull-in time in reference cycles: the first k with e_k of the other sign than
    e_0 (or zero), linearly interpolated between cycles k - 1 and k; None if none."""
    s = np.sign(e[0])
    for k in range(1, len(e)):
        if np.sign(e[k]) != s:
            return (k - 1) + e[k - 1] / (e[k - 1] - e[k])
    return None


def model_compare(e_t, e_m):
    """model_error_pct: the larger of the pull-in time's difference and the rms trajectory
    difference, each relative to the transistor run's own figure (see the report's lines)."""
    e_t, e_m = np.asarray(e_t, float), np.asarray(e_m, float)
    n = len(e_t)
    z_t, z_m = zero_crossing(e_t), zero_crossing(e_m)
    lower = z_t is None                         # the transistors never pulled in: a bound
    zt = float(n - 1) if z_t is None else z_t
    zm = float(n - 1) if z_m is None else z_m
    settle_pct = abs(zm - zt) / zt * 100
    d = e_m[1:] - e_t[1:]
    rms_d = float(np.sqrt(np.mean(d ** 2)))
    rms_t = float(np.sqrt(np.mean(e_t[1:] ** 2)))
    rms_pct = rms_d / rms_t * 100
    return dict(z_t=z_t, z_m=z_m, settle_pct=settle_pct, lower=lower, rms_d=rms_d,
                rms_t=rms_t, rms_pct=rms_pct, err_pct=max(settle_pct, rms_pct),
                worst=float(np.max(np.abs(d))), k_worst=int(np.argmax(np.abs(d))) + 1)


def model_run(env, band, st, fig, div, pd, gains):
    """Writes P.json, runs model/step.py from the step run's start and compares."""
    p = model_params(env, band, st, div, pd)
    path = os.path.join(env.work, "P.json")
    json.dump(p, open(path, "w"), indent=1)
    kp, ki = gains
    work = os.path.join(env.work, "model_step")
    cmd = [sys.executable, MODEL_STEP, "--params", path, "--band", str(st["band"]),
           "--fine", str(st["preset_code"]), "--kp-trk", str(kp), "--ki-trk", str(ki),
           "--e0-ps", f"{fig['e_ps'][0]:.6f}", "--tap", str(div["judged_taps"][0]),
           "--cycles", str(len(fig["e_ps"])), "--m", str(M), "--n", str(NFRAC), "--frac", "1",
           "--work", work]
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_BY_RUN["model"] = (ru1.ru_utime + ru1.ru_stime) - (ru0.ru_utime + ru0.ru_stime)
    with open(os.path.join(env.work, "model_step.log"), "w") as fh:
        fh.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode:
        raise RuntimeError("model: model/step.py failed, see model_step.log: "
                           + (r.stderr.strip().splitlines() or ["no message"])[-1])
    rows = [l.split()[1:] for l in r.stdout.splitlines() if l.startswith("e_k ")]
    if len(rows) != len(fig["e_ps"]):
        raise RuntimeError("model: model/step.py printed %d cycles, not %d" % (len(rows), len(fig["e_ps"])))
    e_m = [float(x[1]) for x in rows]
    codes_m = [int(x[2]) for x in rows]
    start = [l for l in r.stdout.splitlines() if l.startswith("model start")]
    asserts = [int(l.split()[-1]) for l in r.stdout.splitlines() if l.startswith("step_run assertion failures")]
    if not start or not asserts:
        raise RuntimeError("model: model/step.py's output lacks its start or assertion line")
    if asserts[0]:
        raise RuntimeError(f"model: {asserts[0]} assertion failures in the model's step run")
    res = model_compare(fig["e_ps"], e_m)
    n = len(e_m)
    np.savetxt(os.path.join(env.work, "model.csv"),
               np.column_stack([np.arange(n), fig["e_ps"], e_m, fig["codes"][:n], codes_m]),
               header="k,e_transistors_ps,e_model_ps,code_transistors,code_model", delimiter=",",
               fmt=["%d", "%.4f", "%.4f", "%d", "%d"])
    res.update(e_m=e_m, codes_m=codes_m, start=start[0], asserts=asserts[0], params=p)
    return res


def say_model(st_step, fig, mc):
    """The model's text lines (every figure's run named; no ' = ')."""
    p, div, pd = mc["params"], mc["div"], mc["pd"]
    kp, ki = st_step["kp"], st_step["ki"]
    n = len(fig["e_ps"])
    say(f"model_error_pct: the real-number model (model/*.sv around the logic mudlark_ctrl in"
        f" Icarus, noise off, model/step.py) against the step run on transistors, from its start:"
        f" band {st_step['band']}, the loop open at the preset code {st_step['preset_code']}, then"
        f" closed in the tracking gear (KP 2^{kp - 6} LSB, KI 2^{ki - 6} LSB) with fb - ref"
        f" {fig['e_ps'][0]:.2f} ps at the first decision, {n} reference cycles")
    say(f"model parameters (P.json in the run folder), from this bench's runs at this corner:"
        f" the DCO at the preset code {st_step['f_preset'] / 1e6:.5f} MHz (step run, last"
        f" pre-run read), gain {st_step['kdco'] / 1e3:.2f} kHz per LSB and the DAC's code-step"
        f" time constant"
        f" {p['dac_tau'] * 1e9:.2f} ns (band run); the BBPD's threshold"
        f" {pd['offset'] * 1e12:+.2f} ps, bracket {pd['window'] * 1e15:.1f} fs (bbpd run, fb's own edge"
        f" from the step run's rehearsed edge against the reference's 40 ps"
        f" edge, the loop's fine step); the divider's fb {div['fb_delay'] * 1e12:.1f} ps after its launching tap edge"
        f" (spread {div['fb_delay_ptp'] * 1e12:.1f} ps over the running periods), its first fb"
        f" {div['first_fb_ns']:.3f} ns after the release on mux_out rise {div['first_rises']}"
        f" after {div['first_hops']} select moves (step run); the taps' time errors as the divider"
        f" sees them ({', '.join(f'{x * 1e12:+.2f}' for x in div['tap_err'])} ps): each tap's own"
        f" against t0 ({', '.join(f'{x * 1e12:+.2f}' for x in div['tap_own'])} ps, means of"
        f" {div['n_edges']} edges, scatter up to {max(div['tap_err_std']) * 1e12:.2f} ps, last"
        f" pre-run read) plus the selector's path from it less the mean"
        f" ({', '.join(f'{x * 1e12:+.2f}' for x in div['path_dev'])} ps, over"
        f" {', '.join(str(x) for x in div['path_n'])} mux_out rises of the pre-run part); fast,"
        f" supply and noise as the step run has them (held, none)")
    say(mc["start"] + f"; the transistors' judged fb edges came from taps {div['judged_taps']}")
    say("e_k transistors (step run, ps), cycles 0-%d: %s" % (n - 1, ", ".join(f"{x:.2f}" for x in fig["e_ps"])))
    say("e_k model (ps), cycles 0-%d: %s" % (n - 1, ", ".join(f"{x:.2f}" for x in mc["e_m"])))
    say("codes in use during each cycle, transistors: %s; model: %s"
        % (", ".join(str(c) for c in fig["codes"][:n]), ", ".join(str(c) for c in mc["codes_m"])))
    zt = "none within the run (its length, 9 cycles, taken: a lower bound of the error)" \
        if mc["z_t"] is None else f"{mc['z_t']:.3f} cycles"
    zm = "none within the run (9 cycles taken)" if mc["z_m"] is None else f"{mc['z_m']:.3f} cycles"
    d_p = 2.0 ** (kp - 6) * st_step["kdco"] / F_TARGET * T_REF * 1e12     # KP's phase a cycle
    say(f"model_error_pct, settling: the step's pull-in time, from the first judged reference"
        f" edge to the first zero crossing of e_k (linear between the cycles on either side),"
        f" transistors {zt}, model {zm}: the difference is {mc['settle_pct']:.1f} % of the"
        f" transistors' (a pull-in time, not a time into a band: with one cycle of latency the"
        f" bang-bang loop's settled limit cycle reaches about twice the phase that KP moves fb"
        f" in a cycle, 2 x {d_p:.2f} ps here, as large as the step itself, so a band that the"
        f" settled loop stays within would hold the start as well; the first correction acts"
        f" from the second reference edge, so the pull-in time is over one cycle)")
    say(f"model_error_pct, trajectory: rms of e_k(model) - e_k(transistors) over cycles 1-{n - 1}"
        f" (cycle 0 is equal by construction) {mc['rms_d']:.2f} ps against the transistors' own"
        f" rms over those cycles {mc['rms_t']:.2f} ps: {mc['rms_pct']:.1f} % (the divisor includes"
        f" cycle 1, which holds most of the 15-20 ps step, so it is never near zero); largest"
        f" difference {mc['worst']:.2f} ps at cycle {mc['k_worst']}")
    say(f"model_error_pct: the larger of the two; step_run assertion failures {mc['asserts']}")


# ----------------------------------------------------------------------------- modes
def mode_bench(env, args):
    dry = args.dry
    # row power_down: one operating point of the analog top with the IP disabled
    off = None if dry else disabled_run(env)
    band = band_run(env, *(("beh", DRY_FIT) if dry else ("tr", None)))
    # the band run's result, for `loop.py model DIR` (the model's comparison redone on this folder)
    json.dump(band, open(os.path.join(env.work, "band.json"), "w"), indent=1,
              default=lambda o: o.tolist() if hasattr(o, "tolist") else float(o))
    say_band(band)
    if abs(band["extrapolation"]) > (4 if band.get("fallback") else 1.5):
        raise RuntimeError(f"band run: target code {band['code']} lies far outside the"
                           f" codes read ({band['code_a']}, {band['code_b']})")
    # review R19: one measured gain, the band run's on the transistor DCO at this corner (its
    # 64-LSB step at the target code, the off plates at their running charge), serves the step
    # run, the settling run's behavioural DCO and both runs' tracking gains, derived here once
    gains = gains_for(band["kdco"])
    step_fit = DRY_FIT if dry else None

    def behavioural(fbw):
        pre = json.load(open(os.path.join(env.work, "step.json")))
        if not pre.get("codes") or "f" not in pre["codes"][0]:
            raise RuntimeError("the step run's pre-run part gave no frequency")
        fit = fit_from(band, pre)
        # fb's edge for the behavioural divider: the step run's rehearsed fb edge, its 20-80 %
        # time over 0.6 (divider_beh's tedge is 0 to 100 %)
        fb_edge = None
        if fbw is not None:
            rel, val = fbw
            c20, c80 = (crossings(rel, val, env.vdd * lv, True, -1.0)[0] for lv in (0.2, 0.8))
            fb_edge = float(c80 - c20) / 0.6
        raw, st = loop_run(env, "settle", "settle", band["band"], band["code"], fit["kdco"],
                           gains, fit=fit, bbpd=args.bbpd, fb_edge=fb_edge)
        return fit, st, settle_result(env, raw, st)

    # the step run in a thread; the settling run needs only its pre-run part (the first read
    # and the rehearsed fb edge), so it runs beside the step run's ten closed cycles, started
    # once the reference is placed (at most two ngspice processes of this corner at once)
    box = {}

    def run_step():
        try:
            box["step"] = loop_run(env, "step", "step", band["band"], band["code"], band["kdco"],
                                   gains, rail=band.get("rail"), fit=step_fit,
                                   settle_code=settle_time(band), plates=band.get("plates"))
        except BaseException as exc:           # noqa: BLE001 - raised again below
            box["error"] = exc
    th_step = threading.Thread(target=run_step)
    th_step.start()
    pre_fbw = placed_fbw(env, th_step, dry)
    th_set = None
    if pre_fbw is not None:
        def run_settle():
            try:
                box["settle"] = behavioural(None if dry else pre_fbw)
            except BaseException as exc:       # noqa: BLE001 - raised again below
                box["settle_error"] = exc
        th_set = threading.Thread(target=run_settle)
        th_set.start()
    th_step.join()
    if th_set is not None:
        th_set.join()
    if "error" in box:
        raise box["error"]
    raw_step, st_step = box["step"]
    # fb's own edge from the step run (its rehearsed edge), read once: the settling run's
    # behavioural divider takes its edge time from it, the bbpd run its shape
    fbw = None if dry else fb_wave(env, raw_step, st_step)
    same = (pre_fbw is not None and (dry or (np.array_equal(pre_fbw[0], fbw[0])
                                             and np.array_equal(pre_fbw[1], fbw[1]))))
    if same and "settle_error" in box:
        raise box["settle_error"]
    if same:
        fit, st_set, se = box["settle"]
    else:
        log("settling run: run after the step run (the pre-run part's fb edge was not read"
            " beside it, or differs from the whole run's)")
        fit, st_set, se = behavioural(fbw)
    fig = step_figures(env, raw_step, st_step)
    # the model against the step run (row model_match): its own BBPD deck, then P.json from
    # this bench's runs and the model's step run from the same start; a failure here is
    # reported after the other figures, and the bench then exits non-zero
    mc, mc_err = None, None
    if dry:
        mc_err = "the model is not compared in a dry run (no transistor step run)"
    else:
        try:
            mc = model_compare_run(env, band, raw_step, st_step, fig, gains,
                                   lambda: bbpd_run(env, fbw))
        except Exception as exc:                # noqa: BLE001 - reported, then the bench fails
            mc_err = f"{type(exc).__name__}: {exc}"
    report(env, band, st_step, fig, fit, st_set, se, args, mc, mc_err, off)


def model_compare_run(env, band, raw_step, st_step, fig, gains, threshold):
    """The model against the step run: the divider's figures from the step run, the BBPD's
    threshold (threshold(): the bbpd run, or its log read again), P.json and the model's run."""
    div = divider_figures(env, raw_step, st_step, fig)
    pd = threshold()
    mc = model_run(env, band, st_step, fig, div, pd, gains)
    mc.update(div=div, pd=pd)
    return mc


class FolderEnv:
    """The model mode's view of a finished bench run: its corner and supply from the step run's
    state; env.work is the output folder (never the run folder, which stays as the bench left
    it)."""

    def __init__(self, run_dir, out, vdd):
        self.run_dir, self.work, self.vdd = run_dir, out, vdd
        os.makedirs(out, exist_ok=True)


def mode_model(args):
    """The model's comparison redone on a finished bench run folder (args.name) through the
    functions the bench uses: the step run's raw data and state (step.raw, step.json), the bbpd
    run's log read again (bbpd.log: its deck depends only on the step run), the band run's
    result (band.json; folders written before it was kept give the band run's gain from the
    step run's state and its time constant and band step from the run's own P.json, which
    the bench wrote from the band run), the gains from the step run's state.  Prints the
    model's lines and model_error_pct as the bench prints them; P.json, model.csv and the
    model's run go into --work (default DIR/model_redo)."""
    run_dir = os.path.abspath(args.name)
    st_step = json.load(open(os.path.join(run_dir, "step.json")))
    out = os.path.abspath(args.work or os.path.join(run_dir, "model_redo"))
    if out == run_dir:
        raise RuntimeError("model mode: --work must not be the run folder")
    env = FolderEnv(run_dir, out, st_step["vdd"])
    bpath = os.path.join(run_dir, "band.json")
    if os.path.exists(bpath):
        band = json.load(open(bpath))
        src = "band.json"
    else:
        p_old = json.load(open(os.path.join(run_dir, "P.json")))
        ring = p_old["ring"]
        b = st_step["band"]
        lo = min(b, 14)
        band = dict(kdco=st_step["kdco"], tau=p_old["dac_tau"],
                    bstep=ring[lo + 1][1][1] / ring[lo][1][1] - 1)
        src = "the step run's state (gain) and the run's own P.json (tau, band step)"
    raw_step = read_raw(os.path.join(run_dir, "step.raw"))
    fig = step_figures(env, raw_step, st_step)
    gains = (st_step["kp"], st_step["ki"])
    mc = model_compare_run(env, band, raw_step, st_step, fig, gains,
                           lambda: bbpd_result(os.path.join(run_dir, "bbpd.log"), env.vdd))
    say(f"model mode: the comparison redone on {run_dir} (band run from {src}), output in {out}")
    say_model(st_step, fig, mc)
    print(f"model_error_pct = {mc['err_pct']:.2f}")


def report(env, band, st_step, st, fit, st_set, se, args, mc=None, mc_err=None, off=None):
    kp, ki = st_set["kp"], st_set["ki"]
    say_pre(st_step, "step run (mudlark_analog on transistors, 25 ps, 5 ps near each reference"
                     " edge)")
    bb = "transistor" if args.bbpd == "tr" else "behavioural"
    say_pre(st_set, "settling run")
    pl = band.get("plates")
    if pl:
        say(f"start state: bias_gen and dco_dac from the operating point with en and fast high"
            f" (their DC state, which the sequencer's BIAS and DCO states reach on silicon), the"
            f" ring rail at its running mean, and the off band loads' plates (band {pl['band']},"
            f" {len(off_loads(pl['band']))} loads a node) at their running charge: offset"
            f" {pl['o_eq'] * 1e3:+.1f} mV from the ring node's operating-point value"
            f" {pl['p_bal']:.4f} V (plate run, DCO alone at code {pl['code']}, {pl['runs']}"
            f" run(s), {pl['kick']} kick)")
    if st_step.get("kick") == "snap":
        say("step run start: the ring from a snapshot (p0-p3 at the rail, p4-p7 at 0, so every"
            " tap decided) and every node of the divider at the value the divider alone holds in"
            " reset with its taps stopped in that snapshot (run divstate)")
    elif st_step.get("kick"):
        say(f"step run start: the {st_step['kick']} kick (the snapshot's operating point failed)")
    if st.get("settled"):
        say("step run, bias and DAC nodes: mean over the judged cycles less the mean over the"
            " last pre-run read, at the preset code (uV): " + ", ".join(f"{n.replace('xan.', '')} {d:+.1f}"
                                            for n, d in st["settled"].items()))
    say(f"one measured gain (review R19): the band run's {band['kdco'] / 1e3:.2f} kHz per LSB"
        f" sets the step run's preset moves, the behavioural DCO's gain and both runs'"
        f" tracking gains, KP 2^{kp - 6} LSB and KI 2^{ki - 6} LSB")
    say(f"settle_us and hold_error_ps: settling run (behavioural DCO and divider: frequency"
        f" {fit['fc'] / 1e6:.5f} MHz at code {fit['c0']} from the step run's last pre-run"
        f" read, gain {fit['kdco'] / 1e3:.2f} kHz per LSB from the band run; {bb} BBPD, loop filter RTL in"
        f" d_cosim, 10 ps), preset code {st_set['preset_code']}, initial fb - ref"
        f" {se['e0'] * 1e12:.1f} ps, tracking KP 2^{kp - 6} LSB, KI 2^{ki - 6} LSB,"
        f" {se['n']} reference cycles")
    e = st["e_ps"]
    say(f"step run start: fb - ref at the first reference edges {e[0]:.2f}, {e[1]:.2f},"
        f" {e[2]:.2f} ps (asked {-st_step['offset'] * 1e12:.1f}, checked within"
        f" {STEP_WINDOW[0] * 1e12:.0f} to {STEP_WINDOW[1] * 1e12:.0f} ps); fb's drift at the"
        f" preset code, loop open, from the pre-run's frequency {st['drift_open']:+.2f} ps a"
        f" cycle, {10 * st['drift_open']:+.1f} ps over the ten cycles (checked within"
        f" {DRIFT_MAX * 1e12:.1f} ps, under the step); closed, mean slope over the ten cycles"
        f" {st['drift_closed']:+.2f} ps a cycle; codes {st['codes']}")
    say(f"step_hold_ps: step run on transistors (mudlark_analog), the largest |fb - ref| over"
        f" its {len(e)} judged reference cycles, from {st_step['t_first'] * 1e9:.1f} ns:"
        f" {', '.join(f'{x:.1f}' for x in e)} ps")
    say(f"count_errors: step run on transistors (mudlark_analog), {st['periods']} divider"
        f" periods ({st['closed_periods']} in the closed cycles), each counted in tap edges"
        f" against {TAPS_PER_PERIOD}; seen {st['counts_seen']}; the first period after the"
        f" divider's reset, not judged: {st['first_count']} tap edges")
    say(f"sign_errors: step run on transistors, {st['cycles']} reference cycles from"
        f" fb - ref {e[0]:.1f} ps" +
        ("" if not st["wrong_ps"] else ", wrong at fb - ref (ps) " +
         ", ".join(f"{w:.2f}" + (" (the BBPD's decision)" if pd else " (the filter's move)")
                   for w, pd in zip(st["wrong_ps"], st["wrong_pd"]))))
    say(f"analog_power_mw: step run on transistors, VDD power of mudlark_analog with clk_out"
        f" into 1 pF over the ten cycles, {st['p_raw']:.3f} mW at 596.875 MHz scaled by"
        f" 600/596.875 (whole)")
    groups = {}
    for n, c in CPU_BY_RUN.items():
        g = n.rstrip("0123456789")
        groups[g] = groups.get(g, 0.0) + c
    log("CPU by run (minutes): " + ", ".join(f"{g} {c / 60:.2f}" for g, c in groups.items()))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"loop_minutes: wall time of this bench at this corner; CPU time of its runs (ngspice"
        f" with Icarus in d_cosim) {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} minutes, at most"
        f" {MAX_PROCS} ngspice processes at once: the settling run beside the step run's closed"
        f" cycles")
    if RETRIES:
        say("operating points retried at a shifted code: " + "; ".join(RETRIES))
    if se["settle"] is None:
        say("settle_us: not settled (or not held 30 cycles) within the run; printed as the"
            " run's length")
        settle = se["t_run"] * 1e6
    else:
        settle = se["settle"] * 1e6
    print(f"settle_us = {settle:.4f}")
    print(f"hold_error_ps = {se['hold'] * 1e12:.3f}")
    print(f"count_errors = {st['count_errors']}")
    print(f"sign_errors = {st['sign_errors']}")
    print(f"step_hold_ps = {st['step_hold']:.3f}")
    print(f"analog_power_mw = {st['power_mw']:.4f}")
    if off is not None:
        say(f"disabled_ua: the analog top's supply current in an operating point with the IP"
            f" disabled (bias_en, fast, dco_en, oe, frac_en, cnt_gate, div_rst_n low, cnt_clear"
            f" high, ref low, every input static; vring {off['vring'] * 1e3:.1f} mV; node leaks"
            f" 1e12 ohm, from the OP at 1e8 ohm, {off['guess_ua']:.2f} uA, as the first guess)")
        shares = sorted((k[6:], v) for k, v in off.items() if k.startswith("share_"))
        say("disabled_ua by block (uA): " + ", ".join(f"{k} {v:.2f}" for k, v in shares)
            + f"; the rest (devices outside the blocks) {off['disabled_ua'] - sum(v for _, v in shares):.2f}")
        print(f"disabled_ua = {off['disabled_ua']:.3f}")
    if mc is not None:
        say_model(st_step, st, mc)
        print(f"model_error_pct = {mc['err_pct']:.2f}")
    lo, hi = STEP_WINDOW
    if mc_err is not None:
        raise RuntimeError("model_error_pct: the model's comparison did not run: " + mc_err)
    if not lo <= -e[0] * 1e-12 <= hi:
        raise RuntimeError(f"the step run did not start with a {lo * 1e12:.0f}-{hi * 1e12:.0f} ps"
                           f" step (fb - ref {e[0]:.2f} ps)")
    if abs(10 * st["drift_open"]) > DRIFT_MAX * 1e12:
        raise RuntimeError(f"the step run did not start in lock: fb drifts"
                           f" {10 * st['drift_open']:+.1f} ps over ten cycles at the preset code")


def mode_beh(env, args):
    """Development: the behavioural settling run on an assumed DCO (no transistor run)."""
    raw, st = loop_run(env, "dev", "settle", 8, 2048, DRY_FIT["kdco"],
                       gains_for(DRY_FIT["kdco"]), fit=dict(DRY_FIT),
                       bbpd=args.bbpd)
    se = settle_result(env, raw, st)
    say_pre(st, "behavioural settling run")
    settled = "no" if se["settle"] is None else f"at {se['settle'] * 1e6:.3f} us"
    say(f"settling run: initial fb - ref {se['e0'] * 1e12:.1f} ps, {se['n']} cycles,"
        f" settled {settled}, hold {se['hold'] * 1e12:.2f} ps")


def mode_sweep(env, args):
    """Development: the band run alone."""
    band = band_run(env)
    for p in band["points"]:
        say(f"search point: band {p['band']}, code {p['code']}, {p['f'] / 1e6:.4f} MHz"
            + (f", rail {p['rail']:.5f} V forced {p['forced']}" if p.get("rail") else ""))
    say_band(band)


def mode_partial(env, args):
    """The whole transistor loop's settling run as far as it has gone (full_part.raw)."""
    st = json.load(open(os.path.join(env.work, "full.json")))
    if st.get("t_first") is None:
        raise RuntimeError("the whole loop has not placed its reference yet")
    raw = read_raw(os.path.join(env.work, "full_part.raw"))
    t_end = raw["time"][-1]
    err = phase_errors(raw, env.vdd, st["t_first"] - 1e-9, t_end - 2e-9)
    settle, hold, held = settle_figures(err, st["t_first"])
    say(f"whole transistor loop, partial: {(t_end - st['t_first']) * 1e6:.3f} us of the closed"
        f" run, {len(err)} reference cycles, first fb - ref {err[0, 1] * 1e12:.1f} ps,"
        f" last {err[-1, 1] * 1e12:.1f} ps, {held} cycles held within 25 ps")


def mode_full(env, args):
    """The whole transistor loop: the band run, then one run of mudlark_analog: pre-run part,
    then the settling run from the presets with the reference 100 ps off fb, ended once
    settled and held 30 cycles (plus a margin), or at 3 us plus 30 cycles."""
    band = band_run(env)
    say_band(band)
    raw, st = loop_run(env, "full", "full", band["band"], band["code"], band["kdco"],
                       gains_for(band["kdco"]), rail=band.get("rail"),
                       settle_code=settle_time(band), plates=band.get("plates"))
    say_pre(st, "whole transistor loop (mudlark_analog, 25 ps, 5 ps near each reference edge)")
    se = settle_result(env, raw, st)
    say(f"settle_us and hold_error_ps: whole transistor loop (mudlark_analog, loop filter RTL"
        f" in d_cosim), initial fb - ref {se['e0'] * 1e12:.1f} ps, {se['n']} reference cycles,"
        f" {se['held']} held within 25 ps at the end")
    settle = se["settle"] * 1e6 if se["settle"] is not None else float("nan")
    print(f"settle_us = {settle:.4f}")
    print(f"hold_error_ps = {se['hold'] * 1e12:.3f}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["bench", "full", "beh", "sweep", "partial", "stage", "model"])
    ap.add_argument("name", nargs="?", help="stage: the paused run's name; model: a finished"
                    " bench run's folder (its step.raw, step.json, bbpd.log)")
    ap.add_argument("--corner", default="tt", choices=["tt", "slow", "fast"])
    ap.add_argument("--work")
    ap.add_argument("--header")
    ap.add_argument("--netlist")
    ap.add_argument("--bbpd", default="tr", choices=["beh", "tr"],
                    help="the settling run's BBPD: transistors (default) or behavioural")
    ap.add_argument("--dry", action="store_true",
                    help="bench mechanics on behavioural stand-ins (no transistor DCO or top)")
    args = ap.parse_args()
    if args.mode == "stage":
        mode_stage(args)
        return
    if args.mode == "model":
        if not args.name:
            raise RuntimeError("model mode: name the run folder")
        mode_model(args)
        return
    t_start = time.time()
    env = Env(args, bench=args.mode == "bench")
    {"bench": mode_bench, "full": mode_full, "beh": mode_beh, "sweep": mode_sweep,
     "partial": mode_partial}[args.mode](env, args)
    if args.mode == "bench":
        print(f"loop_minutes = {(time.time() - t_start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:                     # a check that can't run must fail
        log(f"loop bench: {exc}")
        sys.exit(1)
