#!/usr/bin/env python3
"""The loop bench of mudlark-phase: decks, runs and figures (the architecture, sections 4 and 6).

Fractional (m, n) = (23, 7): N = 23.875, 596.875 MHz from 25 MHz.  The loop filter
(rtl/dlf.sv) runs in XSPICE d_cosim (Icarus); each analog block is its behavioural view
(spice/beh/) or its transistors, chosen per run.  Every run is an ngspice deck written
into the work folder (build/run/loop/CORNER, or signoff's $SIGNOFF_DIR).

Runs
  band      the transistor DCO (with bias_gen) alone, band code stepped in time at two fine
            codes: the band nearest the target and a first gain
  pre       free-running pre-run of the transistor loop deck (mudlark_analog), loop open,
            the loop filter held by its preset, at two fine codes in that band: the DCO's
            frequency and gain in that very deck, and fb's edge time after the divider's
            reset (review R11)
  beh_pre   the same pre-run on the settling run's deck (behavioural DCO and divider)
  settle    settling run: presets, tracking gear (start-in-tracking), the reference placed
            100 ps off fb: settle_us, hold_error_ps
  step      ten reference cycles on transistors alone (mudlark_analog), started in lock
            with a 17 ps step: count_errors, sign_errors, analog_power_mw
  full      the settling run on mudlark_analog (make loop-full)
Figures are printed once each as 'name = number'; the lines before them name the run that
made each figure.  Any other line avoids ' = '.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
F_REF = 25e6
T_REF = 1.0 / F_REF
M, NFRAC = 23, 7                       # (m, n)
N_DIV = M + NFRAC / 8.0                # 23.875
F_TARGET = N_DIV * F_REF               # 596.875 MHz
TAPS_PER_PERIOD = 8 * M + NFRAC        # 191 tap edges in one divider period
FINE_BITS = 12
REF_EDGE = 40e-12                      # reference edge, 0 to 100 %
MAX_PROCS = int(os.environ.get("LOOP_PROCS", "3"))   # ngspice processes at once (at most 3)
SETTLE_BAND = 25e-12                   # |fb - ref| band of settle_us
HOLD_CYCLES = 30
START_OFFSET = 100e-12                 # settling run: reference placed this far after fb
STEP_OFFSET = 17e-12                   # step run: 15 to 20 ps
STEP_CYCLES = 10
T_DIV = 14e-9                          # the divider's reset is released
T_RUNNING = 14e-9                      # the DCO runs steadily from here (kicked at 0; the
                                       # rail and the DAC's code step settle in some 2 ns)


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
    return {n: body[:, i] for i, n in enumerate(names)}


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


def code_at(raw, times, vdd, prefix=""):
    """Fine code read from the fine pins (each thresholded at VDD/2) at the given times."""
    code = np.zeros(len(times), dtype=int)
    for b in range(FINE_BITS):
        code += (sample(raw, f"v({prefix}fine{b})", times) > vdd / 2).astype(int) << b
    return code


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


def ref_pwl(t_first, t_stop, vdd):
    """Reference: rising VDD/2 crossings at t_first + k T_ref (each a PWL point, so that a
    time point lies on it), falling half a period later, 40 ps edges; low at time 0."""
    pts = [(0.0, 0.0)]
    h = REF_EDGE / 2
    k = -int(math.floor(t_first / T_REF))
    while True:
        tr = t_first + k * T_REF
        if tr > t_stop:
            break
        tf = tr + T_REF / 2
        for tt, vv in ((tr - h, 0.0), (tr, vdd / 2), (tr + h, vdd),
                       (tf - h, vdd), (tf, vdd / 2), (tf + h, 0.0)):
            if tt > pts[-1][0] + 1e-12:
                pts.append((tt, vv))
        k += 1
    return "pwl(" + " ".join(f"{tt:.15e} {vv:.6g}" for tt, vv in pts) + ")"


class Run:
    """One deck of the loop: which blocks are transistors, codes, gains, the timeline."""

    def __init__(self, name, **kw):
        self.name = name
        self.bbpd = kw.get("bbpd", "beh")          # 'beh' or 'tr'
        self.div = kw.get("div", "beh")
        self.dco = kw.get("dco", "beh")
        self.analog = kw.get("analog", False)      # mudlark_analog on transistors
        self.fit = kw.get("fit")                   # behavioural DCO parameters
        self.band = kw["band"]
        self.code = kw["code"]                     # preset fine code
        self.kp_trk = kw.get("kp_trk", 8)
        self.ki_trk = kw.get("ki_trk", 3)
        self.kp_acq = kw.get("kp_acq", 12)
        self.ki_acq = kw.get("ki_acq", 9)
        self.t_ref = kw.get("t_ref")               # a reference rising edge (None: no ref)
        self.t_close = kw.get("t_close")           # preset released (None: loop open)
        self.t_stop = kw["t_stop"]
        # largest time step 10 ps (about 170 a DCO cycle): three time points or more on each
        # 30 ps edge of the behavioural views, whose B-sources the step control cannot see
        # (with 50 ps, fb's edge moved by up to 15 ps from run to run)
        self.tmax = kw.get("tmax") or 10e-12
        self.save_taps = kw.get("save_taps", False)
        self.cload = kw.get("cload", 1e-12)        # clk_out's rated load
        self.checkpoints = kw.get("checkpoints", ())
        self.vring = kw.get("vring")               # .ic of the ring rail (transistor DCO)

    @property
    def any_tr(self):
        return self.analog or "tr" in (self.bbpd, self.div, self.dco)


def supply_and_controls(env, band, fine=None, ring=None, vring=None):
    """Supplies, static pins, the enable sequence; fine pins only when no loop filter."""
    L = ["* supplies: the analog blocks on vdda alone, so its current is theirs",
         "vdd vdd 0 {vdd}", "vdda vdda 0 {vdd}", "vlo lo 0 0", "vhi hi 0 {vdd}"]
    pins = {}
    if not isinstance(band, str):              # 'pwl': the deck drives the band pins itself
        for i, b in enumerate(bits(band, 4)):
            pins[f"band{i}"] = b
    for i, b in enumerate(bits(M - 16, 4)):
        pins[f"d{i}"] = b
    for i, b in enumerate(bits(NFRAC, 3)):
        pins[f"n{i}"] = b
    pins.update(frac_en=1, bias_en=1, oe=1, cnt_gate=0, cnt_clear=1)
    if fine is not None:
        for i, b in enumerate(bits(fine, FINE_BITS)):
            pins[f"fine{i}"] = b
    L.append("* static controls")
    for p, b in pins.items():
        L.append(f"v_{p} {p} 0 {{{'vdd' if b else '0'}}}")
    L.append("* start: bias and DAC enabled from the operating point (settled there: the DAC's")
    L.append("* own ready time is 0.5-0.75 us); fast = 1 throughout, so the DAC's gate filter is")
    L.append("* shorted, which leaves every static current as it is (a noiseless run needs no")
    L.append("* filter); the ring's balance point is an exact equilibrium, so an initial")
    L.append("* condition on one tap pair kicks it.  The rail vring starts at its running mean")
    L.append("* (measured in an earlier run of this corner): from its standing value the DAC's")
    L.append("* current settles over some 100 ns (0.6% of frequency), from its running mean at once")
    L.append("v_dco_en dco_en 0 {vdd}")
    L.append("v_fast fast 0 {vdd}")
    if ring:
        vr = f" v({ring}vring)={vring:.5f}" if vring else ""
        L.append(f".ic v({ring}p0)=0 v({ring}p4)={{vdd/2}}{vr}")
    return L


def includes(env, need_cells, levels):
    L = [f".include {env.header}"]
    if need_cells:
        if not env.netlist or not os.path.exists(env.netlist):
            raise RuntimeError("the cells' netlist is missing ($SIGNOFF_NETLIST)")
        L.append(f".include {env.netlist}")
    for f in ("beh/dco_beh.sp", "beh/divider_beh.sp", "beh/bbpd_beh.sp") + tuple(levels):
        p = os.path.join(ROOT, "spice", f)
        if not os.path.exists(p):
            raise RuntimeError(f"spice/{f} is missing")
        L.append(f".include {p}")
    return L


def control(run_name, t_stop, tmax, saves, checkpoints=()):
    """rshunt: 100 Mohm from every node to ground (12 nA at most), without which the
    dynamic nodes of the divider and counters leave the operating point to failed gmin and source
    stepping; xtrtol keeps the truncation tolerance at its default 7 (XSPICE devices
    would cut it to 1, for the whole circuit)."""
    L = [".options rshunt=1e8", f".tran 1p {t_stop:.6e} 0 {tmax:.3e}", ".control",
         "set num_threads=1", "set xtrtol=7", "save " + " ".join(saves)]
    # a long run writes what it has at each checkpoint (NAME_part.raw), then goes on; each
    # stop is deleted before the next is set (a met condition would stop every resume)
    for i, t in enumerate(checkpoints):
        L.append(f"stop when time > {t:.6e}")
        L.append("run" if i == 0 else "resume")
        L += [f"write {run_name}_part.raw " + " ".join(saves), "delete all"]
    L.append("resume" if checkpoints else "run")
    L += [f"write {run_name}.raw " + " ".join(saves), ".endc", ".end"]
    return L


def deck_text(run, env):
    L = [f"mudlark-phase loop bench: run {run.name}"]
    levels = []
    if run.analog:
        levels = ["dco.sp", "divider.sp", "mudlark_analog.sp"]
    else:
        levels = (["dco.sp"] if run.dco == "tr" else []) + (["divider.sp"] if run.div == "tr" else [])
    L += includes(env, run.any_tr, levels)
    ring = "xan.xdco." if run.analog else ("xdco." if run.dco == "tr" else None)
    L += supply_and_controls(env, run.band, ring=ring, vring=run.vring)
    L.append("* divider reset, released at T_DIV")
    L.append(f"v_div_rst_n div_rst_n 0 {pwl_levels([(0, 0), (T_DIV, 1)], env.vdd)}")
    if run.t_ref is not None:
        L.append(f"vref ref 0 {ref_pwl(run.t_ref, run.t_stop, env.vdd)}")
    else:
        L.append("vref ref 0 0")
    L += dlf_lines(run, env)
    fine = " ".join(f"fine{i}" for i in range(12))
    if run.analog:
        L.append("* the analog top on transistors, alone on vdda; clk_out into its rated load")
        L.append("xan ref bias_en fast dco_en band0 band1 band2 band3")
        L.append(f"+ {fine}")
        L.append("+ d0 d1 d2 d3 n0 n1 n2 frac_en div_rst_n cnt_gate cnt_clear oe early fb")
        L.append("+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 clk_out vdda 0 mudlark_analog")
        L.append(f"cload clk_out 0 {run.cload:g}")
        taps = [f"xan.t{i}" for i in range(8)]
    else:
        L += block_lines(run, env)
        taps = [f"t{i}" for i in range(8)] if run.save_taps else ["t0"]
    saves = ["ref", "fb", "early", "dn"] + [f"fine{i}" for i in range(12)] + taps
    if ring:
        saves.append(ring + "vring")
    if run.dco == "beh" and not run.analog:
        saves.append("xdco.ph")
    saves.append("i(vdda)")
    L += control(run.name, run.t_stop, run.tmax, saves, run.checkpoints)
    return "\n".join(L) + "\n"


def dlf_lines(run, env):
    L = ["* loop filter: rtl/dlf.sv in d_cosim (Icarus); bridge delays in ps"]
    L.append(f"v_dlf_rst dlf_rst_n 0 {pwl_levels([(0, 1), (0.5e-9, 0), (2e-9, 1)], env.vdd)}")
    if run.t_close is None:
        L.append("v_preset preset 0 {vdd}")
    else:
        L.append(f"v_preset preset 0 {pwl_levels([(0, 1), (run.t_close, 0)], env.vdd)}")
    L.append("v_strk start_track 0 {vdd}")
    L.append("v_gear gear 0 0")
    L.append("adlf_in [ref dlf_rst_n early gear preset start_track hi lo]"
             " [d_ref d_rstn d_early d_gear d_preset d_strk d_hi d_lo] dlf_in")
    # a threshold a hair above VDD/2: the reference's PWL points sit on VDD/2 exactly
    L.append(".model dlf_in adc_bridge in_low={0.5*vdd+1e-6} in_high={0.5*vdd+1e-6}"
             " rise_delay=1e-12 fall_delay=1e-12")

    def cb(val, width):
        return [("d_hi" if b else "d_lo") for b in reversed(bits(val, width))]
    # gain fields of the wrapper: 3 bits, offsets 0 / 3 / 3 / 6 (rtl/dlf_cosim.sv)
    for val, lo in ((run.ki_trk, 0), (run.kp_trk, 3), (run.ki_acq, 3), (run.kp_acq, 6)):
        if not lo <= val <= lo + 7:
            raise ValueError(f"gain exponent {val} outside the wrapper's field {lo}..{lo + 7}")
    vec = (cb(run.ki_trk, 3) + cb(run.kp_trk - 3, 3) + cb(run.ki_acq - 3, 3)
           + cb(run.kp_acq - 6, 3) + cb(run.code, 12)
           + ["d_strk", "d_preset", "d_gear", "d_early", "d_rstn", "d_ref"])
    outs = ["d_trk", "d_dn"] + [f"d_f{i}" for i in reversed(range(12))]
    L.append("actl [ " + " ".join(vec) + " ]")
    L.append("+ [ " + " ".join(outs) + " ] dlf")
    L.append(f'.model dlf d_cosim simulation="ivlng" sim_args=["{env.vvp}"]')
    fo = " ".join(f"d_f{i}" for i in range(12))
    fa = " ".join(f"fine{i}" for i in range(12))
    L.append(f"adlf_out [{fo} d_dn d_trk] [{fa} dn trk] dlf_out")
    L.append(".model dlf_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p")
    return L


def dco_lines(dco, fit, band_pins="band0 band1 band2 band3"):
    fine = " ".join(f"fine{i}" for i in range(12))
    taps = " ".join(f"t{i}" for i in range(8))
    if dco == "beh":
        return ["* DCO: behavioural view fitted to the transistor runs of this corner",
                f"xdco dco_en fast iref {band_pins} {fine} {taps} vdda 0 dco_beh",
                f"+ fc={fit['fc']:.9e} kdco={fit['kdco']:.6e} k2={fit.get('k2', 0):.6e}"
                f" c0={fit['c0']:.6f} bref={fit['bref']} bstep={fit['bstep']:.6e}"
                f" tau={fit['tau']:.4e} tedge={fit.get('tedge', 30e-12):.4e}"]
    return ["* DCO on transistors, its bias from bias_gen as in the analog top",
            "xbias bias_en fast iref_dco iref_aux vdda 0 bias_gen",
            "xauxload iref_aux iref_aux vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1",
            f"xdco dco_en fast iref_dco {band_pins} {fine} {taps} vdda 0 dco"]


def block_lines(run, env):
    L = dco_lines(run.dco, run.fit)
    taps = " ".join(f"t{i}" for i in range(8))
    if run.div == "beh":
        L.append("* divider: behavioural view, reading the behavioural DCO's phase")
        L.append(f"xdiv {taps} d0 d1 d2 d3 n0 n1 n2 frac_en div_rst_n fb vdda 0 xdco.ph"
                 f" divider_beh fnom={F_TARGET:.6e} tdel={run.fit.get('tdel', 0.0):.4e}")
    else:
        L.append("* divider on transistors")
        L.append(f"xdiv {taps} d0 d1 d2 d3 n0 n1 n2 frac_en div_rst_n fb vdda 0 divider")
    L.append("xpd ref fb early vdda 0 " + ("bbpd_beh" if run.bbpd == "beh" else "bbpd"))
    return L


# band sweep: windows of one band and one fine code each
BAND_T0 = 14e-9
BAND_WIN = 5e-9                        # band loads switch at once: 1 ns to settle, then
BAND_SKIP = 1e-9                       # whole periods of t0 in the 4 ns left
SEARCH_CODES = (1024, 3072)
TAU_T = (6e-9, 9e-9)                   # tau: 6 ns at the low code, 9 ns at the high


def band_deck(name, env, bands, dco="tr", fit=None, tau_band=None):
    """DCO alone, band and fine code stepped in time.  Segments (band, code, start, length,
    measured): every band at the low search code, a settling segment, every band at the
    high code (the fine code moves once, so the DAC's lag costs one segment; the band's
    loads switch at once); with tau_band, a code step from the low to the high code."""
    L = [f"mudlark-phase loop bench: run {name} (band sweep)"]
    L += includes(env, dco == "tr", ["dco.sp"] if dco == "tr" else [])
    L += supply_and_controls(env, "pwl", ring="xdco." if dco == "tr" else None)
    segs = [(b, SEARCH_CODES[0], BAND_WIN, True) for b in bands]
    segs += [(bands[0], SEARCH_CODES[1], BAND_WIN, False)]
    segs += [(b, SEARCH_CODES[1], BAND_WIN, True) for b in bands]
    if tau_band is not None:
        segs += [(tau_band, SEARCH_CODES[0], TAU_T[0], False),
                 (tau_band, SEARCH_CODES[1], TAU_T[1], False)]
    out, t = [], BAND_T0
    for b, c, w, meas in segs:
        out.append((b, c, t, w, meas))
        t += w
    t_end = t
    for i in range(4):
        pts = [(0, (out[0][0] >> i) & 1)] + [(s[2], (s[0] >> i) & 1) for s in out[1:]]
        L.append(f"v_band{i} band{i} 0 {pwl_levels(pts, env.vdd)}")
    for i in range(FINE_BITS):
        pts = [(0, (out[0][1] >> i) & 1)] + [(s[2], (s[1] >> i) & 1) for s in out[1:]]
        L.append(f"v_fine{i} fine{i} 0 {pwl_levels(pts, env.vdd, 30e-12)}")
    L += dco_lines(dco, fit)
    L += control(name, t_end, 10e-12, [f"t{i}" for i in range(8)] +
                 (["xdco.vring"] if dco == "tr" else []))
    return "\n".join(L) + "\n", out, t_end


class Env:
    def __init__(self, args):
        self.corner = os.environ.get("SIGNOFF_CORNER", args.corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or
                         {"tt": 1.2, "slow": 1.14, "fast": 1.26}[self.corner])
        self.header = os.environ.get("SIGNOFF_HEADER") or args.header or \
            f"/tmp/mudlark_examples/header_{self.corner}.spice"
        self.netlist = os.environ.get("SIGNOFF_NETLIST") or args.netlist
        self.work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or args.work or
                                    os.path.join(ROOT, "build", "run", "loop", self.corner))
        self.vvp = os.path.join(ROOT, "build", "rtl", "dlf_cosim.vvp")
        if not os.path.exists(self.vvp):
            raise RuntimeError("build/rtl/dlf_cosim.vvp is missing: make rtl")
        os.makedirs(self.work, exist_ok=True)
        init = os.path.join(self.work, ".spiceinit")
        if not os.path.exists(init):
            src = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                               "ngspice", ".spiceinit")
            shutil.copy(src, init)
            with open(init, "a") as fh:
                fh.write("\nset num_threads=1\n")


def run_deck(name, text, env, t_stop):
    """Write and run one deck; returns its raw data.  A failed simulation raises.
    With LOOP_REUSE=1 (hand runs only), a raw file whose deck is unchanged is read again."""
    deck = os.path.join(env.work, name + ".sp")
    raw = os.path.join(env.work, name + ".raw")
    if os.environ.get("LOOP_REUSE") == "1" and os.path.exists(raw) and os.path.exists(deck):
        if open(deck).read() == text:
            data = read_raw(raw)
            if data["time"][-1] >= t_stop * 0.999:
                log(f"run {name}: reused")
                return data
    with open(deck, "w") as fh:
        fh.write(text)
    for stale in (raw, os.path.join(env.work, name + "_part.raw")):
        if os.path.exists(stale):
            os.remove(stale)
    t0 = time.time()
    envv = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(env.work, name + ".log"), "w") as logf:
        rc = subprocess.call(["ngspice", "-b", name + ".sp"], cwd=env.work, stdout=logf,
                             stderr=subprocess.STDOUT, env=envv)
    if rc != 0 or not os.path.exists(raw):
        raise RuntimeError(f"run {name}: ngspice failed (exit {rc}), see {name}.log")
    data = read_raw(raw)
    if data["time"][-1] < t_stop * 0.999:
        raise RuntimeError(f"run {name}: stopped at {data['time'][-1]:.3e} s")
    log(f"run {name}: {time.time() - t0:.0f} s wall")
    return data


def simulate(run, env):
    return run_deck(run.name, deck_text(run, env), env, run.t_stop)


def parallel(jobs):
    """jobs: callables; at most MAX_PROCS at once; results in order."""
    with ThreadPoolExecutor(max_workers=MAX_PROCS) as ex:
        futs = [ex.submit(j) for j in jobs]
        return [f.result() for f in futs]


# ----------------------------------------------------------------------------- measures
def freq_between(raw, key, vdd, t_a, t_b, pair=True):
    """Frequency from the rising edges of a tap and of its opposite tap (t0 and t4: two
    edges a period) between t_a and t_b."""
    e = crossings(raw["time"], raw[key], vdd / 2, True, t_a, t_b)
    k4 = key.replace("t0)", "t4)")
    if pair and k4 != key and k4 in raw:
        e = np.sort(np.concatenate([e, crossings(raw["time"], raw[k4], vdd / 2, True, t_a, t_b)]))
        per_edge = 0.5
    else:
        per_edge = 1.0
    if len(e) < 2:
        raise RuntimeError(f"{key}: fewer than 2 edges between {t_a:.3e} and {t_b:.3e} s")
    return per_edge * (len(e) - 1) / (e[-1] - e[0]), e


def freq_taps(raw, vdd, t_a, t_b):
    """Frequency in a short window: whole periods of each of the eight taps (each tap's
    first and last rising edge in the window), averaged over the taps that have two."""
    per = []
    for k in range(8):
        e = crossings(raw["time"], raw[f"v(t{k})"], vdd / 2, True, t_a, t_b)
        if len(e) >= 2:
            per.append((e[-1] - e[0]) / (len(e) - 1))
    if not per:
        raise RuntimeError(f"no tap has a whole period between {t_a:.3e} and {t_b:.3e} s")
    return 1.0 / np.mean(per)


def phase_errors(raw, vdd, t_from, t_to=None, refine=True):
    """Per reference edge in [t_from, t_to]: (t_ref, t_fb - t_ref), nearest fb edge."""
    t = raw["time"]
    ref = crossings(t, raw["v(ref)"], vdd / 2, True, t_from, t_to)
    fb = crossings(t, raw["v(fb)"], vdd / 2, True, refine=refine)
    if len(fb) == 0 or len(ref) == 0:
        raise RuntimeError("no fb or reference edges")
    if fb[-1] < ref[-1] - T_REF / 2:
        raise RuntimeError("fb stopped before the reference")
    out = [(tr, fb[np.argmin(np.abs(fb - tr))] - tr) for tr in ref]
    return np.array(out)


def settle_figures(err, t_start):
    """settle: from t_start to the first reference edge from which on every |e| <= 25 ps;
    hold: the largest |e| over the last 30 reference edges."""
    e = np.abs(err[:, 1])
    k_set = None
    for k in range(len(e)):
        if (e[k:] <= SETTLE_BAND).all():
            k_set = k
            break
    if k_set is None or len(e) - k_set < HOLD_CYCLES:
        settle = None                  # never settled, or not held for 30 cycles in the run
    else:
        settle = err[k_set, 0] - t_start
    return settle, e[-HOLD_CYCLES:].max()


def gains_for(kdco):
    """Tracking gains from the measured DCO gain: KP the power of two nearest 80 kHz of
    DCO frequency (in LSB), KI = KP/32."""
    kp = 6 + int(round(math.log2(80e3 / kdco)))
    kp = max(3, min(10, kp))
    return kp, max(0, kp - 5)


# ----------------------------------------------------------------------------- flows
def band_sweep(env, dco="tr", fit=None):
    """Band code stepped in time on the DCO alone, split over two runs; the first ends with
    a code step for the DAC's time constant.  Returns {band: (f at the low search code,
    f at the high)} and tau."""
    groups = [list(range(0, 6)), list(range(6, 11)), list(range(11, 16))]
    jobs, metas = [], []
    for gi, g in enumerate(groups):
        text, segs, t_end = band_deck(f"band{gi}", env, g, dco, fit,
                                      tau_band=8 if gi == 1 else None)
        metas.append(segs)
        jobs.append(lambda gi=gi, text=text, t_end=t_end: run_deck(f"band{gi}", text, env, t_end))
    raws = parallel(jobs)
    table, tau = {}, None
    vtab = {}
    for gi, (raw, segs) in enumerate(zip(raws, metas)):
        for b, c, t, w, meas in segs:
            if meas:
                f = freq_taps(raw, env.vdd, t + BAND_SKIP, t + w)
                table.setdefault(b, {})[c] = f
                if "v(xdco.vring)" in raw:
                    vtab.setdefault(b, {})[c] = mean_between(raw, "v(xdco.vring)", t + BAND_SKIP, t + w)
        if gi == 1:
            (_, _, t_lo, w_lo, _), (_, _, t_step, w_hi, _) = segs[-2], segs[-1]
            tau = dac_tau(raw, env.vdd, t_lo, t_step, t_step + w_hi)
    band_sweep.vring = {b: (v[SEARCH_CODES[0]], v[SEARCH_CODES[1]]) for b, v in vtab.items()}
    return {b: (v[SEARCH_CODES[0]], v[SEARCH_CODES[1]]) for b, v in table.items()}, tau


def mean_between(raw, key, t_a, t_b):
    t = raw["time"]
    m = (t >= t_a) & (t <= t_b)
    return float(np.trapezoid(raw[key][m], t[m]) / (t[m][-1] - t[m][0]))


def interp_code(pair, code):
    """Linear in the fine code between the two search codes."""
    c0, c1 = SEARCH_CODES
    return pair[0] + (code - c0) * (pair[1] - pair[0]) / (c1 - c0)


def dac_tau(raw, vdd, t_a, t_step, t_b):
    """The DAC's code-step time constant from the phase that the DCO loses after a step:
    for t well after the step, phase(t) = phase(t_step) + f_b (t - t_step) - (f_b - f_a) tau,
    with f_a and f_b from the last 4 ns before the step and before t_b."""
    e = crossings(raw["time"], raw["v(t0)"], vdd / 2, True, t_step - 5e-9, t_b)
    k = np.arange(len(e))
    bef, aft = e < t_step, e > t_b - 5e-9
    f_a = (bef.sum() - 1) / (e[bef][-1] - e[bef][0])
    f_b = (aft.sum() - 1) / (e[aft][-1] - e[aft][0])
    k_step = k[bef][-1] + f_a * (t_step - e[bef][-1])          # phase at the step, in cycles
    lost = np.mean(k_step + f_b * (e[aft] - t_step) - k[aft])
    return max(lost / (f_b - f_a), 1e-12)


def rail_estimates(band, codes):
    """The ring rail's running mean at each code, from the band sweep (DCO alone)."""
    pair = getattr(band_sweep, "vring", {}).get(band)
    return tuple(interp_code(pair, c) if pair else None for c in codes)


