#!/usr/bin/env python3
"""The taps bench of mudlark-phase: tap spacing at the selector output and ring start-up, on one
mismatch sample (rows tap_spacing and tap_start; the architecture, sections 5 and 6).

signoff runs it once for each sample (SIGNOFF_SEED) through benches/taps/run.sh; the header it
gives (SIGNOFF_HEADER) loads the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch,
cap_typ_mismatch, ...) and `.option seed=N`, so every MOS, rppd and cap_cmim instance draws its own
deviations from that seed. Everything below runs in one ngspice process, one deck (taps.sp), so the
whole bench is one draw: "a run is one sample, and keeps its mismatch across alterparam and reset".

The circuit is the analog top as built (spice/mudlark_analog.sp over spice/dco.sp and
spice/divider.sp): bias_gen, dco_dac, dco_core, the eight tap_buf with their tap loads, the
selector and divider (phase_sel, pointer, mod_counter), the real cycle_counter on t0 (counting),
out_buf on t0/t4 with oe high into 1 pF, and the BBPD on fb (reference held low). The bench reads
only nets of that level and the ports of dco_core (p0..p7), so it is the same whether dco_core is
the schematic or the extracted layout.

One run, in the one process, as the product starts (the architecture, section 4), with no initial
condition anywhere:
  start    the supplies ramp from 0 to VDD in T_RAMP; bias_en and fast follow the supply (the
           sequencer's BIAS state); dco_en rises T_BIAS later (its DCO state) and the ring starts
           from rest. Largest step TMAX_RUN: the truncation-error control sets the step once the
           ring runs (its order and swing are judged, not its timing). start_ns.
  search   the DCO to 600 MHz, in MAX_READS slots of SLOT from T_S0 after dco_en: in each slot the
           code is set at its start (the first slot's is this corner's nominal 600 MHz code, held
           from the start) and the ring's frequency read over its last READ on p0 - p4; the run
           pauses at each slot's end and the next code comes from the reads (band by the band
           ratio, fine by the measured or nominal gain), until one reads within F_TOL of 600 MHz;
           after the last slot the best read's code is set. Slots after the search ended keep
           the code. The divider is held in reset meanwhile (as the logic holds it through
           its band search and frequency step) and released at T_REL, 2 ns after the last slot,
           in fractional mode (m, n) = (16, 7).
  measure  from just before the first fb rise after the release (one period N T later), a
           window of N + 9 DCO periods (one whole burst of the selector's hops at least, below)
           with a breakpoint every GRID (a PWL into a
           resistor): about four time points a GRID, 200 a cycle at 600 MHz (kit notes: 200 a
           cycle for timing edges). The spacing figures come from this window.

How the selector is stepped and where edges are timed (tap_spacing). With n = 7 the pointer hops
one tap later on each of the first seven mux cycles after each fb rise, so in every divider
period (16 + 7/8 DCO periods) the selector passes all eight taps in turn, tap s, s+1, ..., s+7 on
eight successive mux_out rising edges, then holds s+7 for the rest of the period (the product's
own fractional operation, every select change made in the pointer's both-low window). Every
rising VDD/2 crossing of mux_out (the selector's output, xan.xdiv.mux_out) in the window is timed
(a cubic through the two time points either side) and assigned to the tap whose select bit s_k
is high at that instant (exactly one must be). Each crossing's phase is taken against the ring's
own time base, the rising zero crossings of the differential tap p0 - p4 (smooth, so they
interpolate to far below 0.1 ps): phase = (t - tp_j) / (tp_(j+1) - tp_j) of the ring cycle it
falls in. Per tap k, ph_k is the mean over all its edges in the window (held and hopping alike;
tap_edge_spread_ps prints the largest spread of one tap's edges); then
    tap_err_k = wrap(ph_k - ph_0 - k/8) * T          (signed: tap k's edge against k*T/8 from
                                                      tap 0's, as the spur bench reads them)
    spacing_k - T/8 = tap_err_(k+1) - tap_err_k      (k = 0..7, tap_err_8 = tap_err_0 = 0)
    spacing_error_ps = max over k of |spacing_k - T/8|
with T the mean ring period over the window (f_mhz = 1/T). The window holds two whole divider
periods from the window's start (each tap is timed through at least one hop; every edge of the window is
used). The selector's own path mismatch (its receiver inverters and
tristate drivers, one set a tap) lies between the ring and mux_out, so it is inside the figure.
For finding a miss's cause the same errors are printed at the ring (p_k - p_(k+4), rising zero
crossings) and at the tap buffers' outputs (t_k, rising VDD/2): spacing_ring_ps and
spacing_tapbuf_ps are those levels' largest |spacing - T/8|.

start_ns (tap_start): the dco bench's criterion (benches/dco/dcobench.py, start_time): from
dco_en's rising VDD/2 crossing until all eight restored taps swing in order, i.e. from some rising
crossing on, the taps' rising crossings follow each other t_k, t_(k+1), ... to the end of the run
over at least four whole periods, every tap swinging below 10 % and above 90 % of VDD between its
own rising crossings, every spacing within 0.5 to 1.5 T/8; the start is the eighth crossing of the
first such cycle.

The fine DAC's DNL under mismatch (the find dco_dac_mismatch): a second deck, the dco bench's
linearity deck (benches/dco/dnl.sp, built by dcobench.dnl_deck: bias_gen + dco_dac, rail held at
the measure run's mean vring, every binary carry and segment boundary), on the same header, so the
DAC there is a mismatch sample drawn from the same seed (its own deck: not the same draw as the
DAC instance of taps.sp). dac_dnl_min_lsb. Only with TAPS_DNL=1 in the environment (`make
taps-dnl`): no row judges it, so the signoff run of the rows leaves it out.

  taps.py bench          the bench (run.sh; signoff's environment): the measurement itself, in
                         $SIGNOFF_DIR
  taps.py measure        the same measurement (the spur bench runs it in a folder of its own)
  taps.py stage read     called by ngspice from the deck's control block at each slot's end

Figures are printed once each as 'name = number'; other lines avoid ' = '. The bench exits
non-zero when a simulation fails, a read is missing, the ring did not start, or the DCO could not
be brought within F_FAIL of 600 MHz.
"""
import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "loop"))
sys.path.insert(0, os.path.join(ROOT, "benches", "dco"))
import benchio  # noqa: E402
from benchio import log, say, die  # noqa: E402
from loop import read_raw, write_values, crossings  # noqa: E402  (raw files, timed crossings)
import dcobench  # noqa: E402  (the start criterion and the DAC's linearity deck)

