#!/usr/bin/env python3
"""Noise budget of mudlark-phase: the ring DCO's and the bias/DAC's phase noise, every figure an
estimate (the architecture, sections 5 and 6).

    noise_budget.py decks DIR                  write the ngspice decks into DIR, print their names
    noise_budget.py run DIR [--jobs K]         run them in three stages (ngspice -b, one thread each)
                                               (code; isf and twin; noise_ring and noise_dac)
    noise_budget.py fit DIR                    write DIR/noise.json (and DIR/isf.json, the details)
    noise_budget.py report DIR --model-total-ps X [--params P.json]
                                               each source's jitter inside the loop beside X
    noise_budget.py plot DIR OUT.png [--model-total-ps X] [--params P.json]
                                               phase noise by source, free-running and in the loop

P.json may hold kp_lsb, ki_lsb (the tracking gear's gains, LSB) and kdco_hz_per_lsb (the DCO's
gain near 600 MHz); each one missing takes the stated default (KP 2, KI 1/32, 24 kHz per LSB).
The whole run costs about 3.3 CPU-minutes a corner (one ngspice thread at a time: code 17-21 s,
isf 91-100 s, twin 78-88 s, the noise decks 3 s; tt, slow and fast, shared machine).

The decks take the corner from $SIGNOFF_HEADER, the cells from $SIGNOFF_NETLIST and the levels
above from the project's spice/dco.sp. Nothing printed contains " = ": the model bench judges
such lines, and these are estimates, not rows.

Method (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators")
------
1. code.sp: the DCO (spice/dco.sp with bias_gen, the analog top's tap receivers) at fine 2048,
   bands 9 to 15 in turn, one window each: the band nearest 600 MHz, and the fine code that moves
   it there by the DCO's relative gain near 600 MHz (G_FINE, an estimate used only to place the
   code; the DCO's actual frequency f0 is measured in isf.sp).
2. isf.sp and twin.sp: one transient at that code, and its twin. After a kick-free reference
   segment (the bias points for step 3 are read there), 40 triangular charge kicks of 20 ps into
   ring node p0, each at least S_MIN periods after the previous one: 16 phases of a grounded kick
   (node p0 against vss, as an NMOS drain noise current flows), 16 phases of a floating kick
   (from the rail vring into p0, as a PMOS drain noise current flows), and 4 kicks of each type
   at twice the charge, each right after a single kick at the same phase (the linearity check).
   The twin has the same sources and breakpoints with no charge, so both take the same time
   steps. Every zero crossing of the four differential pairs p_k - p_(k+4) (eight a period) is
   paired with the twin's; their difference d_n holds the kicks' shifts alone (the DCO drifts by
   about 0.5 ps of period over the run, which a single run's extrapolated period mistook for
   shifts of up to 0.3 ps). A kick's shift is the mean d over the last four crossings before the
   next kick less that before it (SETTLE periods after the kick at the least), and
       dphi = -2 pi dt / T,      h(phi) = dphi / q = Gamma(phi) / q_max   [rad/C],
   its phase from the last rising zero crossing of p0 - p4 before it (phase 0).
   The run ends with a 10 uA step of an ideal current into vring: K = df/dI of the rail current,
   the path of the bias and DAC current noise.
3. noise_ring.sp: every transistor of dco_core whose drain is ring node p0 (read from the cell's
   netlist), biased at N_BIAS points over the cycle (its terminal voltages from the reference
   segment), its drain held by a source; .noise gives the drain current noise S_i(phi, f), fitted
   as W(phi) + F(phi) / f. With N_NODES ring nodes alike (by symmetry), the one-sided
   frequency-noise density of the free-running DCO is
       thermal:  S_f = N_NODES / (4 pi^2) * sum_dev  mean_phi[ h(phi)^2 W(phi) ]
       flicker:  S_f = N_NODES / (4 pi^2) * sum_dev ( mean_phi[ h(phi) sqrt(F(phi)) ] )^2 / f
   (the noise is cyclostationary: i_n(t) = alpha(phi) n(t); thermal noise sees h alpha in rms,
   flicker only its mean, the 1/f^3 corner of Hajimiri and Lee), h of the grounded kick for an
   NMOS (source on vss), of the floating kick for a PMOS (source on vring).
   noise_dac.sp: bias_gen and dco_dac at the same code with fast = 0 (the running state), their
   output held at the ring's mean rail voltage by a source (the ring's own rail resistance,
   hundreds of ohms, is far below the DAC's output resistance, megohms), .noise of the current
   into the ring S_I(f); then S_f = K^2 S_I(f), fitted as W + F / f over 10 kHz to 12.5 MHz, the
   simulated spectrum kept beside the fit.
   Sparse 1.3 is the solver of the noise decks (KLU breaks .noise).
4. L(df) = S_f(df) / (2 df^2). The numbers are scaled from the measured f0 to 600 MHz by
   S_f ~ f^2 (phase noise at a fixed offset of a ring at fixed current grows as f0^2; the
   same rule takes the model to other frequencies: S_f(f) = S_f(600 MHz) (f / 600 MHz)^2).
5. report: a linearised bang-bang loop on the reference clock (T = 40 ns): BBPD gain
   K_bb = sqrt(2 / pi) / sigma (sigma: the rms time error at the BBPD), the loop filter of
   rtl/dlf.sv (fine = I + KP e from the integral before this decision, I += KI e), the decision of
   edge k acting from edge k + 1 on, and the DCO's integration:
       L(z) = K_bb G (KP + KI z^-1 / (1 - 1/z)) z^-2 / (1 - 1/z),    G = KDCO T / f0  [s per LSB]
   The DCO's noise reaches the output through 1 / (1 + L), the reference's through L / (1 + L);
   each source's time-error density S_x = S_f / ((2 pi f)^2 f0^2) (reference: 2 L_ref / (2 pi f_ref)^2)
   is integrated from 10 kHz to 12.5 MHz.  sigma is the model's time-domain total when given
   (the BBPD sees all of it), else solved with the random sources and a dither of G KP, else
   (no solution up to 100 ps) 5 ps, stated as assumed.
   The bias and DAC spectrum is not of the form W + F/f (a plateau to about 10 MHz, then a
   fall): its fit is weighted by each frequency's share of the in-loop jitter in the stated
   default loop and scaled to give the spectrum's own in-loop jitter there.

Left out, and said so in every printout: the tap buffers' noise (it does not accumulate), the
band switches' channel noise (in series with their capacitors), the supply, the divider and
the BBPD, and the ISF's tail after SETTLE periods (a kick's shift grows by about 3% more between
1.5 and 3 periods, the rail's slow part).
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

F_TARGET = 600e6          # Hz: the budget's frequency (the architecture, section 5)
F_REF = 25e6              # Hz
CODE_BANDS = range(15, 8, -1)   # bands measured at fine 2048 by code.sp (600 MHz lies in 10-14)
FINE_MID = 2048
G_FINE = 3.93e-5          # relative DCO gain a fine LSB near 600 MHz (dco bench, tt: 23.6 kHz/LSB);
                          # places the code only
CODE_T0 = 4e-9            # code.sp: the ring runs (kicked at 0) before the first window
CODE_TSET = 1.5e-9        # code.sp: settling after each band step
T_REF0 = 5e-9             # isf.sp: the reference segment starts (the ring kicked at 0)
N_REF_PER = 4             # isf.sp: periods of the reference segment before the first kick
N_PH = 16                 # kick phases of each type
PH_STEP = 1               # phases advance by PH_STEP/N_PH a kick (gcd with N_PH is 1: all phases)
S_MIN = 2.0               # periods: least spacing of kicks (a kick then lies S_MIN + 1/16 later)
SETTLE = 1.5              # periods after a kick before its crossings count (97% of the shift is
                          # there by then; the rest creeps in over several periods)
GUARD = 20e-12            # s: crossings this close before a kick are not counted
Q_KICK = 1.5e-15          # C: one kick (about 0.6-2 ps of shift; linear, see the doubles)
KICK_HALF = 10e-12        # s: half the base of the triangular kick
DOUBLE_AT = (0, 4, 8, 12)  # the phases (of N_PH) repeated at 2 Q_KICK, each type
K_SETTLE_PER = 2.0        # periods after the last kick before the 'before' window of the K step
K_BEFORE_PER = 3.0        # periods measured before the K step
K_STEP_A = 10e-6          # A: the current step into vring (about 1% of the ring current)
K_WAIT = 3e-9             # s: after the K step, before the 'after' window
K_AFTER_PER = 3.5         # periods after K_WAIT (3 measured)
STEPS_PER_PERIOD = 100    # isf.sp's time step, T / 100 (T / 80 moved Gamma_rms and Gamma_dc by under 1%,
                          # the flicker L(1 MHz) by 0.9 dB, and saved only 7% of the CPU time)
N_BIAS = 16               # bias points over the cycle for the ring's noise
NOISE_SWEEP = "dec 5 1k 1g"
DAC_SWEEP = "dec 10 1k 1g"
BAND_LO, BAND_HI = 10e3, 12.5e6   # the jitter band of the specification's rows
FIT_SIGMA = 5e-12         # s: the BBPD input assumed for the fit's weights only
REF_FLOOR_DBC = -150.0    # the reference's phase floor, the architecture's figure (not simulated)
DEFAULT_PARAMS = {"kp_lsb": 2.0, "ki_lsb": 1.0 / 32, "kdco_hz_per_lsb": 24e3}
BUDGET_PS = {"ring": 4.0, "bias_dac": 3.0, "reference": 2.0}
LEFT_OUT = ("tap buffers' noise", "band switches' channel noise", "supply", "divider and BBPD",
            "ISF tail after %.2f periods" % SETTLE)
TAG = "noise budget estimate:"


def die(msg):
    print("noise_budget: " + msg, file=sys.stderr)
    sys.exit(1)


def say(text):
    """Every printed line is labelled an estimate and carries no ' = '."""
    line = "%s %s" % (TAG, text)
    if " = " in line:
        die("internal: a printed line holds ' = ': " + line)
    print(line)


# ------------------------------------------------------------------ netlist and deck parts
def env(name):
    v = os.environ.get(name)
    if not v:
        die("$%s is not set (the decks include the sign-off header and cells)" % name)
    return v


def read_cards(path):
    """Cards of a SPICE file, continuation lines joined, comments dropped."""
    cards = []
    for raw in open(path, errors="replace"):
        line = raw.rstrip("\n")
        if line.startswith("+"):
            if cards:
                cards[-1] += " " + line[1:]
            continue
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        cards.append(line)
    return cards


def subckt(cards, name):
    """(ports, body cards) of .subckt NAME."""
    inside = None
    for c in cards:
        w = c.split()
        if w[0].lower() == ".subckt" and w[1] == name:
            inside = (w[2:], [])
            continue
        if inside is not None:
            if w[0].lower() == ".ends":
                return inside
            inside[1].append(c)
    die("no .subckt %s found" % name)


def core_devices(netlist):
    """dco_core's transistors with ring node p0 on their drain: name, model, nets, parameters."""
    ports, body = subckt(read_cards(netlist), "dco_core")
    nodes = sorted((p for p in ports if re.fullmatch(r"p\d+", p)), key=lambda p: int(p[1:]))
    devs = []
    for c in body:
        w = c.split()
        if not w[0].upper().startswith("X") or len(w) < 6:
            continue
        model = w[5]
        if not re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", model):
            continue
        d, g, s, b = w[1:5]
        if s == "p0" and d != "p0":
            d, s = s, d
        if d != "p0":
            continue
        params = " ".join(w[6:])
        devs.append({"name": w[0], "model": model, "d": d, "g": g, "s": s, "b": b,
                     "params": params, "pmos": model.endswith("pmos")})
    if not devs:
        die("no transistor of dco_core has its drain on p0")
    return nodes, ports, devs