def choose_band(table):
    """The band whose fine range holds the target nearest its middle, and a code estimate."""
    best = None
    c_lo, c_hi = SEARCH_CODES
    for b, (f_lo, f_hi) in sorted(table.items()):
        k = (f_hi - f_lo) / (c_hi - c_lo)
        c = c_lo + (F_TARGET - f_lo) / k
        score = abs(c - 2048)
        if best is None or score < best[0]:
            best = (score, b, c, k)
    _, b, c, k = best
    if not 0 <= c <= 4095:
        raise RuntimeError(f"no band reaches {F_TARGET / 1e6:.3f} MHz (nearest: band {b}, code {c:.0f})")
    return b, c, k


def band_step(table, b):
    """Relative step between band b and its neighbours, at the middle of the search codes."""
    mid = {bb: 0.5 * (v[0] + v[1]) for bb, v in table.items()}
    steps = [mid[bb + 1] / mid[bb] - 1 for bb in (b - 1, b) if bb in mid and bb + 1 in mid]
    return float(np.mean(steps))


def pre_runs(env, tag, band, codes, fit=None, analog=False, bbpd="beh", div="beh", dco="beh",
             vrings=(None, None)):
    """Free-running pre-runs, loop open, at two fine codes: f and fb's first rising edges."""
    # fb's first edge: a period after the reset on the behavioural divider, after the 4th
    # mux cycle on the transistor one (spice/divider.sp)
    t_stop = T_DIV + (28e-9 if (analog or div == "tr") else 1.3 * N_DIV / F_TARGET)
    runs = [Run(f"{tag}{i + 1}", analog=analog, bbpd=bbpd, div=div, dco=dco, fit=fit,
                band=band, code=c, t_stop=t_stop, vring=vrings[i]) for i, c in enumerate(codes)]
    raws = parallel([lambda r=r: simulate(r, env) for r in runs])
    out, vr = [], []
    for raw in raws:
        key_v = "v(xan.xdco.vring)" if analog else "v(xdco.vring)"
        vr.append(mean_between(raw, key_v, T_RUNNING, t_stop) if key_v in raw else None)
        if "v(xdco.ph)" in raw:         # the behavioural DCO: its phase, exactly
            ph = sample(raw, "v(xdco.ph)", [T_RUNNING, t_stop])
            f = (ph[1] - ph[0]) / (t_stop - T_RUNNING)
        else:
            key = "v(xan.t0)" if analog else "v(t0)"
            f, _ = freq_between(raw, key, env.vdd, T_RUNNING, t_stop)
        fb = crossings(raw["time"], raw["v(fb)"], env.vdd / 2, True, T_DIV)
        if len(fb) < 1:
            raise RuntimeError(f"{tag}: no fb edge after the divider's reset")
        out.append((f, fb))
    (f1, fb1), (f2, fb2) = out
    kdco = (f2 - f1) / (codes[1] - codes[0])
    code = int(round(codes[0] + (F_TARGET - f1) / kdco))
    if not 0 <= code <= 4095:
        raise RuntimeError(f"{tag}: the target needs fine code {code}")
    x = (code - codes[0]) / (codes[1] - codes[0])
    t_fb = [fb1[0] + x * (fb2[0] - fb1[0])]
    vring = None if vr[0] is None else vr[0] + x * (vr[1] - vr[0])
    return dict(f1=f1, f2=f2, kdco=kdco, code=code, t_fb=t_fb, codes=codes, vring=vring)


