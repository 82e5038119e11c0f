#!/usr/bin/env python3
"""The model's phase-step response, beside the loop bench's transistor step run (row
model_match; the architecture, section 6).

  python3 model/step.py --params P.json --band B --fine C --kp-trk P --ki-trk I
                        --e0-ps E --tap J [--cycles 10] [--m 23 --n 7 --frac 1] [--work DIR]

Runs model/step_run.sv (the real-number model around mudlark_ctrl in Icarus, noise off) from
the transistor run's start: band B, the fine code held at its preset C, the divider running,
then the loop closed in the tracking gear (gain exponents P and I, as rtl/dlf.sv counts them)
with fb - ref = E ps at the first decision, on an fb edge launched by tap J (the tap that
launched the transistor run's first judged fb edge, so that the taps' time errors fall on the
same cycles in both runs: a fractional period ends on a different tap each cycle).

Two passes (step_run.sv says why this is exact): the first prints fb's rises after the
divider's release with their taps; the reference's first judged edge R1 is then placed E ps
before the first of them that comes from tap J and lies at least one reference period after
the release's edge R0 (the reference pauses between R0 and R1); the second pass prints the
phase error e_k = fb - ref of the K cycles from R1 on.

Printed, one line each (no line holds ' = '):
  "e_k K VALUE_PS FINE"       k = 0 .. K-1, FINE the code in use during cycle k
  "model start R1 T_PS on fb edge I of the release, tap J, fb - ref at R1 E_PS"
  "step_run assertion failures N"
Exits non-zero when the build or a run fails, prints fewer than K cycles, has no fb edge of
tap J in reach, misses E at R1 by more than 0.01 ps, or the logic flagged a lost reference.

P.json: the keys that model/fit.py writes into params.json (its docstring lists them); the
loop bench writes them from its own runs at the corner (benches/loop/loop.py, model_params).
"""
import argparse
import json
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
T_REF_PS = 40000.0


def run(vvp, work, args, extra):
    cmd = ["vvp", "-n", vvp, "+params=" + os.path.join(work, "params.txt"),
           "+m=%d" % args.m, "+n=%d" % args.n, "+frac=%d" % args.frac, "+band=%d" % args.band,
           "+fine=%d" % args.fine, "+kp_trk=%d" % args.kp_trk, "+ki_trk=%d" % args.ki_trk,
           "+cycles=%d" % args.cycles] + extra
    r = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    lines = r.stdout.splitlines()
    asserts = [l.split()[2] for l in lines if l.startswith("S asserts")]
    if r.returncode or not asserts:
        sys.exit("step.py: the model run failed or stopped early:\n" + r.stdout[-3000:] + r.stderr[-2000:])
    return lines, int(asserts[0])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--params", required=True)
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--fine", type=int, required=True)
    ap.add_argument("--kp-trk", type=int, required=True)
    ap.add_argument("--ki-trk", type=int, required=True)
    ap.add_argument("--e0-ps", type=float, required=True)
    ap.add_argument("--tap", type=int, required=True)
    ap.add_argument("--cycles", type=int, default=10)
    ap.add_argument("--m", type=int, default=23)
    ap.add_argument("--n", type=int, default=7)
    ap.add_argument("--frac", type=int, default=1)
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "model_step"))
    a = ap.parse_args()
    work = os.path.abspath(a.work)
    os.makedirs(work, exist_ok=True)
    p = json.load(open(a.params))
    fit.write_txt(p, os.path.join(work, "params.txt"))
    vvp = os.path.join(work, "step_run.vvp")
    b = subprocess.run(["iverilog", "-g2012", "-o", vvp] + SV, cwd=ROOT, capture_output=True, text=True)
    if b.returncode:
        sys.exit("step.py: the build failed:\n" + b.stdout + b.stderr)

    def first_pass():
        lines, _ = run(vvp, work, a, ["+place_ps=0"])
        r0 = [float(l.split()[1]) for l in lines if l.startswith("R0 ")]
        edges = [(int(l.split()[1]), float(l.split()[2]), int(l.split()[3]))
                 for l in lines if l.startswith("F ")]
        if len(r0) != 1 or len(edges) < 10:
            sys.exit("step.py: the first pass gave no release or fewer than ten fb edges:\n"
                     + "\n".join(lines[-20:]))
        # the first fb edge whose R1 lies one reference period or more after R0 (the
        # reference's pause starts at the ideal edge after R0)
        pick = [(i, t, j) for i, t, j in edges if t - a.e0_ps >= r0[0] + T_REF_PS + 1.0]
        if not pick:
            sys.exit("step.py: no fb edge in the first pass's reach")
        return pick[0]

    # pass 1: fb's rises after the release, the reference paused.  The reference can pause only
    # a few fb cycles (the logic's reference-loss detector counts 8), so R1 goes on the first fb
    # edge in reach, and the taps are relabelled so that its tap is J: the model's tap j takes
    # the time error of tap (j + s) mod 8, s = J - its tap.  Each fractional period ends one tap
    # earlier (191 taps, 7 mod 8) in both runs, so every later edge pairs with the same tap too;
    # a common shift of the taps' labels moves no edge of fb.
    i_fb, t_fb, j_m = first_pass()
    shift = (a.tap - j_m) % 8
    if shift:
        te = list(p["tap_err"])
        p["tap_err"] = [te[(j + shift) % 8] for j in range(8)]
        fit.write_txt(p, os.path.join(work, "params.txt"))
        i2, t_fb, j2 = first_pass()
        if (i2, j2) != (i_fb, j_m):
            sys.exit("step.py: the relabelled first pass picked another fb edge")
    place = t_fb - a.e0_ps

    # pass 2: R1 at place, the loop closed from there
    lines, asserts = run(vvp, work, a, ["+place_ps=%.6f" % place])
    rows = [l.split()[1:] for l in lines if l.startswith("E ")]
    lost = [l.split()[2] for l in lines if l.startswith("S ref_lost")]
    if len(rows) < a.cycles or not lost:
        sys.exit("step.py: the second pass stopped early:\n" + "\n".join(lines[-20:]))
    if lost[0] != "0":
        sys.exit("step.py: the logic flagged a lost reference during the run (the pause was too long)")
    e0 = float(rows[0][1])
    if abs(e0 - a.e0_ps) > 0.01:
        sys.exit("step.py: fb - ref at R1 is %.4f ps, not %.4f ps (the passes differ)" % (e0, a.e0_ps))
    for k, e, f in rows:
        print("e_k %s %s %s" % (k, e, f))
    print("model start R1 %.3f ps on fb edge %d of the release (its tap %d as tap %d of the "
          "transistors: the taps' errors relabelled by %d), fb - ref at R1 %.4f ps"
          % (place, i_fb, j_m, a.tap, shift, e0))
    print("step_run assertion failures %d" % asserts)


if __name__ == "__main__":
    main()
