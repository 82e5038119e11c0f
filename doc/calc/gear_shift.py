#!/usr/bin/env python3
"""The loop filter's gear shift from acquisition to tracking: taken at once, or stepped one
exponent at a time (mudlark_seq's SHIFT state).  A calculation behind the logic's description
(doc/logic.md); an estimate on a simple loop, not a simulation of the circuit.

The loop, per reference cycle, as rtl/dlf.sv and the loop's latency make it: the BBPD decides
at edge k from fb's phase there (early when fb leads, plus seeded Gaussian jitter); the dlf
takes that decision at edge k+1 (I += KI e, code = floor(sat(I + KP e)), e = -1 when early),
and the new code sets the DCO over the period that ends at edge k+2.  DCO: 600 MHz, 23.4 kHz
per LSB (the dco bench near 600 MHz); integrator in 1/64 LSB.  Gains as exponents, 2^x / 64 LSB:
acquisition KP 12, KI 9 (64, 8 LSB), tracking KP 7, KI 1 (2, 1/32 LSB).

Each run starts at a code 0, +-30 or +-100 LSB from the DCO's target and a phase within
+-2 ns, in the acquisition gear; when 32 decisions in a row have held runs of at most 6 (the
acquisition test), the gear shift begins: at once, or one exponent step every S cycles (KP
and KI each step toward their tracking value).  After the shift, the longest run of equal
decisions in tracking (the lock detector's limit there is 20) and the integrator's distance
from the target as tracking begins are recorded.  Fixed seeds; limits by count.
"""
import random

F_REF, F_DCO, KDCO = 25e6, 600e6, 23.4e3
T_REF = 1 / F_REF
ACQ, TRK = (12, 9), (7, 1)


def run(step, seed, offset, jitter_ps, cycles=900):
    rng = random.Random(seed)
    target = 2048 + offset
    integ, code = 2048 * 64, 2048
    phi = rng.uniform(-2e-9, 2e-9)            # fb - ref at the first edge
    kp, ki = ACQ
    stage, run_len, prev, clean, t = "acq", 0, None, 0, 0
    runs, off_at_track = [], None
    for _ in range(cycles):
        phi -= (code - target) * KDCO / F_DCO * T_REF        # a faster DCO moves fb earlier
        early = phi + rng.gauss(0, jitter_ps * 1e-12) < 0
        e = -1 if early else 1
        p = min(max(integ + (1 << kp) * e, 0), 4095 * 64 + 63)
        integ = min(max(integ + (1 << ki) * e, 0), 4095 * 64 + 63)
        code = p // 64
        run_len = run_len + 1 if early == prev else 1
        prev = early
        if stage == "acq":
            clean = clean + 1 if run_len <= 6 else 0
            if clean >= 32:
                stage, t = "shift", 0
                if step == 0:
                    kp, ki, stage = TRK[0], TRK[1], "track"
                    off_at_track = integ / 64 - target
        elif stage == "shift":
            t += 1
            if t >= step:
                t = 0
                kp += (kp < TRK[0]) - (kp > TRK[0])
                ki += (ki < TRK[1]) - (ki > TRK[1])
                if (kp, ki) == TRK:
                    stage = "track"
                    off_at_track = integ / 64 - target
        else:
            runs.append(run_len)
    return (max(runs) if runs else None), off_at_track


def main():
    print("gear shift, 200 seeds x offsets (-100, -30, 0, +30, +100 LSB) x jitter (0, 8.5 ps rms)")
    for step in (0, 2, 3, 4, 8):
        res = [run(step, s, o, j) for s in range(200) for o in (-100, -30, 0, 30, 100)
               for j in (0.0, 8.5)]
        longest = [r[0] for r in res if r[0] is not None]
        label = "at once" if step == 0 else f"every {step} cycles"
        print(f"  shift {label:16s}: longest run in tracking {max(longest):4d}, runs over 20 in "
              f"{sum(x > 20 for x in longest):4d} of {len(res)}; integrator off by up to "
              f"{max(abs(r[1]) for r in res if r[1] is not None):6.1f} LSB as tracking begins")


if __name__ == "__main__":
    main()