def settling_run(env, tag, band, pre, fit=None, analog=False, bbpd="beh", div="beh", dco="beh",
                 t_run=3.2e-6, tmax=None, checkpoint=None):
    """From the presets, tracking gear, the reference placed START_OFFSET after fb's first
    edge; returns figures and the per-cycle trajectory."""
    if t_run < 3.2e-6 and tag != "dev":
        raise ValueError("the settling run must outlast the 3 us limit with its 30 hold cycles")
    kp, ki = gains_for(pre["kdco"])
    t_first = pre["t_fb"][0] + START_OFFSET
    run = Run(tag, analog=analog, bbpd=bbpd, div=div, dco=dco, fit=fit, band=band,
              code=pre["code"], kp_trk=kp, ki_trk=ki, t_ref=t_first, t_close=t_first + 30e-9,
              t_stop=t_first + t_run, tmax=tmax, vring=pre.get("vring"),
              checkpoints=tuple(np.arange(t_first + checkpoint, t_first + t_run, checkpoint))
              if checkpoint else ())
    with open(os.path.join(env.work, f"{tag}.start"), "w") as fh:
        fh.write(f"{t_first:.15e} {pre['code']} {kp} {ki}\n")
    raw = simulate(run, env)
    err = phase_errors(raw, env.vdd, t_first - 1e-9, run.t_stop - 2e-9)
    settle, hold = settle_figures(err, t_first)
    codes = code_at(raw, err[:, 0] + T_REF - 2e-9, env.vdd)
    np.savetxt(os.path.join(env.work, f"{tag}.csv"),
               np.column_stack([err[:, 0] - t_first, err[:, 1], codes]),
               header="t_s,phase_error_s,fine_code", delimiter=",", fmt="%.9e")
    return dict(settle=settle, hold=hold, e0=err[0, 1], kp=kp, ki=ki, err=err, codes=codes,
                n=len(err), t_run=t_run)