benchio.NAME = "taps bench"
RUN = os.environ.get("SIGNOFF_DIR", "")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
SELF = os.path.abspath(__file__)

F_TARGET = 600e6
M, NFRAC = 16, 7                 # (m, n): every period passes all eight taps (see above)
N_DIV = M + NFRAC / 8.0
T_RAMP = 20e-9                   # supplies 0 -> VDD; bias_en (and fast) follow the supply: the
                                 # sequencer's BIAS state
T_BIAS = 1e-6                    # the sequencer's BIAS state lasts 25 reference cycles before dco_en
                                 # (the architecture, section 4); from a cold ramp bias_gen delivers
                                 # no current for about 250 ns (build/run/taps/probe/b1.sp, tt)
T_EN = T_RAMP + T_BIAS           # dco_en rises
TMAX_RUN = 200e-12               # largest step outside the window: about 26 points a cycle where
                                 # the ring runs (truncation-error control), about 5000 points for
                                 # the microsecond of bias start-up (at 1 ns, two of five tt samples
                                 # stopped there on a time step too small: failure notes)
# search slots (times after dco_en)
T_S0 = 45e-9                     # the first slot starts (the ring starts in about 15 ns at tt)
SLOT = 24e-9
READ = 10e-9                     # each slot's read: its last 10 ns (six periods); the 14 ns before it
                                 # let the DAC's code step settle (tau 4 / 7.5 / 3.5 ns at tt / slow /
                                 # fast, the dco bench's dac_step_tau_ns)