def core_net_map():
    """dco_core's port -> the net name seen from the deck's top (through spice/dco.sp)."""
    cards = read_cards(os.path.join(ROOT, "spice", "dco.sp"))
    ports, body = subckt(cards, "dco")
    for c in body:
        w = c.split()
        if w[-1] == "dco_core":
            inst = w[1:-1]
            break
    else:
        die("spice/dco.sp has no dco_core instance")
    return inst, ports


def top_net(net_in_dco, dco_ports):
    """A net of subckt dco as the deck's top sees it (xdco is the instance)."""
    if net_in_dco in ("vss", "0"):
        return "0"
    if net_in_dco == "vdd":
        return "vdd"
    if net_in_dco in dco_ports:
        die("dco port %s used as a bias net: not handled" % net_in_dco)
    return "xdco." + net_in_dco


# A snapshot of the running ring (tt, 600 MHz) as shares of its rail: every ring node and the rail
# are held by .ic during the operating point, which then converges on the bias and DAC alone
# (with only p0 and p4 held it failed at band 15); released, the ring runs from this state.
RING_SNAPSHOT = (0.99, 0.83, 0.14, 0.0, 0.01, 0.02, 0.92, 1.0)
VRING_GUESS = 0.77


def ic_line(vr):
    return ".ic " + " ".join("v(xdco.p%d)=%.4f" % (k, x * vr) for k, x in enumerate(RING_SNAPSHOT)) \
        + " v(xdco.vring)=%.4f" % vr


def code_bits(name, value, n):
    return ["v%s%d %s%d 0 {c%s%d*vdd}" % (name, i, name, i, name, i) for i in range(n)]


CIRCUIT = """\
.include {root}/spice/dco.sp
vdd vdd 0 {{vdd}}
* en high and fast low from the operating point: bias and DAC settled and running as in lock
ven en 0 {{vdd}}
vfast fast 0 0
xbias vdd fast iref iaux vdd 0 bias_gen
xauxload iaux iaux vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xdco en fast iref b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11
+ t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 dco
* the analog top's receivers on the taps (dco.sp holds the dummies that even them out): one
* phase_sel input on every tap, out_buf's input stage on t0 and t4, the cycle counter on t0
.subckt nb_rx a vdd vss
xp vdd a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn vss a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends nb_rx
xr0 t0 vdd 0 nb_rx
xr1 t1 vdd 0 nb_rx
xr2 t2 vdd 0 nb_rx
xr3 t3 vdd 0 nb_rx
xr4 t4 vdd 0 nb_rx
xr5 t5 vdd 0 nb_rx
xr6 t6 vdd 0 nb_rx
xr7 t7 vdd 0 nb_rx
xr8 t0 vdd 0 nb_rx
xr9 t4 vdd 0 nb_rx
xr10 t0 vdd 0 nb_rx
"""


def head(title):
    return ["* %s (written by model/noise_budget.py)" % title,
            ".include %s" % env("SIGNOFF_HEADER"),
            ".include %s" % env("SIGNOFF_NETLIST")]


# ------------------------------------------------------------------ the decks
def f_est(band):
    """A low estimate of band's frequency at fine 2048 (slow corner), to size windows only."""
    return 0.85 * 305e6 * 1.059 ** band


def code_windows():
    t = CODE_T0
    out = []
    for b in CODE_BANDS:
        length = CODE_TSET + 2.0 / f_est(b) + 0.3e-9
        out.append((t, t + length, b))
        t += length
    return out


def deck_code(d):
    w = code_windows()
    lines = head("noise budget, code deck: bands %d-%d at fine %d, one window each"
                 % (CODE_BANDS[-1], CODE_BANDS[0], FINE_MID)) + [CIRCUIT.format(root=ROOT)]
    for i in range(4):
        pts = ["0", "{%d*vdd}" % ((w[0][2] >> i) & 1)]
        for (ws, we, b), (ws2, we2, b2) in zip(w, w[1:]):
            lv, lv2 = (b >> i) & 1, (b2 >> i) & 1
            if lv != lv2:
                pts += ["%.6g" % ws2, "{%d*vdd}" % lv, "%.6g" % (ws2 + 50e-12), "{%d*vdd}" % lv2]
        lines.append("vb%d b%d 0 pwl(%s)" % (i, i, " ".join(pts)))
    for i in range(12):
        lines.append("vf%d f%d 0 {%d*vdd}" % (i, i, (FINE_MID >> i) & 1))
    tstep = 1.0 / (40 * f_est(15) / 0.85 * 1.15)
    lines += [ic_line(VRING_GUESS),
              ".options method=trap",
              ".tran %.4g %.6g 0 %.4g" % (tstep, w[-1][1], tstep),
              ".control", "set num_threads=1", "run"]
    for ws, we, b in w:
        tag = "b%02d" % b
        lines += ["meas tran ta_%s when v(xdco.p0)=v(xdco.p4) rise=1 from=%.6g" % (tag, ws + CODE_TSET),
                  "meas tran tb_%s when v(xdco.p0)=v(xdco.p4) rise=2 from=%.6g" % (tag, ws + CODE_TSET),
                  "meas tran vr_%s avg v(xdco.vring) from=$&ta_%s to=$&tb_%s" % (tag, tag, tag),
                  "meas tran ir_%s avg i(v.xdco.vir) from=$&ta_%s to=$&tb_%s" % (tag, tag, tag)]
        for q in ("ta", "tb", "vr", "ir"):
            lines.append('echo "M %s_%s $&%s_%s"' % (q, tag, q, tag))
        lines.append('echo "M we_%s %.6g"' % (tag, we))
    lines += [".endc", ".end"]
    return lines