DRY_FIT = dict(fc=F_TARGET * 1.0003, kdco=20e3, c0=2048, bref=8, bstep=0.04, tau=2e-9)


def step_run(env, band, pre, tag="step", dry=False):
    """Ten reference cycles on mudlark_analog, from the presets, the reference STEP_OFFSET
    after fb's first edge: count_errors, sign_errors, analog power."""
    kp, ki = gains_for(pre["kdco"])
    t_first = pre["t_fb"][0] + STEP_OFFSET
    t_stop = t_first + STEP_CYCLES * T_REF + 6e-9
    run = Run(tag, analog=not dry, fit=DRY_FIT, band=band, code=pre["code"], kp_trk=kp,
              ki_trk=ki, t_ref=t_first, t_close=t_first + 30e-9, t_stop=t_stop, tmax=10e-12,
              save_taps=True, vring=pre.get("vring"))
    raw = simulate(run, env)
    t = raw["time"]
    vdd = env.vdd
    tp = "t" if dry else "xan.t"
    # count: tap rising edges (all eight taps) in each divider period
    fb = crossings(t, raw["v(fb)"], vdd / 2, True, T_DIV)
    taps = np.sort(np.concatenate([crossings(t, raw[f"v({tp}{i})"], vdd / 2, True, T_DIV)
                                   for i in range(8)]))
    # the DCO's phase in taps, interpolated between tap edges: a divider period is the
    # number of tap edges between two fb edges, read without caring where fb sits between taps
    fb = fb[(fb > taps[0]) & (fb < taps[-1])]
    idx = np.interp(fb, taps, np.arange(len(taps)))
    counts = [int(round(b - a)) for a, b in zip(idx[:-1], idx[1:])]
    count_errors = sum(1 for c in counts if c != TAPS_PER_PERIOD)
    # sign: decision at reference edge k, correction at edge k+1 (dn, and the code's move)
    err = phase_errors(raw, vdd, t_first - 1e-9, t_first + (STEP_CYCLES - 1) * T_REF + 1e-9)
    sign_errors = 0
    rows = []
    for k, (tr, e) in enumerate(err):
        t_upd = tr + T_REF
        before = code_at(raw, [t_upd - 2e-9], vdd)[0]
        after = code_at(raw, [t_upd + 5e-9], vdd)[0]
        dn = sample(raw, "v(dn)", [t_upd + 5e-9])[0] > vdd / 2
        want_dn = e < 0                 # fb before ref: the DCO is fast, the code must fall
        wrong = (dn != want_dn) or (want_dn and after > before) or (not want_dn and after < before)
        sign_errors += int(wrong)
        rows.append((k, e, before, after, int(dn), int(wrong)))
    np.savetxt(os.path.join(env.work, f"{tag}.csv"), np.array(rows, dtype=float),
               header="k,phase_error_s,code_before,code_after,dn,wrong", delimiter=",",
               fmt="%.9e")
    # power: average over the closed-loop cycles; the whole scaled by 600/596.875, an upper
    # bound (only the part that switches with the DCO scales with its frequency)
    m = (t >= t_first) & (t <= t_first + STEP_CYCLES * T_REF)
    i_avg = -np.trapezoid(raw["i(vdda)"][m], t[m]) / (t[m][-1] - t[m][0])
    p_mw = i_avg * vdd * 1e3 * 600e6 / F_TARGET
    wrong_ps = [r[1] * 1e12 for r in rows if r[5]]
    return dict(count_errors=count_errors, periods=len(counts), sign_errors=sign_errors,
                wrong_ps=wrong_ps, counts_seen=sorted(set(counts)),
                cycles=len(rows), power_mw=p_mw, p_raw=i_avg * vdd * 1e3, e0=err[0, 1],
                counts=counts)


