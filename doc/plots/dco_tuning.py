#!/usr/bin/env python3
"""Draw the DCO tuning curves (16 bands, fine code 0 / 2048 / 4095) from the dco bench's output.

usage: dco_tuning.py LOG [OUT.png] [LABEL]
LOG is any text holding the bench's lines "f_bNN_min_mhz = ...", "f_bNN_mid_mhz = ...",
"f_bNN_max_mhz = ..." (the bench's command.log, or a saved copy of its printout).
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    log = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/dco_tuning.png"
    label = sys.argv[3] if len(sys.argv) > 3 else "dco bench, tt"
    vals = {}
    for line in open(log):
        m = re.match(r"^\s*(f_b\d\d_(?:min|mid|max)_mhz)\s*=\s*(\S+)", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    codes = (0, 2048, 4095)
    fig, ax = plt.subplots(figsize=(6.0, 4.2), dpi=100)
    for b in range(16):
        try:
            f = [vals["f_b%02d_%s_mhz" % (b, k)] for k in ("min", "mid", "max")]
        except KeyError:
            sys.exit("missing band %d in %s" % (b, log))
        ax.plot(codes, f, "-o", ms=3, lw=1.2, color=plt.cm.viridis(b / 15.0))
        ax.text(4150, f[2], "%d" % b, fontsize=6, va="center")
    for y, style in ((400, "--"), (600, "--"), (360, ":"), (660, ":")):
        ax.axhline(y, color="grey", ls=style, lw=0.8)
    ax.set_xlabel("fine code")
    ax.set_ylabel("DCO frequency (MHz)")
    ax.set_xlim(-100, 4400)
    ax.set_xticks(codes)
    ax.set_title("DCO tuning curves, bands 0-15 (%s)" % label, fontsize=10)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