def kick_schedule():
    """[(type 'g' or 'f', charge, phase index, m)]: kick at T_REF0 + m T (m in periods)."""
    order = [(j * PH_STEP) % N_PH for j in range(N_PH)]
    seq = []
    for typ in ("g", "f"):
        for p in order:
            seq.append((typ, Q_KICK, p))
            if p in DOUBLE_AT:
                seq.append((typ, 2 * Q_KICK, p))
    out = []
    m = float(N_REF_PER)
    for typ, q, p in seq:
        frac = p / float(N_PH)
        base = m + (S_MIN if out else 0.0)
        k = math.ceil(base - frac - 1e-9)
        m_k = k + frac
        out.append((typ, q, p, m_k))
        m = m_k
    return out


def isf_times():
    ks = kick_schedule()
    m_last = ks[-1][3]
    m_step = m_last + K_SETTLE_PER + K_BEFORE_PER
    return ks, m_step


def deck_isf(d, twin):
    """The kick run, or its kick-free twin: the same sources and breakpoints with no charge, so
    both runs take the same time steps and the difference of their crossings is the kicks' alone
    (the DCO's own slow drift, about 0.5 ps of period over the run, cancels)."""
    ks, m_step = isf_times()
    what = ("twin of the ISF deck: no charge in the kicks, stopped after the last kick's window"
            if twin else "ISF deck: %d charge kicks into ring node p0, then a current step into vring"
            % len(ks))
    lines = head("noise budget, " + what) + [CIRCUIT.format(root=ROOT)]
    lines += ["* band, fine code, period estimate and the rail's start value, from code.sp's run",
              ".include %s" % os.path.join(d, "code.inc"),
              ".include %s" % os.path.join(d, "code_ic.inc")]
    lines += code_bits("b", 0, 4) + code_bits("f", 0, 12)
    ipk = 0.0 if twin else Q_KICK / KICK_HALF
    for typ, src in (("g", "ikg 0 xdco.p0"), ("f", "ikf xdco.vring xdco.p0")):
        pts = ["0 0"]
        for t, q, p, m in ks:
            if t != typ:
                continue
            c = "%s+%.6g*tper" % ("%.6g" % T_REF0, m)
            pts += ["{%s-%.3g} 0" % (c, KICK_HALF), "{%s} %.6g" % (c, ipk * q / Q_KICK),
                    "{%s+%.3g} 0" % (c, KICK_HALF)]
        kind = "grounded: p0 against vss" if typ == "g" else "floating: from vring into p0"
        lines += ["* kicks, %s (triangles of %.3g C, doubles %.3g C)" % (kind, Q_KICK, 2 * Q_KICK),
                  "%s pwl(%s)" % (src, " ".join(pts))]
    ts = "%.6g+%.6g*tper" % (T_REF0, m_step)
    if twin:
        tstop = "%.6g+%.6g*tper" % (T_REF0, ks[-1][3] + S_MIN + 0.1)
    else:
        tstop = "%s+%.6g+%.6g*tper" % (ts, K_WAIT, K_AFTER_PER)
    lines += ["* the K step: %.3g A into vring" % K_STEP_A,
              "iks 0 xdco.vring pwl(0 0 {%s} 0 {%s+20p} %.6g)" % (ts, ts, 0.0 if twin else K_STEP_A),
              ".options method=trap",
              ".tran {tper/%d} {%s} 0 {tper/%d}" % (STEPS_PER_PERIOD, tstop, STEPS_PER_PERIOD),
              ".control", "set num_threads=1", "run",
              "meas tran ir avg i(v.xdco.vir) from=%.6g to=%.6g" % (T_REF0, T_REF0 + 2e-9),
              "meas tran vr avg v(xdco.vring) from=%.6g to=%.6g" % (T_REF0, T_REF0 + 2e-9),
              'echo "M ir $&ir"', 'echo "M vr $&vr"',
              "set wr_singlescale",
              "wrdata %s %s" % (os.path.join(d, "twin.dat" if twin else "isf.dat"),
                                " ".join("v(xdco.p%d)" % k for k in range(8)) + " v(xdco.vring)"),
              ".endc", ".end"]
    return lines


def deck_noise_ring(d, netlist):
    nodes, ports, devs = core_devices(netlist)
    lines = head("noise budget, ring noise deck: the drain current noise of dco_core's "
                 "transistors on p0 at %d bias points over the cycle" % N_BIAS)
    lines += [".options sparse", "* bias points from isf.sp's reference segment",
              ".include %s" % os.path.join(d, "bias.inc")]
    ctl = []
    for j, dv in enumerate(devs):
        for i in range(N_BIAS):
            tag = "d%dp%d" % (j, i)
            lines += ["vd_%s nd_%s 0 dc {vd_%s} ac 1" % (tag, tag, tag),
                      "vg_%s ng_%s 0 dc {vg_%s}" % (tag, tag, tag),
                      "vs_%s ns_%s 0 dc {vs_%s}" % (tag, tag, tag),
                      "vb_%s nb_%s 0 dc {vb_%s}" % (tag, tag, tag),
                      "x_%s nd_%s ng_%s ns_%s nb_%s %s %s"
                      % (tag, tag, tag, tag, tag, dv["model"], dv["params"]),
                      "h_%s o_%s 0 vd_%s 1" % (tag, tag, tag)]
            ctl += ["noise v(o_%s) vd_%s %s" % (tag, tag, NOISE_SWEEP), "setplot previous",
                    "wrdata %s onoise_spectrum" % os.path.join(d, "nr_%s.dat" % tag),
                    "setplot const"]
    lines += [".control", "set num_threads=1", "op"]
    for j, dv in enumerate(devs):
        lines.append("print " + " ".join("i(vd_d%dp%d)" % (j, i) for i in range(N_BIAS)))
    lines += ctl + ["echo \"M done 1\"", ".endc", ".end"]
    return lines


def deck_noise_dac(d):
    lines = head("noise budget, bias and DAC noise deck: bias_gen and dco_dac at the ISF code, "
                 "their output held at the ring's rail voltage")
    lines += [".options sparse",
              ".include %s" % os.path.join(d, "code.inc"),
              ".include %s" % os.path.join(d, "bias.inc"),
              "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vfast fast 0 0",
              "xbias vdd fast iref iaux vdd 0 bias_gen",
              "xauxload iaux iaux vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1",
              "xdac en fast iref f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 vdac vdd 0 dco_dac",
              "* the ring as a source at its mean rail voltage; h_out reads the current into it",
              "vram vdac 0 dc {vring_mean} ac 1",
              "hout o 0 vram 1"]
    lines += code_bits("f", 0, 12)
    lines += [".control", "set num_threads=1", "op", "let idac=-i(vram)", 'echo "M idac $&idac"',
              "noise v(o) vram %s" % DAC_SWEEP, "setplot previous",
              "wrdata %s onoise_spectrum" % os.path.join(d, "nd.dat"),
              "setplot const",
              "* each device's share at 10 kHz, 100 kHz, 1 MHz and 10 MHz",
              "noise v(o) vram dec 1 1e4 1e7 1", "setplot previous",
              "set wr_vecnames",
              "wrdata %s all" % os.path.join(d, "nd_contrib.dat"),
              ".endc", ".end"]
    return lines