MAX_READS = 4
F_TOL = 0.005                    # a read within 0.5 % of 600 MHz ends the search (the figures scale
                                 # with T: 0.5 % of them; reads 14 ns after a code step still see the
                                 # DAC step's slow tail, so a tighter search chases it)
F_FAIL = 0.01                    # the window must run within 1 % of 600 MHz
BAND_RATIO = 1.0585              # band step at fine 2048, tt (dco bench range decks, dco3_tt,
                                 # commit 82fffed: 296.7 to 692.7 MHz over 15 steps)
K_NOM = 4.0e-5                   # relative fine gain a LSB near 600 MHz (24 kHz / 600 MHz, README)
FINE_LO, FINE_HI = 200, 3895     # fine codes the search keeps to before it moves a band
# the nominal 600 MHz code of each corner (dco bench, schematic core, commit 82fffed, runs dco3_*)
CODE0 = {"tt": (12, 2695), "slow": (13, 2087), "fast": (11, 2198)}
# divider reset: held through the search (the ring's code steps, a band step above all, come while
# the logic holds the divider; the divider needs at least five tap periods of reset with the taps
# running, and a release 20 ns after dco_en, 5 ns after the ring started, left one sample with no
# select bit high: failure notes), released after the last code change
T_REL = T_EN + T_S0 + MAX_READS * SLOT + 2e-9
GRID = 33e-12                    # breakpoint spacing in the window: steps of about 3, 7, 13, 10 ps
                                 # after each point (ngspice cuts the step to a tenth at a breakpoint)
# the window: from just before the first fb rise after the release (one period N T after it, the
# divider notes) over N + 9 DCO periods, so the first burst lies wholly inside, for a DCO up to 3 %
# below 600 MHz
T_WIN = T_REL + 0.97 * N_DIV / F_TARGET
WIN_LEN = 1.03 * (N_DIV + 9) / F_TARGET
T_END = T_WIN + WIN_LEN

SAVE = (["dco_en", "fb", "xan.xdiv.mux_out", "xan.xdco.vring", "i(vdd)"]
        + ["xan.t%d" % k for k in range(8)] + ["xan.xdco.p%d" % k for k in range(8)]
        + ["xan.xdiv.s%d" % k for k in range(8)])


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


# ----------------------------------------------------------------------------- the deck
def code_alters():
    """Control lines that set the code pins' control sources from the loaded stage answer."""
    return (["alter vcb%d dc = cb%d[0]" % (i, i) for i in range(4)]
            + ["alter vcf%d dc = cf%d[0]" % (i, i) for i in range(12)])


