#!/usr/bin/env python3
"""Draw doc/model_step.png: the phase-step response of the model beside the transistors' (row
model_match), one panel a corner.

Reads the model.csv that the loop bench writes into its run folder (k, e_k of the step run on
transistors in ps, e_k of the model in ps, and each run's code in use during cycle k).  Each
argument is CSV:LABEL, the label naming the run (corner, commit, folder), e.g.
  python3 benches/loop/plot_model.py DIR_TT/model.csv:"tt, commit C, DIR_TT" ... [--out FILE]
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    args = sys.argv[1:]
    out = "doc/model_step.png"
    if "--out" in args:
        i = args.index("--out")
        out = args[i + 1]
        del args[i:i + 2]
    runs = [a.split(":", 1) for a in args]
    fig, ax = plt.subplots(2, len(runs), sharex=True, figsize=(4.2 * len(runs), 4.8), dpi=100,
                           squeeze=False)
    for j, (csv, label) in enumerate(runs):
        d = np.loadtxt(csv, delimiter=",", comments="#")
        k = d[:, 0]
        a1, a2 = ax[0, j], ax[1, j]
        a1.plot(k, d[:, 1], "o-", ms=4, lw=0.9, label="transistors (step run)")
        a1.plot(k, d[:, 2], "s--", ms=4, lw=0.9, label="model")
        a1.axhline(0, color="k", lw=0.5)
        a1.set_title(label, fontsize=8)
        a1.grid(alpha=0.3)
        a2.step(k, d[:, 3], where="post", lw=0.9, label="transistors")
        a2.step(k, d[:, 4], where="post", lw=0.9, ls="--", label="model")
        a2.set_xlabel("reference cycle k")
        a2.grid(alpha=0.3)
        if j == 0:
            a1.set_ylabel("e_k = fb - ref (ps)")
            a2.set_ylabel("fine code in use")
            a1.legend(fontsize=7)
    fig.suptitle("mudlark-phase, (m, n) = (23, 7): model against transistors after the same "
                 "phase step", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
