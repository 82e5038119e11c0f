#!/usr/bin/env python3
"""core bench (command bench of signoff/dco_core.toml): the drawn dco_core alone, as extracted,
fed on vring by an ideal current equal to the fine DAC's lowest and then its highest current at
this corner, each of the 16 bands at both currents.  Prints each band's frequencies and
overlap_min_pct: the smallest overlap of two adjacent bands over the 15 pairs, as band_overlap
defines it (band b at the highest current against band b+1 at the lowest, in per cent of the
latter).  Two ngspice runs, one after the other (one thread each); exits non-zero when a run or
a measure fails."""
import os, re, subprocess, sys

# The fine DAC's current into vring, from the dco bench's range decks (the ir_* lines of
# range_f0.log and range_f4095.log: the lowest over the 16 bands at fine 0, the highest at fine
# 4095), runs build/run/dacnoise/dco3_tt, dco3_slow and dco3_fast of branch h/dacnoise, commit
# 82fffed (its dco_dac is the one on main), on the schematic core.
I_FINE = {"tt": (0.838693e-3, 1.05442e-3),
          "slow": (0.898535e-3, 1.12636e-3),
          "fast": (0.811578e-3, 1.02202e-3)}
TSET = 5e-9      # settling after a band step: vring's pole is about 0.2 ns, the ring's start far less
TWIN = 12e-9     # a window: the settling, then two periods of the slowest band (under 3.5 ns)
TSTEP = 20e-12   # under T/50 of the fastest band (about 800 MHz)


def die(msg):
    print("core bench: " + msg, file=sys.stderr)
    sys.exit(1)


def deck(name, current):
    run = os.environ["SIGNOFF_DIR"]
    lines = ["* core bench: dco_core alone at %.6g A into vring" % current,
             ".include %s" % os.environ["SIGNOFF_HEADER"],
             ".include %s" % os.environ["SIGNOFF_NETLIST"],
             "vdd vdd 0 {vdd}",
             "xdut vring b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 dco_core",
             "iring 0 vring dc %.6g" % current]
    for i in range(4):
        pts = ["0 %s" % ("{vdd}" if (0 >> i) & 1 else "0")]
        for b in range(1, 16):
            t = b * TWIN
            pts.append("%.6g %s" % (t, "{vdd}" if ((b - 1) >> i) & 1 else "0"))
            pts.append("%.6g %s" % (t + 200e-12, "{vdd}" if (b >> i) & 1 else "0"))
        lines.append("vb%d b%d 0 pwl(%s)" % (i, i, " ".join(pts)))
    # the balance point is an exact equilibrium: one tap pair kicked
    lines += [".ic v(p0)=0 v(p4)=0.6", ".options method=trap rshunt=1e12",
              ".tran %g %g uic" % (TSTEP, 16 * TWIN), ".control", "set num_threads=1", "run"]
    for b in range(16):
        ws = b * TWIN + TSET
        lines += ["meas tran ta%02d when v(p0)=v(p4) rise=1 from=%g" % (b, ws),
                  "meas tran tb%02d when v(p0)=v(p4) rise=2 from=%g" % (b, ws),
                  "meas tran vr%02d avg v(vring) from=%g to=%g" % (b, ws, (b + 1) * TWIN),
                  "let per%02d = tb%02d - ta%02d" % (b, b, b),
                  'echo "M per%02d = $&per%02d"' % (b, b),
                  'echo "M tb%02d = $&tb%02d"' % (b, b),
                  'echo "M vr%02d = $&vr%02d"' % (b, b)]
    lines += [".endc", ".end"]
    path = os.path.join(run, name + ".sp")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return path


def run(name, current):
    run_dir = os.environ["SIGNOFF_DIR"]
    sp = deck(name, current)
    with open(os.path.join(run_dir, name + ".log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", sp], stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)
    if rc != 0:
        die("simulation %s failed (exit %d); see its .log" % (name, rc))
    vals = {}
    for line in open(os.path.join(run_dir, name + ".log"), errors="replace"):
        m = re.match(r"^M (\w+) = (\S+)\s*$", line)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    f, vr = [], []
    for b in range(16):
        for k in ("per%02d" % b, "tb%02d" % b, "vr%02d" % b):
            if k not in vals:
                die("measure %s of %s failed (the ring did not run in band %d?)" % (k, name, b))
        if not vals["tb%02d" % b] < (b + 1) * TWIN or vals["per%02d" % b] <= 0:
            die("band %d of %s: two periods do not fit in its window" % (b, name))
        f.append(1.0 / vals["per%02d" % b])
        vr.append(vals["vr%02d" % b])
    return f, vr


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in I_FINE:
        die("no fine DAC currents for corner '%s'" % corner)
    lo, hi = I_FINE[corner]
    f_lo, vr_lo = run("core_lo", lo)
    f_hi, vr_hi = run("core_hi", hi)
    for b in range(15):
        if not f_lo[b + 1] > f_lo[b]:
            die("band %d is not faster than band %d at the lowest current" % (b + 1, b))
    out = [("i_lo_ma", lo * 1e3), ("i_hi_ma", hi * 1e3)]
    for b in range(16):
        out += [("f_b%02d_lo_mhz" % b, f_lo[b] / 1e6), ("f_b%02d_hi_mhz" % b, f_hi[b] / 1e6)]
    overlaps = [(f_hi[b] - f_lo[b + 1]) / f_lo[b + 1] * 100 for b in range(15)]
    out += [("overlap_b%02d_pct" % b, o) for b, o in enumerate(overlaps)]
    out += [("vring_b00_lo_v", vr_lo[0]), ("vring_b15_hi_v", vr_hi[15]),
            ("f_min_mhz", f_lo[0] / 1e6), ("f_max_mhz", f_hi[15] / 1e6),
            ("overlap_min_pct", min(overlaps))]
    for k, v in out:
        print("%s = %.6g" % (k, v))


if __name__ == "__main__":
    main()