def deck(band, fine):
    inc = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    inc += [os.path.join(ROOT, "spice", f) for f in ("dco.sp", "divider.sp", "mudlark_analog.sp")]
    stage = "shell %s %s stage read" % (sys.executable, SELF)
    L = ["mudlark-phase taps bench: the analog top on one mismatch sample (benches/taps/taps.py)"]
    L += [".include %s" % p for p in inc]
    L += ["* supply: ramped from 0 (no initial condition anywhere; the operating point is all at 0 V)",
          "vdd vdd 0 pwl(0 0 %.6e {vdd})" % T_RAMP,
          "vlo lo 0 0",
          "* DCO enable: the sequencer's DCO state, T_BIAS after the BIAS state (bias_en with the ramp)",
          "ven dco_en 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (T_EN, T_EN + 50e-12),
          "* code pins: the supply times a 0/1 control source (altered in the run's pauses) through a",
          "* 100 ps RC, so no pin sits above the supply during the ramp and a code step takes about",
          "* 220 ps (10-90 %; the core bench stopped on 50 ps band edges, failure notes)"]
    for i, v in enumerate(bits(band, 4)):
        L += ["vcb%d cb%d 0 dc %d" % (i, i, v), "rcb%d cb%d cbf%d 1k" % (i, i, i),
              "ccb%d cbf%d 0 0.1p" % (i, i), "bb%d band%d 0 v=v(vdd)*v(cbf%d)" % (i, i, i)]
    for i, v in enumerate(bits(fine, 12)):
        L += ["vcf%d cf%d 0 dc %d" % (i, i, v), "rcf%d cf%d cff%d 1k" % (i, i, i),
              "ccf%d cff%d 0 0.1p" % (i, i), "bf%d fine%d 0 v=v(vdd)*v(cff%d)" % (i, i, i)]
    t_rel = T_REL
    L += ["* bias_en = fast = vdd; d = 0 (m = 16); n = 7, frac_en, cnt_gate, oe: high (ehi follows vdd)",
          "ehi hi 0 vdd 0 1",
          "* divider reset: released at T_REL, after the search's last code change",
          "vrst div_rst_n 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (t_rel, t_rel + 50e-12),
          "* the analog top: ref low, cnt_clear low",
          "xan lo vdd vdd dco_en band0 band1 band2 band3",
          "+ " + " ".join("fine%d" % i for i in range(12)),
          "+ lo lo lo lo hi hi hi hi div_rst_n hi lo hi early fb",
          "+ " + " ".join("q%d" % i for i in range(10)) + " clk_out vdd 0 mudlark_analog",
          "* out_buf's rated load",
          "cload clk_out 0 1p",
          "* the window's time grid: a breakpoint every GRID (a PWL source into a resistor, nothing else)"]
    n = int(math.ceil(WIN_LEN / GRID)) + 1
    pts = ["%.6e 0" % (T_WIN + k * GRID) for k in range(n)]
    L.append("vgrid gridn 0 pwl(0 0")
    L += ["+ " + " ".join(pts[i:i + 8]) for i in range(0, len(pts), 8)]
    L += ["+ )", "rgrid gridn 0 1k",
          "* rshunt 1 Tohm on every node (as the dco bench's range decks); ngspice's own sparse solver,",
          "* not KLU: with KLU tt sample 15 stopped on a time step too small at 558 ns in the BIAS",
          "* microsecond (ring at rest), the same deck without it ran on (failure notes)",
          ".options rshunt=1e12",
          ".tran 1p %.6e 0 %.3g" % (T_END, TMAX_RUN),
          ".control",
          "set num_threads=1",
          "save " + " ".join(SAVE),
          "stop when time > %.6e" % (T_EN + T_S0 + SLOT),
          "run",
          "set runplot = $curplot",
          "write part.raw",
          stage,
          "load stage.raw",
          "while go[0] > 0.5"]
    L += ["  " + x for x in code_alters()]
    L += ["  let tn = tnext[0]",
          "  set tnext = $&tn",
          "  setplot $runplot",
          "  delete all",
          "  stop when time > $tnext",
          "  resume",
          "  write part.raw",
          "  " + stage,
          "  load stage.raw",
          "end",
          "* the last answer: the code for the window (go = 0); then the run to its end"]
    L += code_alters()
    L += ["setplot $runplot",
          "delete all",
          "resume",
          "write taps.raw",
          "wrdata start.dat v(dco_en) " + " ".join("v(xan.t%d)" % k for k in range(8)),
          "rusage totcputime",
          ".endc",
          ".end"]
    return "\n".join(L) + "\n"


# ----------------------------------------------------------------------------- stage
def state_path():
    return os.path.join(RUN, "state.json")


def load_state():
    with open(state_path()) as fh:
        return json.load(fh)


def save_state(st):
    with open(state_path() + ".tmp", "w") as fh:
        json.dump(st, fh, indent=1)
    os.replace(state_path() + ".tmp", state_path())


def ring_freq(raw, t_a, t_b):
    """Mean frequency of the ring over [t_a, t_b] from the rising zero crossings of p0 - p4."""
    d = raw["v(xan.xdco.p0)"] - raw["v(xan.xdco.p4)"]
    tp = crossings(raw["time"], d, 0.0, True, t_a, t_b)
    if len(tp) < 4:
        return None
    return (len(tp) - 1) / (tp[-1] - tp[0])