def fit_from(pre, table, band, tau):
    """Behavioural DCO parameters: the target code's frequency and the gain from the pre-run
    of the transistor deck, the band step from the band sweep, tau from the code step."""
    return dict(fc=pre["f1"], kdco=pre["kdco"], c0=pre["codes"][0], bref=band,
                bstep=band_step(table, band), tau=tau, tedge=30e-12)


# ----------------------------------------------------------------------------- modes
def mode_bench(env, args):
    dry = args.dry
    table, tau = band_sweep(env, *(("beh", DRY_FIT) if dry else ("tr", None)))
    band, c_est, k_est = choose_band(table)
    say(f"band sweep (transistor DCO with bias_gen): band {band}, code near {c_est:.0f},"
        f" gain near {k_est / 1e3:.2f} kHz per LSB, DAC code-step tau {tau * 1e9:.2f} ns")
    c = int(round(c_est))
    codes = (max(0, c - 48), min(4095, c + 48))
    vrings = rail_estimates(band, codes)
    pre = pre_runs(env, "pre", band, codes, analog=not dry, fit=DRY_FIT, vrings=vrings)
    say(f"transistor pre-run (mudlark_analog, loop open): f({codes[0]}) {pre['f1'] / 1e6:.4f} MHz,"
        f" f({codes[1]}) {pre['f2'] / 1e6:.4f} MHz, gain {pre['kdco'] / 1e3:.3f} kHz per LSB,"
        f" preset code {pre['code']}")
    fit = fit_from(pre, table, band, tau)

    def behavioural():
        bpre = pre_runs(env, "beh_pre", band, codes, fit=fit, bbpd=args.bbpd)
        return bpre, settling_run(env, "settle", band, bpre, fit=fit, bbpd=args.bbpd)

    if args.no_step:                   # hand runs: the behavioural settling run alone
        bpre, se = behavioural()
        report(env, pre, bpre, se, None, args)
        return
    jobs = [lambda: step_run(env, band, pre, dry=dry), behavioural]
    st, (bpre, se) = parallel(jobs)
    report(env, pre, bpre, se, st, args)


