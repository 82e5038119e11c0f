#!/usr/bin/env python3
"""The model's phase-step response, for the loop bench's comparison with its transistor run
(row model_match; the architecture, section 6).

  python3 model/step.py --params P.json --band B --fine F [--step-ps 17.5] [--cycles K]
                        [--m 23 --n 7 --frac 1] [--pre 200] [--noise 0] [--work DIR]

Runs model/step_run.sv (the real-number model around mudlark_ctrl in Icarus): the logic's
manual override presets band B and fine code F and starts in the tracking gear; after PRE
reference cycles the reference steps STEP ps later, and the phase error e_k = fb - ref of each
of the next K reference cycles is printed, one line a cycle: "e_k K VALUE_PS FINE" (k = 0 is
the first cycle after the step), then "step_run assertion failures N". No line holds ' = '.

P.json: the keys that model/fit.py writes into params.json (its docstring lists them); the
loop bench writes them from its own block runs. Every key is needed; those the loop bench does
not measure it may take as fit.py states them (ring_start, ptr_delay, ob_sync, bias_i0) or set
to zero where the step run does not reach them (noise_white, noise_flicker with --noise 0;
dac_y0, dac_yinf with no supply ripple; dac_ytau any positive time).
Exits non-zero when the build or the run fails or prints fewer than K cycles.
"""
import argparse
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402

SV = ["model/mudlark_model_pkg.sv", "model/bias_gen.sv", "model/dco_dac.sv", "model/dco_core.sv",
      "model/tap_buf.sv", "model/phase_sel.sv", "model/pointer.sv", "model/mod_counter.sv",
      "model/cycle_counter.sv", "model/bbpd.sv", "model/out_buf.sv", "model/mudlark_model.sv",
      "rtl/reset_sync.sv", "rtl/cdc_sync.sv", "rtl/fb_monitor.sv", "rtl/mudlark_regs.sv",
      "rtl/freq_calc.sv", "rtl/lock_detect.sv", "rtl/mudlark_seq.sv", "rtl/dlf.sv",
      "rtl/mudlark_ctrl.sv", "model/step_run.sv"]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--params", required=True)
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--fine", type=int, required=True)
    ap.add_argument("--step-ps", type=float, default=17.5)
    ap.add_argument("--cycles", type=int, default=40)
    ap.add_argument("--m", type=int, default=23)
    ap.add_argument("--n", type=int, default=7)
    ap.add_argument("--frac", type=int, default=1)
    ap.add_argument("--pre", type=int, default=200)
    ap.add_argument("--noise", type=int, default=0)
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "model_step"))
    a = ap.parse_args()
    os.makedirs(a.work, exist_ok=True)
    import json
    txt = os.path.join(a.work, "params.txt")
    fit.write_txt(json.load(open(a.params)), txt)
    vvp = os.path.join(a.work, "step_run.vvp")
    b = subprocess.run(["iverilog", "-g2012", "-o", vvp] + SV, cwd=ROOT, capture_output=True, text=True)
    if b.returncode:
        sys.exit("step.py: the build failed:\n" + b.stdout + b.stderr)
    r = subprocess.run(["vvp", "-n", vvp, "+params=" + txt, "+m=%d" % a.m, "+n=%d" % a.n,
                        "+frac=%d" % a.frac, "+band=%d" % a.band, "+fine=%d" % a.fine,
                        "+step_ps=%g" % a.step_ps, "+cycles=%d" % a.cycles, "+pre=%d" % a.pre,
                        "+noise=%d" % a.noise], cwd=a.work, capture_output=True, text=True)
    rows = [l.split()[1:] for l in r.stdout.splitlines() if l.startswith("E ")]
    asserts = [l.split()[2] for l in r.stdout.splitlines() if l.startswith("S asserts")]
    if r.returncode or len(rows) < a.cycles or not asserts:
        sys.exit("step.py: the model run failed or stopped early:\n" + r.stdout[-3000:] + r.stderr[-2000:])
    for k, e, f in rows:
        print("e_k %s %s %s" % (k, e, f))
    print("step_run assertion failures %s" % asserts[0])


if __name__ == "__main__":
    main()