DECKS = ("code", "isf", "twin", "noise_ring", "noise_dac")


def cmd_decks(d):
    d = os.path.abspath(d)
    os.makedirs(d, exist_ok=True)
    netlist = env("SIGNOFF_NETLIST")
    env("SIGNOFF_HEADER")
    texts = {"code": deck_code(d), "isf": deck_isf(d, False), "twin": deck_isf(d, True),
             "noise_ring": deck_noise_ring(d, netlist),
             "noise_dac": deck_noise_dac(d)}
    for name in DECKS:
        with open(os.path.join(d, name + ".sp"), "w") as fh:
            fh.write("\n".join(texts[name]) + "\n")
    meta = {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
            "header": env("SIGNOFF_HEADER"), "netlist": netlist,
            "commit": git_commit()}
    with open(os.path.join(d, "decks.json"), "w") as fh:
        json.dump(meta, fh, indent=1)
    print("\n".join(name + ".sp" for name in DECKS))


def git_commit():
    try:
        rev = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        return rev + ("+changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


# ------------------------------------------------------------------ running
SPICEINIT = """\
* written by model/noise_budget.py: one thread, the kit's compiled device models
set num_threads=1
osdi {k}/psp103.osdi
osdi {k}/psp103_nqs.osdi
osdi {k}/r3_cmc.osdi
osdi {k}/mosvar.osdi
"""


def read_meas(d, name):
    path = os.path.join(d, name + ".log")
    if not os.path.exists(path):
        die("no log of %s" % name)
    vals = {}
    for line in open(path, errors="replace"):
        m = re.match(r"^M (\w+) (\S+)\s*$", line)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                die("%s: measure %s did not give a number (%s)" % (name, m.group(1), m.group(2)))
    return vals


def need(vals, key, where):
    v = vals.get(key)
    if v is None or not math.isfinite(v):
        die("measure %s of %s is missing" % (key, where))
    return v


def run_decks(d, names, jobs):
    """Run decks, at most jobs at once; each one's CPU time to stderr; False if any failed."""
    pending = list(names)
    running = {}
    ok = True
    envr = dict(os.environ, PDK="ihp-sg13g2")
    while pending or running:
        while pending and len(running) < jobs:
            name = pending.pop(0)
            # standard output (the "M name value" lines) into NAME.log, the error stream into
            # NAME.err, so that no note lands inside a measure's line
            log = open(os.path.join(d, name + ".log"), "w")
            errf = open(os.path.join(d, name + ".err"), "w")
            p = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=d, stdout=log,
                                 stderr=errf, env=envr)
            errf.close()
            running[p.pid] = (name, p, log, time.time())
        pid, status, ru = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, p, log, t0 = running.pop(pid)
        p.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        cpu = ru.ru_utime + ru.ru_stime
        print("noise_budget: %s took %.1f s of CPU (%.1f s of wall)"
              % (name, cpu, time.time() - t0), file=sys.stderr)
        with open(os.path.join(d, "cpu.txt"), "a") as fh:
            fh.write("%s %.2f\n" % (name, cpu))
        text = open(os.path.join(d, name + ".log"), errors="replace").read()
        text += "\n" + open(os.path.join(d, name + ".err"), errors="replace").read()
        bad = re.search(r"^(Error|.*simulation\(s\) aborted|.*Simulation interrupted)", text,
                        flags=re.M | re.I)
        if p.returncode != 0 or bad:
            print("noise_budget: simulation %s failed (exit %s%s); see %s.log and .err"
                  % (name, p.returncode, ", " + bad.group(0).strip() if bad else "", name),
                  file=sys.stderr)
            ok = False
    return ok


def code_result(d):
    v = read_meas(d, "code")
    res = {}
    for ws, we, b in code_windows():
        tag = "b%02d" % b
        ta, tb = need(v, "ta_" + tag, "code"), need(v, "tb_" + tag, "code")
        if not ws + CODE_TSET < ta < tb < need(v, "we_" + tag, "code"):
            die("code: band %d's crossings %.4g..%.4g s are outside its window" % (b, ta, tb))
        res[b] = {"f": 1.0 / (tb - ta), "vr": need(v, "vr_" + tag, "code"),
                  "ir": need(v, "ir_" + tag, "code")}
    b = min(res, key=lambda k: abs(math.log(F_TARGET / res[k]["f"])))
    off = math.log(F_TARGET / res[b]["f"]) / G_FINE
    if abs(off) > 2000:
        die("code: no band at fine %d lies within the fine range of 600 MHz (nearest: band %d "
            "at %.1f MHz)" % (FINE_MID, b, res[b]["f"] / 1e6))
    fine = int(round(FINE_MID + off))
    return res, b, fine


