#!/usr/bin/env python3
"""Draw doc/tap_errors.png from a taps bench run folder (signoff sim ... taps --out DIR): each
sample's eight signed tap errors at the selector output (tap_err_k_ps), at the tap buffers'
outputs (tapbuf_err_k_ps) and at the ring (ring_err_k_ps), read from the samples' command.log.
The row (tap_spacing) holds each step between adjacent taps' errors within +-8 ps.

  python3 benches/taps/plot_taps.py DIR "LABEL naming bench, corner, commit, folder" [--out FILE]
"""
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def figures(path):
    vals = {}
    for line in open(path, errors="replace"):
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return vals


def main():
    args = sys.argv[1:]
    out = "doc/tap_errors.png"
    if "--out" in args:
        i = args.index("--out")
        out = args[i + 1]
        del args[i:i + 2]
    folder, label = args
    logs = sorted(glob.glob(os.path.join(folder, "spec", "taps", "*", "command.log")),
                  key=lambda p: int(re.findall(r"(\d+)$", os.path.dirname(p))[0]))
    runs = [(os.path.basename(os.path.dirname(p)), figures(p)) for p in logs]
    runs = [(n, v) for n, v in runs if "tap_err7_ps" in v]
    if not runs:
        sys.exit("plot_taps: no sample in %s printed its tap errors" % folder)
    fig, axes = plt.subplots(1, 3, sharey=True, figsize=(12, 4), dpi=100)
    for ax, key, title in zip(axes, ("tap_err", "tapbuf_err", "ring_err"),
                              ("selector output (mux_out)", "tap buffer outputs (t_k)",
                               "ring (p_k - p_k+4)")):
        for name, v in runs:
            ax.plot(range(8), [v["%s%d_ps" % (key, k)] for k in range(8)], "o-", ms=3, lw=0.7,
                    label=name.replace("tt_sample_", "s"))
        ax.axhline(0, color="k", lw=0.5)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("tap k")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("error against k T/8 from tap 0 (ps)")
    axes[2].legend(fontsize=6, ncol=2, loc="best")
    fig.suptitle(label, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print("plot_taps: wrote %s from %d samples" % (out, len(runs)))


if __name__ == "__main__":
    main()