def report(env, pre, bpre, se, st, args):
    kp, ki = se["kp"], se["ki"]
    bb = "transistor" if args.bbpd == "tr" else "behavioural"
    say(f"settle_us and hold_error_ps: settling run (behavioural DCO and divider fitted to the"
        f" transistor runs of this corner, {bb} BBPD, loop filter RTL in d_cosim),"
        f" preset code {bpre['code']}, initial fb - ref {se['e0'] * 1e12:.1f} ps,"
        f" tracking KP 2^{kp - 6} LSB, KI 2^{ki - 6} LSB, {se['n']} reference cycles")
    if st is not None:
        say(f"count_errors: step run on transistors (mudlark_analog), {st['periods']} divider"
            f" periods, each counted in tap edges against {TAPS_PER_PERIOD}")
        say(f"count_errors: tap edges per divider period seen: {st['counts_seen']}")
        say(f"sign_errors: step run on transistors, {st['cycles']} reference cycles from"
            f" fb - ref {st['e0'] * 1e12:.1f} ps" +
            ("" if not st["wrong_ps"] else ", wrong at fb - ref (ps) " +
             ", ".join(f"{w:.2f}" for w in st["wrong_ps"])))
        say(f"analog_power_mw: step run on transistors, VDD power of mudlark_analog with"
            f" clk_out into 1 pF, {st['p_raw']:.3f} mW at 596.875 MHz scaled by 600/596.875 (whole)")
    say("loop_minutes: wall time of this bench at this corner")
    if se["settle"] is None:
        say("settle_us: not settled (or not held 30 cycles) within the run; printed as the run's length")
        settle = se["t_run"] * 1e6
    else:
        settle = se["settle"] * 1e6
    print(f"settle_us = {settle:.4f}")
    print(f"hold_error_ps = {se['hold'] * 1e12:.3f}")
    if st is not None:
        print(f"count_errors = {st['count_errors']}")
        print(f"sign_errors = {st['sign_errors']}")
        print(f"analog_power_mw = {st['power_mw']:.4f}")