def next_code(reads):
    """The next (band, fine) from the reads so far: [(band, fine, f)]."""
    b, c, f = reads[-1]
    err = math.log(F_TARGET / f)
    k = K_NOM
    same = [(cc, ff) for bb, cc, ff in reads[:-1] if bb == b and cc != c]
    if same:
        cc, ff = same[-1]
        k_meas = math.log(f / ff) / (c - cc)
        if 0.2 * K_NOM < k_meas < 5 * K_NOM:
            k = k_meas
    c_new = c + err / k
    if FINE_LO <= c_new <= FINE_HI or (b == 0 and c_new < FINE_LO) or (b == 15 and c_new > FINE_HI):
        return b, int(round(min(max(c_new, 0), 4095)))
    # move the band so that the target falls near mid-code
    db = int(round((err - k * (2048 - c)) / math.log(BAND_RATIO)))
    if db == 0:
        db = 1 if c_new > FINE_HI else -1
    b_new = min(max(b + db, 0), 15)
    c_new = 2048 + (err - (b_new - b) * math.log(BAND_RATIO) - k * (2048 - c)) / K_NOM
    return b_new, int(round(min(max(c_new, FINE_LO), FINE_HI)))


def code_values(band, fine):
    vals = {}
    for i, v in enumerate(bits(band, 4)):
        vals["cb%d" % i] = float(v)
    for i, v in enumerate(bits(fine, 12)):
        vals["cf%d" % i] = float(v)
    return vals


def stage_read():
    """At the end of search slot i: read the slot, then the next slot's code (go = 1) or the
    window's code (go = 0)."""
    st = load_state()
    i = len(st["reads"])
    raw = read_raw(os.path.join(RUN, "part.raw"))
    t_slot = T_EN + T_S0 + i * SLOT
    t_end = raw["time"][-1]
    if t_end < t_slot + SLOT - 0.5 * TMAX_RUN:
        raise RuntimeError("the run stopped at %.3f ns, short of slot %d's end (%.3f ns): a failed "
                           "time step" % (t_end * 1e9, i, (t_slot + SLOT) * 1e9))
    f = ring_freq(raw, t_slot + SLOT - READ, t_slot + SLOT)
    st["reads"].append((st["band"], st["fine"], f if f else float("nan")))
    done = (f is None or abs(f / F_TARGET - 1) <= F_TOL or i + 1 >= MAX_READS)
    if f is None:
        st["search_note"] = "slot %d: the ring did not run" % i
    if done:
        good = [r for r in st["reads"] if math.isfinite(r[2])]
        if good:
            best = min(good, key=lambda r: abs(r[2] / F_TARGET - 1))
            st["band"], st["fine"] = best[0], best[1]
        st["search_done"] = True
    else:
        st["band"], st["fine"] = next_code(st["reads"])
    save_state(st)
    vals = code_values(st["band"], st["fine"])
    vals.update({"go": 0.0 if done else 1.0, "tnext": t_slot + 2 * SLOT})
    write_values(os.path.join(RUN, "stage.raw"), vals)


# ----------------------------------------------------------------------------- figures
def wrap(x):
    """x in cycles, wrapped into [-0.5, 0.5)."""
    return (x + 0.5) % 1.0 - 0.5


def phases(tp, times):
    """Phase in cycles (0..1) of each time against the ring's time base tp (rising crossings)."""
    j = np.searchsorted(tp, times, side="right") - 1
    ok = (j >= 0) & (j < len(tp) - 1)
    j = np.clip(j, 0, len(tp) - 2)
    ph = (times - tp[j]) / (tp[j + 1] - tp[j])
    return ph, ok