def write_code_inc(d):
    res, band, fine = code_result(d)
    f_guess = res[band]["f"] * math.exp(G_FINE * (fine - FINE_MID))
    lines = ["* written by model/noise_budget.py run from code.sp's results",
             "* band %d ran at %.4f MHz at fine %d; fine %d is expected near %.2f MHz"
             % (band, res[band]["f"] / 1e6, FINE_MID, fine, f_guess / 1e6),
             ".param " + " ".join("cb%d=%d" % (i, (band >> i) & 1) for i in range(4)),
             ".param " + " ".join("cf%d=%d" % (i, (fine >> i) & 1) for i in range(12)),
             ".param tper=%.6g" % (1.0 / f_guess)]
    with open(os.path.join(d, "code.inc"), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    with open(os.path.join(d, "code_ic.inc"), "w") as fh:
        fh.write("* written by model/noise_budget.py run: the kick that starts the ring, and the "
                 "rail at code.sp's mean for that band\n"
                 + ic_line(res[band]["vr"]) + "\n")
    with open(os.path.join(d, "code.json"), "w") as fh:
        json.dump({"band": band, "fine": fine, "f_guess": f_guess,
                   "bands": {str(k): v for k, v in res.items()}}, fh, indent=1)


def write_bias_inc(d, netlist):
    a = analyse_isf(d)
    nodes, ports, devs = core_devices(netlist)
    inst, dco_ports = core_net_map()
    pmap = dict(zip(ports, inst))          # dco_core port -> net in dco
    t, v = a["t"], a["v"]
    col = {"xdco.p%d" % k: k for k in range(8)}
    col["xdco.vring"] = 8

    def volt(net_core, tt):
        if net_core in pmap:
            net = top_net(pmap[net_core], dco_ports)
        else:
            net = "xdco.xcore." + net_core
        if net == "0":
            return 0.0
        if net not in col:
            die("bias point: net %s of dco_core is not written by isf.sp" % net)
        return float(np.interp(tt, t, v[:, col[net]]))

    lines = ["* written by model/noise_budget.py run from isf.sp's reference segment:",
             "* %d bias points over one period from p0 - p4's rising crossing at %.6g s"
             % (N_BIAS, a["t_bias0"])]
    for j, dv in enumerate(devs):
        for i in range(N_BIAS):
            tt = a["t_bias0"] + i * a["T"] / N_BIAS
            tag = "d%dp%d" % (j, i)
            lines.append(".param vd_%s=%.6f vg_%s=%.6f vs_%s=%.6f vb_%s=%.6f"
                         % (tag, volt(dv["d"], tt), tag, volt(dv["g"], tt), tag, volt(dv["s"], tt),
                            tag, volt(dv["b"], tt)))
    lines.append(".param vring_mean=%.6f" % a["vring_mean"])
    with open(os.path.join(d, "bias.inc"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def cmd_run(d, jobs):
    d = os.path.abspath(d)
    for name in DECKS:
        if not os.path.exists(os.path.join(d, name + ".sp")):
            die("%s.sp is missing in %s: run 'decks' first" % (name, d))
    if not os.path.exists(os.path.join(d, ".spiceinit")):
        kit = os.path.join(os.environ.get("PDK_ROOT") or sys.exit("noise budget: PDK_ROOT is not set"), "ihp-sg13g2", "libs.tech",
                           "ngspice", "osdi")
        with open(os.path.join(d, ".spiceinit"), "w") as fh:
            fh.write(SPICEINIT.format(k=kit))
    netlist = json.load(open(os.path.join(d, "decks.json")))["netlist"]
    if os.path.exists(os.path.join(d, "cpu.txt")):
        os.remove(os.path.join(d, "cpu.txt"))
    if not run_decks(d, ["code"], 1):
        sys.exit(1)
    write_code_inc(d)
    if not run_decks(d, ["isf", "twin"], max(1, jobs)):
        sys.exit(1)
    write_bias_inc(d, netlist)
    if not run_decks(d, ["noise_ring", "noise_dac"], max(1, jobs)):
        sys.exit(1)
    total = sum(float(l.split()[1]) for l in open(os.path.join(d, "cpu.txt")))
    print("noise_budget: the five decks took %.1f s of CPU" % total, file=sys.stderr)


# ------------------------------------------------------------------ analysis of isf.sp
def load_dat(path, min_rows=100):
    if not os.path.exists(path):
        die("%s is missing" % path)
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[0] < min_rows:
        die("%s holds no waveform" % path)
    return a[:, 0], a[:, 1:]


def zero_crossings(t, y):
    """(time, rising) of each zero crossing of y, by a cubic through four samples around it."""
    out = []
    s = np.signbit(y)
    for i in np.nonzero(s[:-1] != s[1:])[0]:
        lo, hi = max(i - 1, 0), min(i + 3, len(t))
        tt, yy = t[lo:hi] - t[i], y[lo:hi]
        dt = t[i + 1] - t[i]
        tc = t[i] - y[i] * dt / (y[i + 1] - y[i])
        if len(tt) == 4:
            r = np.roots(np.polyfit(tt / dt, yy, 3))
            r = [x.real * dt for x in r if abs(x.imag) < 1e-9 and -1e-6 <= x.real <= 1 + 1e-6]
            if len(r) == 1:
                tc = t[i] + r[0]
        out.append((tc, y[i + 1] > y[i]))
    return out


def ring_events(t, v):
    """Zero crossings of p_k - p_(k+4), k = 0..3, typed 0..7 in their order over the cycle:
    rising of pair k is type k, falling type k + 4 (p_k lags p0 by k T/8)."""
    ev = []
    for k in range(4):
        for tc, rising in zero_crossings(t, v[:, k] - v[:, k + 4]):
            ev.append((tc, k if rising else k + 4))
    ev.sort()
    return ev


def analyse_isf(d):
    t, v = load_dat(os.path.join(d, "isf.dat"))
    t2, v2 = load_dat(os.path.join(d, "twin.dat"))
    code = json.load(open(os.path.join(d, "code.json")))
    tper = 1.0 / code["f_guess"]
    ks, m_step = isf_times()
    t_k = [T_REF0 + m * tper for (_, _, _, m) in ks]
    t_step = T_REF0 + m_step * tper
    e1 = ring_events(t, v)
    e2 = ring_events(t2, v2)
    for ev, name in ((e1, "isf"), (e2, "twin")):
        for i in range(1, len(ev)):
            if ev[i][0] > T_REF0 - tper and ev[i][1] != (ev[i - 1][1] + 1) % 8:
                die("%s: the ring's crossings left their order at %.4g s" % (name, ev[i][0]))
    n = min(len(e1), len(e2))
    if any(e1[i][1] != e2[i][1] for i in range(n)):
        die("isf and twin: the crossings do not pair up")
    tc = np.array([e[0] for e in e1[:n]])
    ty = np.array([e[1] for e in e1[:n]])
    dd = tc - np.array([e[0] for e in e2[:n]])     # the kicks' shift of each crossing
    K = len(ks)

    def window(s):
        lo = T_REF0 if s == 0 else t_k[s - 1] + SETTLE * tper
        hi = (t_k[s] if s < K else t_k[-1] + S_MIN * tper) - GUARD
        m = (tc >= lo) & (tc < hi)
        if np.count_nonzero(m) < 3:
            die("isf: window %d holds %d crossings (needs 3)" % (s, np.count_nonzero(m)))
        return dd[m]
    wins = [window(s) for s in range(K + 1)]
    level = [float(np.mean(w[-4:])) for w in wins]
    ref_err = float(np.max(np.abs(wins[0])))
    # the local period and phase 0 (p0 - p4 rising, type 0) of each kick, from the run itself
    kicks = []
    creep = []
    for k, (typ, q, p, m) in enumerate(ks):
        before = tc[(ty == 0) & (tc < t_k[k] - GUARD)][-3:]
        T_loc = float(np.mean(np.diff(before)))
        phase = ((t_k[k] - before[-1]) / T_loc) % 1.0
        dt = level[k + 1] - level[k]
        kicks.append({"type": typ, "q": q, "phase": phase, "dt": dt,
                      "h": -2 * math.pi * dt / T_loc / q})
        w = wins[k + 1]
        if abs(dt) > 0.5e-12:
            creep.append((w[-1] - w[0]) / dt)
    T = float(np.mean(np.diff(tc[(ty == 0) & (tc >= T_REF0) & (tc < t_k[0])])))
    # the K step: local periods before and after (kick run alone; the drift over 10 ns is 0.01%)
    def period(lo, hi):
        m = (ty == 0) & (tc >= lo) & (tc < hi)
        if np.count_nonzero(m) < 3:
            die("isf: too few crossings around the current step")
        return float(np.polyfit(np.arange(np.count_nonzero(m)), tc[m], 1)[0])
    tc_all = np.array([e[0] for e in e1])
    ty_all = np.array([e[1] for e in e1])
    tc, ty = tc_all, ty_all
    T_before = period(t_k[-1] + K_SETTLE_PER * tper, t_step - GUARD)
    T_after = period(t_step + K_WAIT, t_step + K_WAIT + K_AFTER_PER * tper)
    kdf = (1.0 / T_after - 1.0 / T_before) / K_STEP_A
    # bias points: the last whole period of the reference segment, from a type-0 crossing
    t0c = [x for x in tc[(ty == 0) & (tc >= T_REF0)] if x + T <= t_k[0] - GUARD]
    if not t0c:
        die("isf: the reference segment holds no whole period")
    t_bias0 = t0c[-1]
    vr = v[:, 8][(t >= T_REF0) & (t <= t_k[0])]
    vals = read_meas(d, "isf")
    return {"t": t, "v": v, "T": T, "f0": 1.0 / T, "kicks": kicks, "twin_ref_err": ref_err,
            "creep": float(np.mean(creep)) if creep else 0.0,
            "kdf": kdf, "T_before": T_before, "T_after": T_after, "t_bias0": t_bias0,
            "vring_mean": float(np.mean(vr)), "ir": need(vals, "ir", "isf"),
            "n_cross": int(n), "band": code["band"], "fine": code["fine"]}


# ------------------------------------------------------------------ the fit
def psd_file(path):
    f, s = load_dat(path, min_rows=10)
    s = s[:, 0] ** 2
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        die("%s: the noise spectrum is not positive and finite" % path)
    return f, s


def fit_wf(f, s, lo, hi):
    """S(f) ~ W + F/f over lo..hi, least squares of the relative error; W, F >= 0."""
    m = (f >= lo) & (f <= hi)
    A = np.vstack([1.0 / s[m], 1.0 / (f[m] * s[m])]).T
    w, fl = np.linalg.lstsq(A, np.ones(np.count_nonzero(m)), rcond=None)[0]
    if w < 0:
        w, fl = 0.0, float(np.sum(1.0 / f[m] / s[m]) / np.sum(1.0 / (f[m] * s[m]) ** 2))
    if fl < 0:
        fl, w = 0.0, float(np.sum(1.0 / s[m]) / np.sum(1.0 / s[m] ** 2))
    err = float(np.max(np.abs((w + fl / f[m]) / s[m] - 1.0)))
    return float(w), float(fl), err


def dac_contributions(d):
    """{device path: [noise density A/sqrt(Hz) at each summary frequency]}, frequencies.
    wrdata writes pairs (frequency, vector); some vector names hold spaces, so the header is
    split at its 'frequency' words. A device's total is the shortest name of its group."""
    path = os.path.join(d, "nd_contrib.dat")
    if not os.path.exists(path):
        die("%s is missing" % path)
    lines = open(path).read().splitlines()
    names = [x.strip() for x in re.split(r"(?:^|\s)frequency(?=\s|$)", lines[0]) if x.strip()]
    rows = [[float(x) for x in l.split()] for l in lines[1:] if l.strip()]
    if rows and len(names) == len(rows[0]) // 2 - 1:
        names = ["frequency"] + names          # the scale's own pair: its name was split away
    if not rows or len(names) != len(rows[0]) // 2:
        die("%s: header and columns do not agree" % path)
    freqs = [r[0] for r in rows]
    groups = {}
    for i, nm in enumerate(names):
        m = re.match(r"^onoise_n\.(.+)\.([^.]+)$", nm)
        if not m:
            continue
        dev, leaf = m.group(1), m.group(2)
        best = groups.get(dev)
        if best is None or len(leaf) < best[0]:
            groups[dev] = (len(leaf), [r[2 * i + 1] for r in rows])
    total = None
    for i, nm in enumerate(names):
        if nm == "onoise_spectrum":
            total = [r[2 * i + 1] for r in rows]
    if total is None or not groups:
        die("%s holds no device contributions" % path)
    return freqs, total, {k: v[1] for k, v in groups.items()}


def fit_weighted(f, s, weight, lo, hi):
    """S(f) ~ W + F/f over lo..hi, least squares of the relative error weighted by weight(f)."""
    m = (f >= lo) & (f <= hi)
    w = np.sqrt(weight[m] / np.max(weight[m]))
    A = np.vstack([w / s[m], w / (f[m] * s[m])]).T
    W, F = np.linalg.lstsq(A, w, rcond=None)[0]
    if W < 0 or F < 0:
        return fit_wf(f, s, lo, hi)
    err = float(np.max(np.abs((W + F / f[m]) / s[m] - 1.0)))
    return float(W), float(F), err


def periodic_interp(phase, x, y):
    o = np.argsort(x)
    xs, ys = np.asarray(x)[o], np.asarray(y)[o]
    xs = np.concatenate([xs - 1.0, xs, xs + 1.0])
    ys = np.concatenate([ys, ys, ys])
    return np.interp(phase, xs, ys)


def cmd_fit(d):
    d = os.path.abspath(d)
    meta = json.load(open(os.path.join(d, "decks.json")))
    a = analyse_isf(d)
    nodes, ports, devs = core_devices(meta["netlist"])
    n_nodes = len(nodes)
    f0 = a["f0"]
    # ISF of each kick type from the single kicks; linearity from the doubles
    h = {}
    lin = []
    for typ in ("g", "f"):
        single = [k for k in a["kicks"] if k["type"] == typ and k["q"] == Q_KICK]
        h[typ] = (np.array([k["phase"] for k in single]), np.array([k["h"] for k in single]))
        hmax = np.max(np.abs(h[typ][1]))
        ks = a["kicks"]
        for i, k in enumerate(ks):
            if k["type"] == typ and k["q"] != Q_KICK:
                prev = ks[i - 1]
                if abs(prev["h"]) > 0.2 * hmax:
                    lin.append(k["h"] / prev["h"] - 1.0)
    if not lin:
        die("fit: no double kick fell where the ISF is large enough to check linearity")
    phases = np.arange(N_BIAS) / float(N_BIAS)
    qmax = a["ir"] / (n_nodes * f0)     # charge the rail gives one node a cycle (Gamma = h qmax)
    # the ring: every device on p0 at every bias point
    white = 0.0
    flick = 0.0
    per_dev = []
    for j, dv in enumerate(devs):
        typ = "f" if dv["s"] == "vring" else "g" if dv["s"] == "vss" else None
        if typ is None:
            die("fit: %s's source is on %s (neither vring nor vss)" % (dv["name"], dv["s"]))
        hh = periodic_interp(phases, *h[typ])
        W = np.zeros(N_BIAS)
        F = np.zeros(N_BIAS)
        for i in range(N_BIAS):
            f, s = psd_file(os.path.join(d, "nr_d%dp%d.dat" % (j, i)))
            W[i], F[i], _ = fit_wf(f, s, 1e3, 1e8)
        wj = float(np.mean(hh ** 2 * W))
        fj = float(np.mean(hh * np.sqrt(F)) ** 2)
        white += wj
        flick += fj
        per_dev.append({"name": dv["name"], "isf": typ, "white_a2_per_hz_mean": float(np.mean(W)),
                        "flicker_a2_mean": float(np.mean(F)),
                        "s_f_white": n_nodes * wj / (4 * math.pi ** 2),
                        "s_f_flicker": n_nodes * fj / (4 * math.pi ** 2)})
    scale = (F_TARGET / f0) ** 2
    w1 = n_nodes * white / (4 * math.pi ** 2) * scale
    f2 = n_nodes * flick / (4 * math.pi ** 2) * scale
    # bias and DAC
    fd, sd = psd_file(os.path.join(d, "nd.dat"))
    idac = abs(need(read_meas(d, "noise_dac"), "idac", "noise_dac"))
    if abs(idac / a["ir"] - 1.0) > 0.03:
        die("fit: the DAC deck's current %.4g A is not the ring's %.4g A (the bias points differ)"
            % (idac, a["ir"]))
    sf_dac = a["kdf"] ** 2 * sd * scale
    # weights: each frequency's share of the in-loop jitter (per ln f) in the stated default loop
    # with the BBPD at FIT_SIGMA, so that the fit keeps the part of the spectrum the loop passes
    lg = loop_gain(fd, DEFAULT_PARAMS, FIT_SIGMA, F_TARGET)
    weight = sf_dac / fd ** 2 * np.abs(1 / (1 + lg)) ** 2 * fd
    w3, f3, err3 = fit_weighted(fd, sf_dac, weight, BAND_LO, BAND_HI)
    # W + F/f cannot follow the simulated shape (a plateau to about 10 MHz, then a fall): scale
    # the fit so that its in-loop jitter in that loop equals the simulated spectrum's
    mb = (fd >= BAND_LO) & (fd <= BAND_HI)
    ratio = float(np.trapezoid(weight[mb] / fd[mb], fd[mb]) /
                  np.trapezoid(((w3 + f3 / fd) * weight / sf_dac)[mb] / fd[mb], fd[mb]))
    w3, f3 = w3 * ratio, f3 * ratio
    err3 = float(np.max(np.abs((w3 + f3 / fd[mb]) / sf_dac[mb] - 1.0)))
    cf, ctot, cdev = dac_contributions(d)
    i1 = int(np.argmin(np.abs(np.log(np.array(cf) / 1e6))))
    top = sorted(cdev.items(), key=lambda kv: -kv[1][i1])[:6]
    stats = {}
    for typ in ("g", "f"):
        ph, hv = h[typ]
        hh = periodic_interp(np.linspace(0, 1, 1024, endpoint=False), ph, hv)
        stats[typ] = {"h_rms_rad_per_fc": float(np.sqrt(np.mean(hh ** 2))) * 1e-15,
                      "h_dc_rad_per_fc": float(np.mean(hh)) * 1e-15,
                      "gamma_rms": float(np.sqrt(np.mean(hh ** 2))) * qmax,
                      "gamma_dc": float(np.mean(hh)) * qmax}
    out = {"estimate": True, "corner": meta["corner"], "f0_hz": F_TARGET,
           "sources": {
               "ring_thermal": {"white_hz2_per_hz": w1, "flicker_hz2": 0.0},
               "ring_flicker": {"white_hz2_per_hz": 0.0, "flicker_hz2": f2},
               "bias_dac": {"white_hz2_per_hz": w3, "flicker_hz2": f3},
               "reference": {"phase_floor_dbc_hz": REF_FLOOR_DBC}},
           "scaling": "S_f(f) = S_f(f0) * (f / f0)^2 for the ring and bias_dac sources",
           "f0_measured_hz": f0,
           "bias_dac_spectrum": {"f_hz": fd.tolist(), "s_f_hz2_per_hz": sf_dac.tolist(),
                                 "fit_max_rel_error_in_band": err3,
                                 "fit_weights": "in-loop share, default loop at %.0f ps"
                                 % (FIT_SIGMA * 1e12), "fit_scale": ratio},
           "left_out": list(LEFT_OUT),
           "run": {"commit": meta["commit"], "dir": d, "corner": meta["corner"]},
           "reference_note": "the architecture's crystal floor, not simulated"}
    with open(os.path.join(d, "noise.json"), "w") as fh:
        json.dump(out, fh, indent=1)
    detail = {"estimate": True, "f0_hz": f0, "band": a["band"], "fine": a["fine"],
              "period_s": a["T"], "twin_before_kicks_max_s": a["twin_ref_err"],
              "creep_in_window_mean": a["creep"], "crossings": a["n_cross"],
              "ring_current_a": a["ir"], "vring_mean_v": a["vring_mean"],
              "df_di_hz_per_a": a["kdf"], "q_max_c": qmax, "n_nodes": n_nodes,
              "kicks": a["kicks"], "isf": stats,
              "linearity_double_over_single_minus_1": lin, "devices": per_dev,
              "dac_contrib_f_hz": cf, "dac_contrib_total_a_per_rthz": ctot,
              "dac_contrib_a_per_rthz": cdev,
              "f2_scale_to_600mhz": scale}
    with open(os.path.join(d, "isf.json"), "w") as fh:
        json.dump(detail, fh, indent=1)
    say("corner %s, commit %s, run folder %s" % (meta["corner"], meta["commit"], d))
    say("DCO at band %d fine %d runs at %.2f MHz, ring current %.3f mA, rail %.3f V"
        % (a["band"], a["fine"], f0 / 1e6, a["ir"] * 1e3, a["vring_mean"]))
    for typ, what in (("g", "grounded kick (NMOS drains)"), ("f", "floating kick from vring (PMOS drains)")):
        s = stats[typ]
        say("ISF of ring node p0, %s: h rms %.4f rad per fC, h mean %.4f rad per fC; Gamma rms %.3f, "
            "Gamma dc %.4f (q_max %.1f fC, the rail charge a node a cycle)"
            % (what, s["h_rms_rad_per_fc"], s["h_dc_rad_per_fc"], s["gamma_rms"], s["gamma_dc"],
               qmax * 1e15))
    say("ISF linearity: a double kick gives %s of twice a single kick's shift"
        % ", ".join("%+.1f%%" % (100 * x) for x in lin))
    say("kick run against its kick-free twin: %.2f fs apart at most before the first kick; a kick's "
        "shift still grows by %.1f%% on average across its window (the tail left out)"
        % (a["twin_ref_err"] * 1e15, 100 * a["creep"]))
    say("df/dI of the rail current %.4g Hz per uA" % (a["kdf"] * 1e-6))
    for dv in per_dev:
        say("ring device %s (one of %d alike, %s ISF): S_f thermal %.3g Hz^2/Hz, flicker %.3g Hz^2 "
            "over f, every node" % (dv["name"], n_nodes, "floating" if dv["isf"] == "f" else "grounded",
                                    dv["s_f_white"], dv["s_f_flicker"]))
    say("bias and DAC: rail current noise %.1f pA/rtHz at 1 MHz; largest shares there: %s"
        % (ctot[i1] * 1e12, ", ".join("%s %.0f%%" % (k, 100 * (v[i1] / ctot[i1]) ** 2)
                                      for k, v in top)))
    say("bias and DAC fit W + F/f within %.0f%% of the simulated spectrum from 10 kHz to 12.5 MHz "
        "(weighted by each frequency's share of the in-loop jitter, then scaled by %.3f to give "
        "the spectrum's own in-loop jitter at %.0f ps)" % (100 * err3, ratio, FIT_SIGMA * 1e12))
    say("wrote %s (scaled to 600 MHz by (600 MHz / f0)^2, a factor %.4f)"
        % (os.path.join(d, "noise.json"), scale))


# ------------------------------------------------------------------ the loop and the report
def load_params(path):
    p = dict(DEFAULT_PARAMS)
    src = "stated defaults"
    if path:
        q = json.load(open(path))
        for k in DEFAULT_PARAMS:
            if k in q:
                p[k] = float(q[k])
        src = path
    return p, src


def freq_grid():
    return np.logspace(math.log10(BAND_LO), math.log10(BAND_HI), 1500)


def sx_free(src, f, f0):
    """One-sided time-error density (s^2/Hz) of a source, free-running."""
    if "phase_floor_dbc_hz" in src:
        lref = 10 ** (src["phase_floor_dbc_hz"] / 10.0)
        return np.full_like(f, 2 * lref / (2 * math.pi * F_REF) ** 2)
    sf = src["white_hz2_per_hz"] + src["flicker_hz2"] / f
    return sf / ((2 * math.pi * f) ** 2 * f0 ** 2)


def loop_gain(f, p, sigma, f0):
    z = np.exp(2j * math.pi * f / F_REF)
    kbb = math.sqrt(2 / math.pi) / sigma
    g = p["kdco_hz_per_lsb"] / F_REF / f0
    return kbb * g * (p["kp_lsb"] + p["ki_lsb"] / (z - 1)) * z ** -2 / (1 - 1 / z)


def in_loop(nj, p, sigma, f=None):
    f = freq_grid() if f is None else f
    f0 = nj["f0_hz"]
    lg = loop_gain(f, p, sigma, f0)
    hp = np.abs(1 / (1 + lg)) ** 2
    lp = np.abs(lg / (1 + lg)) ** 2
    out = {}
    for name, src in nj["sources"].items():
        sx = sx_free(src, f, f0) * (lp if name == "reference" else hp)
        out[name] = (f, sx)
    return out


def rms(f, sx):
    return math.sqrt(np.trapezoid(sx, f))


def solve_sigma(nj, p, given_ps):
    """The BBPD's input rms: the model's total when given; else the smallest sigma at which the
    random sources in the loop, with a dither of one proportional step G KP, come to sigma; else
    (no such sigma up to 100 ps: the linearised loop does not hold the sources) FIT_SIGMA,
    stated as assumed."""
    if given_ps is not None:
        if not given_ps > 0:
            die("--model-total-ps must be a positive number")
        return given_ps * 1e-12, "the model's time-domain total"
    dither = p["kdco_hz_per_lsb"] / F_REF / nj["f0_hz"] * p["kp_lsb"]

    def g(sig):
        return math.sqrt(sum(rms(*v) ** 2 for v in in_loop(nj, p, sig).values()) + dither ** 2)
    grid = np.logspace(math.log10(0.5e-12), math.log10(100e-12), 60)
    for lo, hi in zip(grid, grid[1:]):
        if g(hi) <= hi:
            if g(lo) <= lo:
                return lo, "self-consistent with the random sources and a dither of %.2f ps" \
                    % (dither * 1e12)
            for _ in range(40):
                mid = math.sqrt(lo * hi)
                lo, hi = (lo, mid) if g(mid) <= mid else (mid, hi)
            return hi, "self-consistent with the random sources and a dither of %.2f ps" \
                % (dither * 1e12)
    return FIT_SIGMA, "assumed: no self-consistent value up to 100 ps"


def bandwidth(nj, p, sigma):
    f = np.logspace(4, math.log10(F_REF / 2), 4000)
    lg = np.abs(loop_gain(f, p, sigma, nj["f0_hz"]))
    i = np.nonzero(lg < 1)[0]
    return f[i[0]] if len(i) else float("nan")


def l_dbc(src, fo, f0):
    if "phase_floor_dbc_hz" in src:
        return src["phase_floor_dbc_hz"] + 20 * math.log10(f0 / F_REF)
    sf = src["white_hz2_per_hz"] + src["flicker_hz2"] / fo
    return 10 * math.log10(sf / (2 * fo ** 2))


def cmd_report(d, total_ps, params):
    nj = json.load(open(os.path.join(d, "noise.json")))
    p, psrc = load_params(params)
    sigma, how = solve_sigma(nj, p, total_ps)
    res = in_loop(nj, p, sigma)
    f0 = nj["f0_hz"]
    run = nj.get("run", {})
    say("corner %s, commit %s, run folder %s; DCO at %.1f MHz (the ISF run at %.2f MHz, scaled)"
        % (nj["corner"], run.get("commit", "?"), run.get("dir", d), f0 / 1e6,
           nj.get("f0_measured_hz", f0) / 1e6))
    say("loop linearised: KP %.4g LSB, KI %.4g LSB, KDCO %.3g kHz per LSB (%s); BBPD input %.2f ps rms "
        "(%s); bandwidth about %.2f MHz"
        % (p["kp_lsb"], p["ki_lsb"], p["kdco_hz_per_lsb"] / 1e3, psrc, sigma * 1e12, how,
           bandwidth(nj, p, sigma) / 1e6))
    tot = 0.0
    ring = 0.0
    for name, (f, sx) in res.items():
        j = rms(f, sx)
        tot += j * j
        if name.startswith("ring"):
            ring += j * j
        extra = ""
        if name == "bias_dac" and "bias_dac_spectrum" in nj:
            sp = nj["bias_dac_spectrum"]
            sf_tab = np.interp(np.log(f), np.log(sp["f_hz"]), sp["s_f_hz2_per_hz"])
            sx_tab = sf_tab / ((2 * math.pi * f) ** 2 * f0 ** 2) * \
                np.abs(1 / (1 + loop_gain(f, p, sigma, f0))) ** 2
            extra = " (from the simulated spectrum itself %.3f ps)" % (rms(f, sx_tab) * 1e12)
        say("%s: L(1 MHz) free-running %.1f dBc/Hz; in the loop 10 kHz-12.5 MHz %.3f ps rms%s"
            % (name, l_dbc(nj["sources"][name], 1e6, f0), j * 1e12, extra))
    say("ring thermal and flicker together %.3f ps rms (budget %.0f ps); bias and DAC budget %.0f ps; "
        "reference budget %.0f ps with divider and BBPD"
        % (math.sqrt(ring) * 1e12, BUDGET_PS["ring"], BUDGET_PS["bias_dac"], BUDGET_PS["reference"]))
    line = "random sources together %.3f ps rms" % (math.sqrt(tot) * 1e12)
    if total_ps is not None:
        rest = total_ps ** 2 - tot * 1e24
        line += "; the model's time-domain total %.3f ps rms" % total_ps
        line += ("; the rest (limit cycle, DAC quantisation, tap errors) %.3f ps rms" % math.sqrt(rest)
                 if rest > 0 else "; the sources alone exceed the model's total")
    say(line)
    say("left out: " + ", ".join(nj.get("left_out", LEFT_OUT)))


def cmd_plot(d, out, total_ps, params):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    nj = json.load(open(os.path.join(d, "noise.json")))
    isf = json.load(open(os.path.join(d, "isf.json")))
    p, psrc = load_params(params)
    sigma, how = solve_sigma(nj, p, total_ps)
    f0 = nj["f0_hz"]
    f = np.logspace(3, math.log10(F_REF / 2), 600)
    res = in_loop(nj, p, sigma, f)
    fig, (ax0, ax) = plt.subplots(1, 2, figsize=(10.5, 4.4), dpi=100,
                                  gridspec_kw={"width_ratios": [1, 1.6]})
    # the impulse sensitivity of ring node p0, both kick types
    for typ, col, lab in (("g", "tab:purple", "grounded kick (NMOS)"),
                          ("f", "tab:brown", "floating kick from vring (PMOS)")):
        ks = sorted((k for k in isf["kicks"] if k["type"] == typ), key=lambda k: k["phase"])
        single = [k for k in ks if k["q"] == Q_KICK]
        double = [k for k in ks if k["q"] != Q_KICK]
        ph = [k["phase"] for k in single]
        ax0.plot(ph + [ph[0] + 1], [k["h"] * isf["q_max_c"] for k in single] +
                 [single[0]["h"] * isf["q_max_c"]], "-o", ms=3, color=col, lw=1.2, label=lab)
        ax0.plot([k["phase"] for k in double], [k["h"] * isf["q_max_c"] for k in double], "x",
                 color=col, ms=7, label="  twice the charge")
        st = isf["isf"][typ]
        ax0.axhline(st["gamma_dc"], color=col, ls=":", lw=1)
    ax0.axhline(0, color="0.5", lw=0.6)
    ax0.set_xlim(0, 1)
    ax0.set_xlabel("phase of the kick (cycles from p0 - p4 rising)")
    ax0.set_ylabel("Gamma  (h q_max, q_max %.0f fC)" % (isf["q_max_c"] * 1e15))
    ax0.set_title("ISF of a ring node, 20 ps kicks of %.1f fC (dotted: mean)" % (Q_KICK * 1e15),
                  fontsize=8.5)
    ax0.grid(True, lw=0.3, color="0.85")
    ax0.legend(fontsize=6.5, loc="upper center")
    colours = {"ring_thermal": "tab:red", "ring_flicker": "tab:orange", "bias_dac": "tab:blue",
               "reference": "tab:green"}
    total_free = np.zeros_like(f)
    total_loop = np.zeros_like(f)
    band = in_loop(nj, p, sigma)
    for name, src in nj["sources"].items():
        sx = sx_free(src, f, f0)
        lf = 10 * np.log10(sx * (2 * math.pi * f0) ** 2 / 2)
        ll = 10 * np.log10(res[name][1] * (2 * math.pi * f0) ** 2 / 2)
        jit = rms(*band[name]) * 1e12
        if name != "reference":
            ax.semilogx(f, lf, "--", color=colours[name], lw=1)
            total_free += sx
        ax.semilogx(f, ll, "-", color=colours[name], lw=1.4, zorder=3,
                    label="%s: %.2f ps rms in the loop" % (name.replace("_", " "), jit))
        total_loop += res[name][1]
    tot = math.sqrt(sum(rms(*v) ** 2 for v in band.values())) * 1e12
    ax.semilogx(f, 10 * np.log10(total_loop * (2 * math.pi * f0) ** 2 / 2), "-", color="0.55",
                lw=3.5, zorder=1, label="sum in the loop: %.2f ps rms" % tot)
    ax.semilogx(f, 10 * np.log10(total_free * (2 * math.pi * f0) ** 2 / 2), "k--", lw=0.8,
                label="free-running DCO (dashed: by source)")
    ax.axvspan(BAND_LO, BAND_HI, color="0.94", zorder=0)
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-160, -30)
    ax.set_xlabel("offset frequency (Hz); shaded: 10 kHz to 12.5 MHz")
    ax.set_ylabel("L(f) at %.0f MHz (dBc/Hz)" % (f0 / 1e6))
    run = nj.get("run", {})
    ax.set_title("Phase noise by source: ESTIMATES (ISF and .noise, linearised bang-bang loop)",
                 fontsize=8.5)
    ax.text(0.01, 0.02, "run: model/noise_budget.py, corner %s, commit %s, %s\n"
            "loop: KP %g LSB, KI %g LSB, %.1f kHz/LSB; BBPD input %.1f ps rms (%s)\n"
            "left out: %s"
            % (nj["corner"], run.get("commit", "?"), os.path.relpath(run.get("dir", d), ROOT),
               p["kp_lsb"], p["ki_lsb"], p["kdco_hz_per_lsb"] / 1e3, sigma * 1e12, how,
               ", ".join(nj.get("left_out", LEFT_OUT)[:3]) + ", ..."),
            transform=ax.transAxes, fontsize=5.8, va="bottom")
    ax.grid(True, which="both", lw=0.3, color="0.85")
    ax.legend(fontsize=6.5, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)
    say("plot written to %s (BBPD input %.2f ps rms, %s)" % (out, sigma * 1e12, how))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("decks")
    s.add_argument("dir")
    s = sub.add_parser("run")
    s.add_argument("dir")
    s.add_argument("--jobs", type=int, default=1)
    s = sub.add_parser("fit")
    s.add_argument("dir")
    s = sub.add_parser("report")
    s.add_argument("dir")
    s.add_argument("--model-total-ps", type=float, required=True)
    s.add_argument("--params")
    s = sub.add_parser("plot")
    s.add_argument("dir")
    s.add_argument("out")
    s.add_argument("--model-total-ps", type=float)
    s.add_argument("--params")
    a = ap.parse_args()
    if a.cmd == "decks":
        cmd_decks(a.dir)
    elif a.cmd == "run":
        cmd_run(a.dir, a.jobs)
    elif a.cmd == "fit":
        cmd_fit(a.dir)
    elif a.cmd == "report":
        cmd_report(os.path.abspath(a.dir), a.model_total_ps, a.params)
    else:
        cmd_plot(os.path.abspath(a.dir), a.out, a.model_total_ps, a.params)


if __name__ == "__main__":
    main()
