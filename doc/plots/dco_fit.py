#!/usr/bin/env python3
"""Behavioural fit of the DCO tuning curve from the dco bench's printout.

usage: dco_fit.py LOG [LABEL]
Fits  f(band, fine) = f0 * r**band * (1 + fine/c0)**s  (MHz) by least squares on ln f over the
48 points f_bNN_{min,mid,max}_mhz (fine 0, 2048, 4095): f0 is band 0 at fine 0, r the ratio of
one band step, c0 the DAC's base current in LSBs (i_base_ua / i_lsb_na from the same printout,
so that 1 + fine/c0 is the ring current over its value at code 0) and s the ring's exponent of
current (f ~ I^s). Without those two figures c0 is searched as well. Prints the parameters and
the worst error of the fit in per cent.
"""
import math
import re
import sys


def main():
    vals = {}
    for line in open(sys.argv[1]):
        m = re.match(r"^\s*f_b(\d\d)_(min|mid|max)_mhz\s*=\s*(\S+)", line)
        if m:
            vals[(int(m.group(1)), {"min": 0, "mid": 2048, "max": 4095}[m.group(2)])] = float(m.group(3))
    if len(vals) != 48:
        sys.exit("expected 48 points, found %d" % len(vals))
    dac = {}
    for line in open(sys.argv[1]):
        m = re.match(r"^\s*(i_base_ua|i_lsb_na)\s*=\s*(\S+)", line)
        if m:
            dac[m.group(1)] = float(m.group(2))
    if len(dac) == 2:
        c0s = [int(round(dac["i_base_ua"] * 1e3 / dac["i_lsb_na"]))]
    else:
        c0s = range(8000, 40001, 250)
    best = None
    for c0 in c0s:           # c0 by search, the rest linear least squares
        rows = [(1.0, b, math.log(1 + c / c0), math.log(f)) for (b, c), f in vals.items()]
        # normal equations for y = a + k*b + s*x
        n = [[0.0] * 3 for _ in range(3)]
        v = [0.0] * 3
        for one, b, x, y in rows:
            z = (one, b, x)
            for i in range(3):
                v[i] += z[i] * y
                for j in range(3):
                    n[i][j] += z[i] * z[j]
        # solve 3x3
        m = [n[i] + [v[i]] for i in range(3)]
        for i in range(3):
            p = max(range(i, 3), key=lambda r: abs(m[r][i]))
            m[i], m[p] = m[p], m[i]
            for r in range(3):
                if r != i:
                    f = m[r][i] / m[i][i]
                    m[r] = [a - f * b for a, b in zip(m[r], m[i])]
        a, k, s = (m[i][3] / m[i][i] for i in range(3))
        err = max(abs(math.exp(a + k * b + s * math.log(1 + c / c0)) / f - 1)
                  for (b, c), f in vals.items())
        if best is None or err < best[0]:
            best = (err, math.exp(a), math.exp(k), c0, s)
    err, f0, r, c0, s = best
    label = sys.argv[2] if len(sys.argv) > 2 else ""
    print("%s f(band, fine) = %.2f MHz * %.4f^band * (1 + fine/%d)^%.3f   worst error %.2f%%"
          % (label, f0, r, c0, s, err * 100))


if __name__ == "__main__":
    main()