def errors_from_edges(tp, per_tap, period):
    """per_tap: list of 8 arrays of edge times. Signed errors e_k (s) against k*T/8 from tap 0,
    and each tap's spread (s)."""
    mean_ph, spread = [], []
    for e in per_tap:
        ph, ok = phases(tp, np.asarray(e))
        ph = ph[ok]
        if len(ph) == 0:
            return None, None
        d = wrap(ph - ph[0])
        mean_ph.append((ph[0] + d.mean()) % 1.0)
        spread.append(float(np.ptp(d)) * period)
    errs = [wrap(mean_ph[k] - mean_ph[0] - k / 8.0) * period for k in range(8)]
    return errs, spread


def spacing_max(errs):
    return max(abs(errs[(k + 1) % 8] - errs[k]) for k in range(8))


def measure_figures():
    raw = read_raw(os.path.join(RUN, "taps.raw"))
    t = raw["time"]
    if t[-1] < T_END - 0.5 * TMAX_RUN:
        die("the run stopped at %.3f ns, short of its end (%.3f ns)" % (t[-1] * 1e9, T_END * 1e9))
    half = VDD / 2
    d = raw["v(xan.xdco.p0)"] - raw["v(xan.xdco.p4)"]
    tp = crossings(t, d, 0.0, True, T_WIN - 3e-9)
    mux = crossings(t, raw["v(xan.xdiv.mux_out)"], half, True, T_WIN, T_END)
    if len(tp) < 4 or len(mux) < 8:
        die("the window holds %d ring cycles and %d mux edges" % (len(tp), len(mux)))
    if tp[-1] < mux[-1]:
        mux = mux[mux < tp[-1]]
    period = (tp[-1] - tp[0]) / (len(tp) - 1)
    # the tap each mux edge passes: the select bit that is high at its crossing
    sel = np.array([np.interp(mux, t, raw["v(xan.xdiv.s%d)" % k]) for k in range(8)])
    high = sel > half
    if not np.all(high.sum(axis=0) == 1):
        bad = int(np.sum(high.sum(axis=0) != 1))
        die("the window has %d mux edges with no single select bit high" % bad)
    tap = high.argmax(axis=0)
    per_tap = [mux[tap == k] for k in range(8)]
    if any(len(e) < 1 for e in per_tap):
        die("a tap was not passed in the window (edges a tap: %s)" % [len(e) for e in per_tap])
    hops = [i for i in range(len(tap) - 1) if tap[i + 1] == (tap[i] + 1) % 8]
    if len(set(int(tap[i]) for i in hops)) < 7:
        die("the window holds %d of the eight hops k -> k+1, not a whole burst" % len(set(tap[hops])))
    errs, spread = errors_from_edges(tp, per_tap, period)
    # the direct spacing of successive edges where the selector hops: t(k+1) - t(k) - 9T/8
    hop_err = [(mux[i + 1] - mux[i]) - 9.0 * period / 8.0 for i in hops]
    # the same errors at the ring (p_k - p_(k+4)) and at the tap buffers (t_k)
    ring_edges = [crossings(t, raw["v(xan.xdco.p%d)" % k] - raw["v(xan.xdco.p%d)" % ((k + 4) % 8)],
                            0.0, True, T_WIN, tp[-1]) for k in range(8)]
    buf_edges = [crossings(t, raw["v(xan.t%d)" % k], half, True, T_WIN, tp[-1]) for k in range(8)]
    ring_errs, _ = errors_from_edges(tp, ring_edges, period)
    buf_errs, _ = errors_from_edges(tp, buf_edges, period)
    m = (t >= tp[0]) & (t <= tp[-1])
    vr = float(np.trapezoid(raw["v(xan.xdco.vring)"][m], t[m]) / (t[m][-1] - t[m][0]))
    # supply current over the window's whole ring cycles (the analog top, 1 pF load included)
    ivdd = float(np.trapezoid(-raw["i(vdd)"][m], t[m]) / (t[m][-1] - t[m][0]))
    return dict(errs=errs, spread=spread, hop_err=hop_err, ring_errs=ring_errs, buf_errs=buf_errs,
                period=period, vring=vr, ivdd=ivdd, edges=len(mux), hops=len(hops),
                t_a=float(mux[0]), t_end=float(mux[-1]))


