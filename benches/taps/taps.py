#!/usr/bin/env python3
"""The taps bench of mudlark-phase: tap spacing at the selector output and ring start-up on one
mismatch sample, then the fractional spur from that sample's tap errors (rows tap_spacing,
tap_start and spur; the architecture, sections 5 and 6; the design review, R28 and R29).

signoff runs it once for each sample (SIGNOFF_SEED) through benches/taps/run.sh; the header it
gives (SIGNOFF_HEADER) loads the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch,
cap_typ_mismatch, ...) and `.option seed=N`, so every MOS, rppd and cap_cmim instance draws its own
deviations from that seed; a second run of the sample (below) carries the same header, netlist
and circuit, so it is the same draw.

The circuit is the analog top as built (spice/mudlark_analog.sp over spice/dco.sp and
spice/divider.sp): bias_gen, dco_dac, dco_core, the eight tap_buf with their tap loads, the
selector and divider (phase_sel, pointer, mod_counter), the real cycle_counter on t0 (counting),
out_buf on t0/t4 with oe high into 1 pF, and the BBPD on fb (reference held low). The bench reads
only nets of that level and the ports of dco_core (p0..p7), so it is the same whether dco_core is
the schematic or the extracted layout.

One run, in one ngspice process (taps.sp), from an operating point, as the product stands at the
end of its BIAS state (the architecture, section 4): supply at VDD, bias_en and fast high
(bias_gen and dco_dac's reference and filtered gate lines settled), the nominal 600 MHz code on
its pins, dco_en low (dco_dac's output stage off and vring pulled to vss: the ring at rest), the
divider held in reset. No initial condition anywhere.
  start    dco_en rises at T_EN and the ring starts from rest (start_ns).
  search   the code for 600 MHz on this sample from a short read of the running ring: the run
           pauses at the end of the read (READ, ending READ_ENDS after T_EN), the read's
           frequency on p0 - p4 is forecast to the window by the ring's measured drift (DRIFT1),
           and a forecast more than F_TOL off 600 MHz moves the fine code by the nominal gain
           (a band where the code would leave FINE_LO..FINE_HI). The divider's reset is released
           at T_REL, before the read, in fractional mode (m, n) = (16, 7); it runs through the
           code step. Largest step TMAX_RUN (with trtol 30 it sets the step once the ring runs).
  measure  a window about the divider's first fb rise with a breakpoint every GRID (a PWL into a
           resistor): about four time points a GRID, 200 a cycle at 600 MHz (kit notes: 200 a
           cycle for timing edges). The spacing figures come from this window.
Where the window runs more than F_FAIL off 600 MHz, the run is made once more from the operating
point with the code moved by the window's own error (runs = 2); the figures are the second
run's. Where the code is already at the end of its range (band 15 fine 4095 with the window under
600 MHz), no code reaches 600 MHz on the sample: the bench stops and says so, with the window's
frequency and the ring's start.

How the selector is stepped and where edges are timed (tap_spacing). With n = 7 the pointer hops
one tap later on each of the first seven mux cycles after each fb rise, so in every divider
period (16 + 7/8 DCO periods) the selector passes all eight taps in turn, tap s, s+1, ..., s+7 on
eight successive mux_out rising edges, then holds s+7 for the rest of the period (the product's
own fractional operation, every select change made in the pointer's both-low window). The window
(T_WIN, T_END below) holds one whole burst about the first fb rise after the release, with a ring
crossing either side of each tap's edge. Every rising VDD/2 crossing of mux_out (the
selector's output, xan.xdiv.mux_out) in the window is timed (a cubic through the two time points
either side) and assigned to the tap whose select bit s_k is high at that instant (exactly one
must be). Each crossing's phase is taken against the ring's own time base, the rising zero
crossings of the differential tap p0 - p4 (smooth, so they interpolate to far below 0.1 ps):
phase = (t - tp_j) / (tp_(j+1) - tp_j) of the ring cycle it falls in. Per tap k, ph_k is the
mean over all its edges in the window (held and hopping alike; tap_edge_spread_ps prints the
largest spread of one tap's edges); then
    tap_err_k = wrap(ph_k - ph_0 - k/8) * T          (signed: tap k's edge against k*T/8 from
                                                      tap 0's, as the spur part reads them)
    spacing_k - T/8 = tap_err_(k+1) - tap_err_k      (k = 0..7, tap_err_8 = tap_err_0 = 0)
    spacing_error_ps = max over k of |spacing_k - T/8|
with T the mean ring period over the window (f_mhz = 1/T). The selector's own path mismatch lies
between the ring and mux_out, so it is inside the figure. For finding a miss's cause the same
errors are printed at the ring (p_k - p_(k+4), rising zero crossings) and at the tap buffers'
outputs (t_k, rising VDD/2): spacing_ring_ps and spacing_tapbuf_ps are those levels' largest
|spacing - T/8|.

start_ns (tap_start): the dco bench's criterion (benches/dco/dcobench.py, start_time) on the
run: from dco_en's rising VDD/2 crossing until all eight restored taps swing in order,
i.e. from some rising crossing on, the taps' rising crossings follow each other t_k, t_(k+1), ...
to the end of the run over at least four whole periods, every tap swinging below 10 % and above
90 % of VDD between its own rising crossings, every spacing within 0.5 to 1.5 T/8; the start is
the eighth crossing of the first such cycle.

The spur (row spur, figure spur_worst_dbc): the eight tap errors go into tap_errors.txt in the
run folder, and benches/taps/spur.py runs the real-number model on them (m = 23, n = 1...7, the
model's budgeted noise on with fixed seeds, the noiseless figure beside it; that file's
docstring says how), in the same run folder.

The fine DAC's DNL under mismatch (the find dco_dac_mismatch): a second deck, the dco bench's
linearity deck (benches/dco/dnl.sp, built by dcobench.dnl_deck: bias_gen + dco_dac, rail held at
the window's mean vring, every binary carry and segment boundary), on the same header, so the
DAC there is a mismatch sample drawn from the same seed (its own deck: not the same draw as the
DAC instance of taps.sp). dac_dnl_min_lsb. Only with TAPS_DNL=1 in the environment (`make
taps-dnl`): no row judges it, so the signoff run of the rows leaves it out.

  taps.py bench          the bench (run.sh; signoff's environment), in $SIGNOFF_DIR
  taps.py stage          called by ngspice from the deck's control block at the read's end

Figures are printed once each as 'name = number'; other lines avoid ' = '. The bench exits
non-zero when a simulation fails, a read is missing, the ring did not start, the DCO could not
be brought within F_FAIL of 600 MHz, or the spur part fails.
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
sys.path.insert(0, HERE)
import benchio  # noqa: E402
from benchio import log, say, die  # noqa: E402
from loop import read_raw, write_values, crossings  # noqa: E402  (raw files, timed crossings)
import dcobench  # noqa: E402  (the start criterion and the DAC's linearity deck)
import spur  # noqa: E402  (the spur part)

benchio.NAME = "taps bench"
RUN = os.environ.get("SIGNOFF_DIR", "")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
SELF = os.path.abspath(__file__)

F_TARGET = 600e6
T0 = 1.0 / F_TARGET
M, NFRAC = 16, 7                 # (m, n): every period passes all eight taps (see above)
N_DIV = M + NFRAC / 8.0
T_EN = 1e-9                      # dco_en rises, after the operating point
TMAX_RUN = 64e-12                # largest step outside the window: 26 points a cycle at 600 MHz (kit
                                 # notes: 50 a cycle for a frequency; here only the search's reads,
                                 # which steer the code to within F_TOL, and the run-up to the
                                 # window); with trtol 30 this bound sets the step once the ring runs
                                 # (at the default trtol, 7, the step was about 34 ps and the run-up
                                 # took 1.5 times the points: build/run/taps/opx, r1 against r2)
# the search: one read of the running ring at a fixed time (the run's pause), whose forecast for
# the window is its mean frequency moved by the ring's drift to the window; a forecast off 600 MHz
# by more than F_TOL moves the code by the nominal gain at the read's end. The ring drifts down
# after a start from rest, fast at first (the off band loads' plates charge, the design review,
# R22): at one code, 607.12 MHz 22-32 ns after dco_en and 600.98 MHz over the window's 53-73 ns
# (tt sample 4 at band 14, fine 1307, build/run/mend/taps_s4 at commit c1396c3; -2.2 % on the cells
# of commit c56f8a5, whose DAC ran high after a start): DRIFT1. Where the window still runs more than
# F_FAIL off 600 MHz, the run is made once more from the operating point with the code moved by
# the window's own error.
READ = 10e-9                     # the read: six periods, in the start's ringing's tail
READ_ENDS = (T_EN + 32e-9,)
DRIFT1 = -0.011
F_TOL = 0.005                    # the figures scale with T: 0.5 % of them
F_FAIL = 0.01                    # the window must run within 1 % of 600 MHz
BAND_RATIO = 1.045               # band step at fine 2048 between bands 14 and 15, tt (the model
                                 # bench's ring decks on the extracted core: 561.9 and 587.4 MHz, run
                                 # build/run/base/model_tt at commit c56f8a5)
K_NOM = 4.0e-5                   # relative fine gain a LSB near 600 MHz (24 kHz / 600 MHz, the same
                                 # ring decks: band 15, fine 2048 to 4095)
FINE_LO, FINE_HI = 200, 3895     # fine codes the search keeps to before it moves a band
# the nominal 600 MHz code (the sampled rows run at the typical corner alone): the dco bench's
# settled tt curve on the extracted core (band 14: 572.18 MHz at fine 0, 624.53 at fine 2048;
# build/run/mend/dco_tt at commit 0224d5d), where 600 MHz lies at fine 1112 of band 14. The present
# dco_dac starts near its settled current, so the window runs near that curve; the read moves the
# code from CODE0 by each sample's own error
CODE0 = (14, 1112)
# the divider's reset is released at T_REL, once the taps have run for over five tap periods (a
# release 5 ns after the ring started left one sample with no select bit high: failure notes); the
# divider runs through the search (a code step moves only the ring's speed)
T_REL = T_EN + 24e-9
# the window: about fb's first rise after the release, one divider period N T after it (the
# restart is a period boundary: the divider bench's first_edge_error_tdco, 0.54-0.68 periods, and
# fb's own delay), within FB_SLACK periods either way (-0.67 to +0.54 periods over the 16 tt
# samples with the read's code step in between, build/run/taps/t16 at commit 9484b7a). After a fb
# rise the selector holds its tap two mux cycles more (its last held edge 1.82-1.84 periods after
# the rise) and then hops through the other seven on the next seven mux edges, one mux period, 9T/8,
# apart (the seventh 9.68-9.75 periods after it; the same run). The window runs from one period
# before the held tap's last edge, for the earliest rise, to 1.1 periods after the seventh hop, for
# the latest, so each tap has an edge inside with a ring crossing either side (a hop edge can fall
# just after a crossing of p0 - p4, so the next one is a whole period on: tt sample 8 lost its last
# hop's bracket by 0.03 ns in a window 0.6 periods shorter, the same run).
FB_SLACK = 0.8
T_FB1 = T_REL + N_DIV * T0
T_WIN = T_FB1 + (1.82 - 1.0 - FB_SLACK) * T0
T_END = T_FB1 + (9.75 + 1.1 + FB_SLACK) * T0
WIN_LEN = T_END - T_WIN
WIN_GUARD = 0.1e-9               # crossings are timed from this long after the grid starts
GRID = 33e-12                    # breakpoint spacing in the window: steps of about 3, 7, 13, 10 ps
                                 # after each point (ngspice cuts the step to a tenth at a breakpoint)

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
    stage = "shell %s %s stage" % (sys.executable, SELF)
    L = ["mudlark-phase taps bench: the analog top on one mismatch sample (benches/taps/taps.py)"]
    L += [".include %s" % p for p in inc]
    L += ["* supply at VDD from the operating point (no initial condition anywhere)",
          "vdd vdd 0 {vdd}",
          "vlo lo 0 0",
          "* DCO enable: low in the operating point (the ring at rest), rising at T_EN",
          "ven dco_en 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (T_EN, T_EN + 50e-12),
          "* code pins: the supply times a 0/1 control source (altered in the run's pauses) through",
          "* a 100 ps RC, so a code step takes about 220 ps (10-90 %; the core bench stopped on 50 ps",
          "* band edges, failure notes)"]
    for i, v in enumerate(bits(band, 4)):
        L += ["vcb%d cb%d 0 dc %d" % (i, i, v), "rcb%d cb%d cbf%d 1k" % (i, i, i),
              "ccb%d cbf%d 0 0.1p" % (i, i), "bb%d band%d 0 v=v(vdd)*v(cbf%d)" % (i, i, i)]
    for i, v in enumerate(bits(fine, 12)):
        L += ["vcf%d cf%d 0 dc %d" % (i, i, v), "rcf%d cf%d cff%d 1k" % (i, i, i),
              "ccf%d cff%d 0 0.1p" % (i, i), "bf%d fine%d 0 v=v(vdd)*v(cff%d)" % (i, i, i)]
    L += ["* the divider's reset, released at T_REL",
          "vrst div_rst_n 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (T_REL, T_REL + 50e-12),
          "* bias_en = fast = vdd (the end of the BIAS state); d = 0 (m = 16); n = 7, frac_en,",
          "* cnt_gate, oe: high",
          "ehi hi 0 vdd 0 1",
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
          "* rshunt 100 Mohm on every node, as the loop bench's runs of the same analog top: with 1 Tohm",
          "* the operating point of the whole top (ring at rest, divider in reset) failed in gmin and",
          "* source stepping and in the transient operating point (the off band loads' switch nodes",
          "* have no other DC path; failure notes); 10 nA at 1 V against a ring current of about 1 mA.",
          "* KLU: 110 against 155 ms a time point with ngspice's own sparse solver (failure notes; the",
          "* time-step stops that KLU met were in the supply ramp's microsecond, which the operating",
          "* point removed). trtol 30 with the largest step TMAX_RUN: the step is TMAX_RUN where the",
          "* ring runs, the grid's in the window",
          ".options rshunt=1e8 klu trtol=30",
          ".tran 1p %.6e 0 %.3g" % (T_END, TMAX_RUN),
          ".control",
          "set num_threads=1",
          "save " + " ".join(SAVE),
          "stop when time > %.6e" % READ_ENDS[0],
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
          "* the last answer's code for the rest of the run, to its end",
          ]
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


def ring_read(raw, t_a, t_b):
    """A read of the ring over [t_a, t_b]: (mean frequency, forecast for the window), or (None,
    None) where the ring does not run."""
    d = raw["v(xan.xdco.p0)"] - raw["v(xan.xdco.p4)"]
    tp = crossings(raw["time"], d, 0.0, True, t_a, t_b)
    if len(tp) < 4:
        return None, None
    f_mean = (len(tp) - 1) / (tp[-1] - tp[0])
    return f_mean, f_mean * (1 + DRIFT1)


def next_code(b, c, f):
    """The code that moves a forecast f at code (b, c) to 600 MHz."""
    err = math.log(F_TARGET / f)
    c_new = c + err / K_NOM
    if FINE_LO <= c_new <= FINE_HI or (b == 0 and c_new < FINE_LO) or (b == 15 and c_new > FINE_HI):
        return b, int(round(min(max(c_new, 0), 4095)))
    # move the band so that the target falls near mid-code
    db = int(round((err - K_NOM * (2048 - c)) / math.log(BAND_RATIO)))
    if db == 0:
        db = 1 if c_new > FINE_HI else -1
    b_new = min(max(b + db, 0), 15)
    c_new = 2048 + (err - (b_new - b) * math.log(BAND_RATIO) - K_NOM * (2048 - c)) / K_NOM
    return b_new, int(round(min(max(c_new, FINE_LO), FINE_HI)))


def code_at_end(band, fine, f):
    """True where no code moves a window at f nearer 600 MHz: band 15 fine 4095 under it, band 0
    fine 0 over it."""
    return (f < F_TARGET and (band, fine) == (15, 4095)) or (f > F_TARGET and (band, fine) == (0, 0))


def code_values(band, fine):
    vals = {}
    for i, v in enumerate(bits(band, 4)):
        vals["cb%d" % i] = float(v)
    for i, v in enumerate(bits(fine, 12)):
        vals["cf%d" % i] = float(v)
    return vals


def stage_read():
    """At the end of read i: the read and its forecast, the code for the run on (moved where the
    forecast is off by more than F_TOL), and the next pause (go = 0 after the last read: the deck
    then runs to its end)."""
    st = load_state()
    i = len(st["reads"])
    raw = read_raw(os.path.join(RUN, "part.raw"))
    t_end = raw["time"][-1]
    if t_end < READ_ENDS[i] - 0.5 * TMAX_RUN:
        raise RuntimeError("the run stopped at %.3f ns, short of read %d's end (%.3f ns): a failed "
                           "time step" % (t_end * 1e9, i, READ_ENDS[i] * 1e9))
    f, f_ahead = ring_read(raw, READ_ENDS[i] - READ, READ_ENDS[i])
    if f is None:
        raise RuntimeError("read %d: the ring does not run" % i)
    st["reads"].append((st["band"], st["fine"], f, f_ahead))
    if st["correct"] and abs(f_ahead / F_TARGET - 1) > F_TOL:
        st["band"], st["fine"] = next_code(st["band"], st["fine"], f_ahead)
    last = i + 1 >= len(READ_ENDS)
    st["search_done"] = last
    save_state(st)
    vals = code_values(st["band"], st["fine"])
    vals.update({"go": 0.0 if last else 1.0, "tnext": READ_ENDS[min(i + 1, len(READ_ENDS) - 1)]})
    write_values(os.path.join(RUN, "stage.raw"), vals)


def stage():
    """A stage never leaves the deck's loop running on an old answer: stage.raw is removed first,
    and any failure writes the loop's end (go = 0) with the error in the state."""
    path = os.path.join(RUN, "stage.raw")
    if os.path.exists(path):
        os.remove(path)
    try:
        stage_read()
    except BaseException as exc:  # noqa: BLE001  (die's SystemExit too: the bench reports it)
        st = load_state() if os.path.exists(state_path()) else {}
        st["error"] = "stage: %s: %s" % (type(exc).__name__, exc)
        save_state(st)
        vals = code_values(*CODE0)
        vals.update({"go": 0.0, "tnext": 0.0})
        write_values(path, vals)
        raise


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
    # every crossing from the grid's own points: WIN_GUARD after the grid starts, so that the cubic
    # through the two points either side of a crossing never takes a point of the coarse run-up
    # (an edge 0.12 ns into the window, timed against a ring crossing from before it, read 28 ps
    # off its tap's other edges: failure notes)
    t_a = T_WIN + WIN_GUARD
    d = raw["v(xan.xdco.p0)"] - raw["v(xan.xdco.p4)"]
    tp = crossings(t, d, 0.0, True, t_a)
    mux = crossings(t, raw["v(xan.xdiv.mux_out)"], half, True, t_a, T_END)
    if len(tp) < 4:
        die("the window holds %d ring cycles" % len(tp))
    period = (tp[-1] - tp[0]) / (len(tp) - 1)
    if abs(1.0 / (period * F_TARGET) - 1) > F_FAIL:
        # off 600 MHz: the burst need not lie in the window, so no tap is judged here
        return dict(period=period, off=True)
    if len(mux) < 8:
        die("the window holds %d ring cycles and %d mux edges" % (len(tp), len(mux)))
    if tp[-1] < mux[-1]:
        mux = mux[mux < tp[-1]]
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
                            0.0, True, t_a, tp[-1]) for k in range(8)]
    buf_edges = [crossings(t, raw["v(xan.t%d)" % k], half, True, t_a, tp[-1]) for k in range(8)]
    ring_errs, _ = errors_from_edges(tp, ring_edges, period)
    buf_errs, _ = errors_from_edges(tp, buf_edges, period)
    m = (t >= tp[0]) & (t <= tp[-1])
    vr = float(np.trapezoid(raw["v(xan.xdco.vring)"][m], t[m]) / (t[m][-1] - t[m][0]))
    # supply current over the window's whole ring cycles (the analog top, 1 pF load included)
    ivdd = float(np.trapezoid(-raw["i(vdd)"][m], t[m]) / (t[m][-1] - t[m][0]))
    return dict(off=False, errs=errs, spread=spread, hop_err=hop_err, ring_errs=ring_errs, buf_errs=buf_errs,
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


def run_once(band, fine, correct):
    """taps.sp from the operating point at (band, fine); correct: the read may move the code.
    Returns the stage's last state and the run's CPU seconds."""
    with open(os.path.join(RUN, "taps.sp"), "w") as fh:
        fh.write(deck(band, fine))
    save_state({"reads": [], "band": band, "fine": fine, "correct": correct})
    cpu0 = benchio.child_cpu()
    with open(os.path.join(RUN, "taps.log"), "w") as fh:
        r = subprocess.run(["ngspice", "-b", "taps.sp"], cwd=RUN, stdout=fh, stderr=subprocess.STDOUT)
    cpu = benchio.child_cpu() - cpu0
    st = load_state()
    if st.get("error"):
        die(st["error"] + "; see taps.log")
    if r.returncode != 0 or not st.get("search_done"):
        die("taps.sp failed (exit %d, search %s); see taps.log"
            % (r.returncode, "ended" if st.get("search_done") else "not ended"))
    for i, (b, c, f, fa) in enumerate(st["reads"]):
        say("read %d: band %d fine %d, %.3f MHz, forecast for the window %.3f MHz%s"
            % (i, b, c, f / 1e6, fa / 1e6, "" if correct else " (the code kept)"))
    return st, cpu


def measure():
    if not RUN:
        die("SIGNOFF_DIR is not set")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if key not in os.environ:
            die("%s is not set" % key)
    log("corner %s, seed %s: taps.sp" % (CORNER, os.environ.get("SIGNOFF_SEED", "none")))
    st, cpu_main = run_once(CODE0[0], CODE0[1], True)
    mf = measure_figures()
    f = 1.0 / mf["period"]
    runs = 1
    if mf["off"] and not code_at_end(st["band"], st["fine"], f):
        # once more from the operating point, the code moved by the window's own error
        band, fine = next_code(st["band"], st["fine"], f)
        say("window at %.3f MHz (band %d fine %d), more than %.0f %% from 600 MHz: run again at band %d "
            "fine %d" % (f / 1e6, st["band"], st["fine"], F_FAIL * 100, band, fine))
        for name in ("taps.log", "taps.raw", "start.dat"):
            os.replace(os.path.join(RUN, name), os.path.join(RUN, "first_" + name))
        st, cpu2 = run_once(band, fine, False)
        cpu_main += cpu2
        mf = measure_figures()
        f = 1.0 / mf["period"]
        runs = 2
    ts = dcobench.start_time("start")[0]   # (start, periods in order, end of run)
    if mf["off"]:
        start = "no start in order" if ts is None else "the ring started in order %.3f ns after dco_en" % (ts * 1e9)
        if code_at_end(st["band"], st["fine"], f):
            die("the DCO does not reach 600 MHz on this sample: at band %d fine %d, the end of its code "
                "range, the window runs at %.3f MHz (%s); no 600 MHz window, so no tap is judged"
                % (st["band"], st["fine"], f / 1e6, start))
        die("the window ran at %.3f MHz at band %d fine %d, more than %.0f %% from 600 MHz (%s)"
            % (f / 1e6, st["band"], st["fine"], F_FAIL * 100, start))
    say("window %.2f to %.2f ns: band %d fine %d, mux edges %.2f to %.2f ns, %d edges, %d hops; "
        "ngspice CPU %.0f s, %d run%s" % (T_WIN * 1e9, T_END * 1e9, st["band"], st["fine"], mf["t_a"] * 1e9,
                                         mf["t_end"] * 1e9, mf["edges"], mf["hops"], cpu_main, runs,
                                         "" if runs == 1 else "s"))
    # The DAC's linearity deck under the sample's mismatch is the find dco_dac_mismatch's run, not
    # a row's: it runs only with TAPS_DNL=1 (make taps-dnl), which keeps CI's taps bench to the
    # rows' own runs (1-4 CPU-minutes less a sample, and no run of a deck that no row judges).
    dnl = None
    cpu_dnl = 0.0
    if os.environ.get("TAPS_DNL") == "1":
        cpu1 = benchio.child_cpu()
        dnl = dnl_figures(mf["vring"])
        cpu_dnl = benchio.child_cpu() - cpu1
    out = [("band", st["band"]), ("fine", st["fine"]), ("f_mhz", f / 1e6),
           ("vring_v", mf["vring"]), ("ivdd_ma", mf["ivdd"] * 1e3), ("runs", runs)]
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
    # the spur from this sample's tap errors (benches/taps/spur.py)
    tap_file = os.path.join(RUN, "tap_errors.txt")
    spur.write_tap_file(tap_file, [e * 1e12 for e in mf["errs"]])
    spur.model_part(RUN, tap_file)


if __name__ == "__main__":
    if sys.argv[1:2] == ["bench"]:
        measure()
    elif sys.argv[1:2] == ["stage"]:
        stage()
    else:
        die("usage: taps.py bench | stage")
