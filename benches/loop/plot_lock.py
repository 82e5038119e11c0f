#!/usr/bin/env python3
"""Draw doc/lock_transient.png: the settling run's phase error and fine code.

Reads the CSV that the loop bench writes beside its settling run (columns: time from the
first reference edge in s, fb - ref at the BBPD's inputs in s, fine code after that edge's
update), e.g.  python3 benches/loop/plot_lock.py build/run/loop/tt/beh_settle.csv tt
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    csv, corner = sys.argv[1], sys.argv[2]
    out = sys.argv[3] if len(sys.argv) > 3 else "doc/lock_transient.png"
    d = np.loadtxt(csv, delimiter=",", comments="#")
    t_us, err_ps, code = d[:, 0] * 1e6, d[:, 1] * 1e12, d[:, 2]
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=110)
    a1.plot(t_us, err_ps, ".-", ms=3, lw=0.8)
    a1.axhspan(-25, 25, color="tab:green", alpha=0.12, label="|fb - ref| <= 25 ps")
    a1.set_ylabel("fb - ref at the BBPD (ps)")
    a1.legend(loc="lower right", fontsize=8)
    a1.grid(alpha=0.3)
    a2.step(t_us, code, where="post", lw=0.9, color="tab:red")
    a2.set_ylabel("fine code")
    a2.set_xlabel("time from the first reference edge (us)")
    a2.grid(alpha=0.3)
    fig.suptitle(f"mudlark-phase settling run, (m, n) = (23, 7), 596.875 MHz, corner {corner}",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