def dnl_figures(vr):
    """The DAC's linearity deck on this sample (the dco bench's deck and its figure names). Where
    its sweep does not converge on a sample (tt sample 6: the jump from code 0 to 4095, all
    steppings failed), it runs once more with rshunt 1 Tohm on every node (1 pA at 1 V against a
    52 nA LSB), said on the output; a second failure stops the bench."""
    name = dcobench.dnl_deck(vr)
    path = os.path.join(RUN, name + ".sp")
    with open(os.path.join(RUN, name + ".log"), "w") as fh:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=RUN, stdout=fh, stderr=subprocess.STDOUT)
    if r.returncode != 0 or "simulation(s) aborted" in open(os.path.join(RUN, name + ".log"),
                                                              errors="replace").read():
        text = open(path).read().replace("\n.control\n", "\n.options rshunt=1e12\n.control\n", 1)
        if ".options rshunt=1e12" not in text:
            die("the DAC's linearity deck has no control block to put rshunt before")
        shutil.copy(os.path.join(RUN, name + ".log"), os.path.join(RUN, name + "_first.log"))
        with open(path, "w") as fh:
            fh.write(text)
        say("the DAC's linearity deck did not converge; run again with rshunt 1 Tohm (%s_first.log)" % name)
        with open(os.path.join(RUN, name + ".log"), "w") as fh:
            r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=RUN, stdout=fh, stderr=subprocess.STDOUT)
    if r.returncode != 0 or "simulation(s) aborted" in open(os.path.join(RUN, name + ".log"),
                                                              errors="replace").read():
        die("the DAC's linearity deck failed (exit %d); see %s.log" % (r.returncode, name))
    keys = dcobench.DNL_FIGURES + ("dac_dnl_points_missed", "dac_dnl_min_lsb")
    text = open(os.path.join(RUN, name + ".log"), errors="replace").read()
    vals = {}
    for key in keys:
        found = [ln.split("=", 1)[1].strip() for ln in text.splitlines()
                 if ln.split("=", 1)[0].strip() == key and "=" in ln]
        try:
            vals[key] = float(found[-1])
        except (IndexError, ValueError):
            die("the DAC's linearity deck printed no number for %s" % key)
    if vals["dac_dnl_points_missed"] != 0:
        die("the DAC's linearity deck: %d sweep points did not carry the code asked for"
            % vals["dac_dnl_points_missed"])
    if vals["dac_dnl_points"] != 2 + 2 * len(dcobench.dnl_transitions()):
        die("the DAC's linearity deck: %d sweep points" % vals["dac_dnl_points"])
    return vals