def mode_beh(env, args):
    """Development: the behavioural loop on an assumed DCO (no transistor DCO needed)."""
    fit = dict(fc=F_TARGET * 1.0003, kdco=20e3, c0=2048, bref=8, bstep=0.04, tau=2e-9)
    pre = pre_runs(env, "beh_pre", 8, (2000, 2096), fit=fit, bbpd=args.bbpd, div=args.div)
    say(f"behavioural pre-run: gain {pre['kdco'] / 1e3:.3f} kHz per LSB, preset code {pre['code']}")
    se = settling_run(env, "dev", 8, pre, fit=fit, bbpd=args.bbpd, div=args.div,
                      t_run=args.t_run * 1e-6)
    report(env, pre, pre, se, None, args)


def mode_sweep(env, args):
    """Development: the band sweep alone, printed as a table."""
    table, tau = band_sweep(env)
    for b, (f_lo, f_hi) in sorted(table.items()):
        say(f"band {b:2d}: f({SEARCH_CODES[0]}) {f_lo / 1e6:8.3f} MHz, f({SEARCH_CODES[1]})"
            f" {f_hi / 1e6:8.3f} MHz, gain {(f_hi - f_lo) / (SEARCH_CODES[1] - SEARCH_CODES[0]) / 1e3:.2f} kHz per LSB")
    say(f"DAC code-step tau {tau * 1e9:.3f} ns")
    band, c, k = choose_band(table)
    say(f"band {band}, code near {c:.0f}")


