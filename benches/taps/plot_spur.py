#!/usr/bin/env python3
"""doc/spur_spectrum.png from one taps bench sample's run folder (the generator of that PNG).

  plot_spur.py RUN_DIR [OUT.png] [LABEL]

RUN_DIR is the run folder of one taps bench sample (spur.json and the te_*.txt records that its
spur part, benches/taps/spur.py, wrote). The plot: the output's phase-modulation sidebands (dBc,
each bin's tone read as 20 log10(pi f_out A), the spur part's own spectrum) against offset for the
worst n of that sample with the model's budgeted noise on (the row's run), the same n's noiseless
run behind it, the fractional offsets marked, and the row's limit. LABEL (the run: bench, sample,
commit, folder) goes into the title.
"""
import json
import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spur  # noqa: E402


def sidebands(path, f_out, cycles, os_):
    d = np.loadtxt(path, comments="#")
    x = d[:cycles * os_, 1]
    f, a = spur.amplitude_spectrum(x, os_ * spur.F_REF)
    with np.errstate(divide="ignore"):
        s = 20 * np.log10(np.maximum(np.pi * f_out * a * 1e-12, 1e-12))
    return f, s


def main():
    run = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/spur_spectrum.png"
    label = sys.argv[3] if len(sys.argv) > 3 else run
    rec = json.load(open(os.path.join(run, "spur.json")))
    w = max(rec["runs"], key=lambda r: r["worst"][2])
    n, f_out = w["n"], w["f_out"]
    f, s = sidebands(os.path.join(run, "te_n%d.txt" % n), f_out, rec["cycles"], rec["os"])
    fz, sz = sidebands(os.path.join(run, "te_nl_n%d.txt" % n), f_out, rec["cycles_noiseless"], rec["os"])
    fig, ax = plt.subplots(figsize=(7.5, 4.2), dpi=100)
    ax.semilogx(fz[1:] / 1e6, sz[1:], color="0.7", lw=0.8, label="same n, noiseless")
    ax.semilogx(f[1:] / 1e6, s[1:], color="C0", lw=0.8, label="budgeted noise on (the row's run)")
    fs = [x[0] / 1e6 for x in w["spurs"]]
    ss = [x[2] for x in w["spurs"]]
    ax.plot(fs, ss, "o", mfc="none", color="C3", ms=5, label="fractional offsets q f_ref g/8")
    ax.axhline(-35, color="C3", ls="--", lw=1, label="limit -35 dBc")
    ax.annotate("worst %.1f dBc at %.3f MHz" % (w["worst"][2], w["worst"][0] / 1e6),
                (w["worst"][0] / 1e6, w["worst"][2]), xytext=(8, 8), textcoords="offset points", fontsize=8)
    ax.set_xlim(0.01, 100)
    ax.set_ylim(-120, -20)
    ax.set_xlabel("offset from the carrier (MHz)")
    ax.set_ylabel("sideband (dBc)")
    ax.set_title("Output spur spectrum, m = 23, n = %d (%.3f MHz), the sample's tap errors, 2^12 cycles\n%s\n"
                 "(benches/taps/plot_spur.py)" % (n, f_out / 1e6, label), fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)
    print("wrote " + out)


if __name__ == "__main__":
    main()
