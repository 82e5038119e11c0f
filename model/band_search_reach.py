#!/usr/bin/env python3
"""Band search reach: does the 4-bit SAR band search end on a band whose fine range reaches
the target?  (The second review's case 1; the logic is not built yet, see doc/logic.md.)

For every setting (m, n) of 400-600 MHz the SAR starts at band 8 and keeps a bit while the
band's frequency at the search code is at or below the target.  A setting fails when the
target then lies outside the chosen band's fine range [f(b, 0), f(b, 4095)].

The DCO is taken as the dco bench's fit of f(band, fine) (MHz), by corner:
    f = a * r**band * (1 + fine/k)**e
fitted (log least squares, rms 0.05 / 0.14 / 0.18 %) from the dco bench's range decks (signoff
sim, schematic, at tt, slow and fast on the current feed of commit 8275396, its run folders dco_*).  Prints the failing settings for a search at
mid-code and at a code about 2% in frequency above the fine range's bottom.
"""
FITS = {  # corner: (a MHz, r, k LSB, e)
    "tt": (281.77, 1.0581, 16010, 0.709),
    "slow": (255.93, 1.0612, 16240, 0.709),
    "fast": (320.45, 1.0544, 16050, 0.713),
}


def freq(corner, band, code):
    a, r, k, e = FITS[corner]
    return a * r ** band * (1 + code / k) ** e


def sar(corner, target, code):
    band = 0
    for bit in (8, 4, 2, 1):
        if freq(corner, band | bit, code) <= target:
            band |= bit
    return band


def settings():
    for m in range(16, 25):
        for n in range(8):
            if m < 24 or n == 0:
                yield m, n, (m + n / 8) * 25.0


def main():
    for corner, (a, r, k, e) in FITS.items():
        low = int(k * (1.02 ** (1 / e) - 1))  # the code 2% above the bottom in frequency
        for label, code in (("mid-code", 2048), ("bottom + 2%", low)):
            misses = [(m, n, target, b) for m, n, target in settings()
                      for b in [sar(corner, target, code)]
                      if not freq(corner, b, 0) <= target <= freq(corner, b, 4095)]
            print(f"{corner:5s} search at {label:12s} (code {code:4d}): {len(misses)} unreachable "
                  + " ".join(f"({m},{n}) {t:.3f} MHz -> band {b}" for m, n, t, b in misses))


if __name__ == "__main__":
    main()