def measure():
    if not RUN:
        die("SIGNOFF_DIR is not set")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if key not in os.environ:
            die("%s is not set" % key)
    band, fine = CODE0.get(CORNER, CODE0["tt"])
    with open(os.path.join(RUN, "taps.sp"), "w") as fh:
        fh.write(deck(band, fine))
    save_state({"reads": [], "band": band, "fine": fine})
    log("corner %s, seed %s: taps.sp" % (CORNER, os.environ.get("SIGNOFF_SEED", "none")))
    cpu0 = benchio.child_cpu()
    with open(os.path.join(RUN, "taps.log"), "w") as fh:
        r = subprocess.run(["ngspice", "-b", "taps.sp"], cwd=RUN, stdout=fh, stderr=subprocess.STDOUT)
    cpu_main = benchio.child_cpu() - cpu0
    st = load_state()
    if st.get("error"):
        die(st["error"] + "; see taps.log")
    if r.returncode != 0 or not st.get("search_done"):
        die("taps.sp failed (exit %d, search %s); see taps.log"
            % (r.returncode, "ended" if st.get("search_done") else "not ended"))
    for i, (b, c, f) in enumerate(st["reads"]):
        say("search slot %d: band %d fine %d, %.3f MHz" % (i, b, c, f / 1e6))
    if st.get("search_note"):
        say("search: " + st["search_note"])
    ts = dcobench.start_time("start")
    mf = measure_figures()
    f = 1.0 / mf["period"]
    say("window: band %d fine %d, mux edges %.2f to %.2f ns, %d edges, %d hops; ngspice CPU %.0f s"
        % (st["band"], st["fine"], mf["t_a"] * 1e9, mf["t_end"] * 1e9, mf["edges"], mf["hops"], cpu_main))
    # The DAC's linearity deck under the sample's mismatch is the find dco_dac_mismatch's run, not
    # a row's: it runs only with TAPS_DNL=1 (make taps-dnl), which keeps CI's taps bench to the
    # rows' own run (1-4 CPU-minutes less a sample, and no run of a deck that no row judges).
    dnl = None
    cpu_dnl = 0.0
    if os.environ.get("TAPS_DNL") == "1":
        cpu1 = benchio.child_cpu()
        dnl = dnl_figures(mf["vring"])
        cpu_dnl = benchio.child_cpu() - cpu1
    out = [("band", st["band"]), ("fine", st["fine"]), ("f_mhz", f / 1e6),
           ("vring_v", mf["vring"]), ("ivdd_ma", mf["ivdd"] * 1e3), ("search_reads", len(st["reads"]))]
    out += [("tap_err%d_ps" % k, e * 1e12) for k, e in enumerate(mf["errs"])]
    out += [("ring_err%d_ps" % k, e * 1e12) for k, e in enumerate(mf["ring_errs"])]
    out += [("tapbuf_err%d_ps" % k, e * 1e12) for k, e in enumerate(mf["buf_errs"])]
    out += [("spacing_ring_ps", spacing_max(mf["ring_errs"]) * 1e12),
            ("spacing_tapbuf_ps", spacing_max(mf["buf_errs"]) * 1e12),
            ("hop_spacing_error_ps", max(abs(x) for x in mf["hop_err"]) * 1e12),
            ("tap_edge_spread_ps", max(mf["spread"]) * 1e12)]
    if dnl is not None:
        out += [(k, dnl[k]) for k in dcobench.DNL_FIGURES]
    out += [("cpu_main_s", cpu_main), ("cpu_dnl_s", cpu_dnl)]
    if ts is not None:
        out.append(("start_ns", ts * 1e9))
    out += [("spacing_error_ps", spacing_max(mf["errs"]) * 1e12)]
    if dnl is not None:
        out += [("dac_dnl_min_lsb", dnl["dac_dnl_min_lsb"])]
    for k, v in out:
        print("%s = %.6g" % (k, v), flush=True)
    if ts is None:
        die("the ring was not running in order by the end of the run (%.0f ns after dco_en)"
            % ((T_END - T_EN) * 1e9))
    if abs(f / F_TARGET - 1) > F_FAIL:
        die("the window ran at %.3f MHz, more than %.0f %% from 600 MHz" % (f / 1e6, F_FAIL * 100))


def stage(kind):
    """A stage never leaves the deck's loop running on an old answer: stage.raw is removed first,
    and any failure writes the loop's end (go = 0) with the error in the state."""
    path = os.path.join(RUN, "stage.raw")
    if os.path.exists(path):
        os.remove(path)
    try:
        {"read": stage_read}[kind]()
    except BaseException as exc:  # noqa: BLE001  (die's SystemExit too: the bench reports it)
        st = load_state() if os.path.exists(state_path()) else {}
        st["error"] = "stage %s: %s: %s" % (kind, type(exc).__name__, exc)
        save_state(st)
        vals = code_values(*CODE0.get(CORNER, CODE0["tt"]))
        vals.update({"go": 0.0, "tnext": 0.0})
        write_values(path, vals)
        raise


if __name__ == "__main__":
    if sys.argv[1:2] in (["bench"], ["measure"]):
        measure()
    elif sys.argv[1:2] == ["stage"]:
        stage(sys.argv[2])
    else:
        die("usage: taps.py bench | measure | stage read")
