#!/usr/bin/env python3
"""Acquisition from an arbitrary phase, and the lock detector's edge count in lock.
(The second review's cases 3 and 5; the logic is not built yet, see doc/logic.md.)

Case 3. A bang-bang loop in the acquisition gear, as rtl/dlf.sv computes it each reference
cycle: e = +1 when fb is late (early = 0), -1 when early; the integral I += KI e; the fine code
offset c = I + KP e; the DCO's frequency offset c * Kdco; fb's phase moves by
-(c * Kdco / f) * T_ref a cycle (a fast DCO makes fb early).  Started in frequency (c = 0)
but at a phase error phi0, it counts the reference cycles until |phi| stays within 250 ps for
32 cycles: the acquisition gear's own limit cycle (KP alone moves fb 85 ps a cycle) is about
that wide, and that is where the plan hands over to the tracking gear.

Case 5. In lock, fb's edges sit on the reference's.  A counter of fb edges sampled on ref
rising sees each window's first and last edge on one side or the other of its sampling
edge, at random (jitter); the count of a 32-cycle window is then 31, 32 or 33.  Sampled on
ref falling, half a reference period from the locked fb edge, it is always 32.
Fixed seed; limits by count.
"""
import random

F_REF = 25e6
T_REF = 1 / F_REF
F_DCO = 600e6
KDCO = 20e3          # Hz per LSB (the review's figure; the dco bench measures 23-25 near 600 MHz)
KP, KI = 64, 8       # acquisition gear, LSB (the review's figures)
BAND = 250e-12      # the acquisition gear's pull-in band (its limit cycle is +-85 to 170 ps)
HOLD = 32


def acquire(phi0, kp=KP, ki=KI, cycles=2000):
    phi, integ = phi0, 0.0
    inside = 0
    for k in range(cycles):
        e = 1 if phi > 0 else -1            # phi = fb - ref: positive, fb late
        integ += ki * e
        c = integ + kp * e
        phi -= c * KDCO / F_DCO * T_REF      # a faster DCO moves fb earlier
        inside = inside + 1 if abs(phi) <= BAND else 0
        if inside >= HOLD:
            return k + 1 - HOLD
    return None


def count_window(sample_falling, jitter_ps, rng, n=32):
    """fb edges counted between two sampling instants n reference cycles apart."""
    offset = T_REF / 2 if sample_falling else 0.0
    t_a, t_b = offset, n * T_REF + offset
    edges = [k * T_REF + rng.gauss(0, jitter_ps * 1e-12) for k in range(-1, n + 2)]
    return sum(1 for t in edges if t_a < t <= t_b)


def main():
    print("case 3: acquisition gear KP 64, KI 8 LSB, 20 kHz per LSB, 600 MHz, started in frequency")
    for phi0_ns in (0.1, 1, 5, 10, 15, 20):
        k = acquire(phi0_ns * 1e-9)
        print(f"  start phase {phi0_ns:5.1f} ns: within 250 ps for 32 cycles after "
              f"{k if k is not None else 'more than 2000'} reference cycles"
              + (f" ({k * T_REF * 1e6:.2f} us)" if k is not None else ""))
    rng = random.Random(1)
    trials = 10000
    print(f"case 5: {trials} windows of 32 reference cycles in lock, fb jitter 8.5 ps rms")
    for falling in (False, True):
        counts = [count_window(falling, 8.5, rng) for _ in range(trials)]
        bad = sum(1 for c in counts if c != 32)
        print(f"  sampled on ref {'falling' if falling else 'rising '}: {bad} of {trials} windows"
              f" not 32 (counts seen {sorted(set(counts))})")


if __name__ == "__main__":
    main()