def mode_partial(env, args):
    """The whole transistor loop's settling run as far as it has gone (full_part.raw)."""
    t_first = float(open(os.path.join(env.work, "full.start")).read().split()[0])
    raw = read_raw(os.path.join(env.work, "full_part.raw"))
    t_end = raw["time"][-1]
    err = phase_errors(raw, env.vdd, t_first - 1e-9, t_end - 2e-9)
    settle, hold = settle_figures(err, t_first)
    codes = code_at(raw, err[:, 0] + T_REF - 2e-9, env.vdd)
    np.savetxt(os.path.join(env.work, "full_part.csv"),
               np.column_stack([err[:, 0] - t_first, err[:, 1], codes]),
               header="t_s,phase_error_s,fine_code", delimiter=",", fmt="%.9e")
    say(f"whole transistor loop, partial: {(t_end - t_first) * 1e6:.3f} us of the run,"
        f" {len(err)} reference cycles, first fb - ref {err[0, 1] * 1e12:.1f} ps")
    say("settled (|fb - ref| <= 25 ps from then on, 30 cycles held): " +
        ("no" if settle is None else f"at {settle * 1e6:.3f} us"))
    say(f"largest |fb - ref| over the last 30 cycles so far: {hold * 1e12:.2f} ps")


def mode_full(env, args):
    """The whole transistor loop: presets from its own pre-run, then its settling run."""
    table, tau = band_sweep(env)
    band, c_est, k_est = choose_band(table)
    c = int(round(c_est))
    codes = (max(0, c - 48), min(4095, c + 48))
    pre = pre_runs(env, "pre", band, codes, analog=True, vrings=rail_estimates(band, codes))
    say(f"transistor pre-run: band {band}, gain {pre['kdco'] / 1e3:.3f} kHz per LSB,"
        f" preset code {pre['code']}")
    se = settling_run(env, "full", band, pre, analog=True, t_run=args.t_run * 1e-6,
                      checkpoint=0.1e-6)
    bb = "transistor"
    say(f"settle_us and hold_error_ps: whole transistor loop (mudlark_analog, loop filter RTL in"
        f" d_cosim), initial fb - ref {se['e0'] * 1e12:.1f} ps, {se['n']} reference cycles")
    settle = se["settle"] * 1e6 if se["settle"] is not None else float("nan")
    print(f"settle_us = {settle:.4f}")
    print(f"hold_error_ps = {se['hold'] * 1e12:.3f}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["beh", "bench", "full", "sweep", "partial"])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--work")
    ap.add_argument("--header")
    ap.add_argument("--netlist")
    ap.add_argument("--bbpd", default="tr", choices=["beh", "tr"],
                    help="the settling run's BBPD: transistors (default) or behavioural")
    ap.add_argument("--div", default="beh", choices=["beh", "tr"])
    ap.add_argument("--dry", action="store_true",
                    help="behavioural stand-ins for every transistor run (the bench's mechanics)")
    ap.add_argument("--no-step", action="store_true",
                    help="hand runs: skip the transistor step run")
    ap.add_argument("--t-run", type=float, default=3.2, help="settling run length, us")
    args = ap.parse_args()
    t_start = time.time()
    env = Env(args)
    {"beh": mode_beh, "bench": mode_bench, "full": mode_full, "sweep": mode_sweep,
     "partial": mode_partial}[args.mode](env, args)
    print(f"loop_minutes = {(time.time() - t_start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:                     # a check that can't run must fail
        log(f"loop bench: {exc}")
        sys.exit(1)
