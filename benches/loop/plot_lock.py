#!/usr/bin/env python3
"""Draw doc/lock_transient.png: the settling run's phase error and fine code, and beside it the
step run's ten cycles on transistors.

Reads the CSVs that the loop bench writes into its run folder: settle.csv (time from the first
reference edge in s, fb - ref at the BBPD's inputs in s, fine code after that edge's update) and,
if given, step.csv (k, fb - ref in s, code before, code after, dn, wrong, early).  The label
names the run (bench, corner, commit, folder) on the plot, e.g.
  python3 benches/loop/plot_lock.py DIR/settle.csv "loop bench, tt, commit C, DIR" DIR/step.csv
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

T_REF_US = 0.04


def main():
    csv, label = sys.argv[1], sys.argv[2]
    step = sys.argv[3] if len(sys.argv) > 3 else None
    out = sys.argv[4] if len(sys.argv) > 4 else "doc/lock_transient.png"
    d = np.loadtxt(csv, delimiter=",", comments="#")
    t_us, err_ps, code = d[:, 0] * 1e6, d[:, 1] * 1e12, d[:, 2]
    cols = 2 if step else 1
    fig, ax = plt.subplots(2, cols, sharex="col", figsize=(5.5 * cols, 5), dpi=100,
                           squeeze=False)
    a1, a2 = ax[0, 0], ax[1, 0]
    a1.plot(t_us, err_ps, ".-", ms=3, lw=0.8)
    a1.axhspan(-25, 25, color="tab:green", alpha=0.12, label="|fb - ref| <= 25 ps")
    a1.set_ylabel("fb - ref at the BBPD (ps)")
    a1.set_title("settling run: behavioural DCO and divider", fontsize=9)
    a1.legend(loc="lower right", fontsize=8)
    a1.grid(alpha=0.3)
    a2.step(t_us, code, where="post", lw=0.9, color="tab:red")
    a2.set_ylabel("fine code")
    a2.set_xlabel("time from the first reference edge (us)")
    a2.grid(alpha=0.3)
    if step:
        s = np.loadtxt(step, delimiter=",", comments="#")
        k, e, before, after = s[:, 0], s[:, 1] * 1e12, s[:, 2], s[:, 3]
        b1, b2 = ax[0, 1], ax[1, 1]
        b1.plot(k, e, "o-", ms=4, lw=0.8)
        b1.axhspan(-25, 25, color="tab:green", alpha=0.12)
        b1.set_title("step run: mudlark_analog on transistors", fontsize=9)
        b1.grid(alpha=0.3)
        # the code before the first edge, then each edge's update, which lands one edge later
        b2.step(np.append(k, k[-1] + 1), np.append(before[:1], after), where="post", lw=0.9,
                color="tab:red")
        b2.set_xlabel("reference cycle")
        b2.grid(alpha=0.3)
    fig.suptitle(f"mudlark-phase, (m, n) = (23, 7), 596.875 MHz: {label}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
