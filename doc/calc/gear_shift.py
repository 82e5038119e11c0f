#!/usr/bin/env python3
"""The loop filter's gears and the gear shift, from ACQUIRE to lock: a calculation behind the
logic's description (doc/logic.md, "Acquisition and gear shift").  An estimate on a simple loop,
not a simulation of the circuit; the model bench and the logic bench run the real logic.

The loop, one step a reference cycle (T = 40 ns), as rtl/dlf.sv and the BBPD make it:
  - the BBPD decides at edge k from fb's phase there (early when fb leads);
  - the dlf takes that decision at edge k + 1: code = floor(sat(I + KP e)), I += KI e
    (e = -1 when early; I with 6 fraction bits), and the new code runs the DCO from edge k + 1,
    so it moves the phase seen at edge k + 2 (one cycle of latency);
  - the DCO: G ps of fb a cycle for each LSB of code off the target (1.57 ps at 23.6 kHz per LSB
    and 600 MHz: 23.6e3 / 600e6 x 40 ns), G x 0.75 to 1.3 for the spread of gain over the
    range; the target a random fraction of an LSB; a random walk of the phase of W ps rms a
    cycle (the DCO's white frequency noise: 2 ps for the budgeted noise at 600 MHz).
The logic (rtl/mudlark_seq.sv, rtl/lock_detect.sv): the acquisition test passes 32 decisions
after the last run over 6; then SHIFT: every S cycles KP and KI step one exponent toward the
tracking gear's while KP differs from its own, then KI takes its tracking value; the qualifying
window (32 decisions, no run over 20) starts with the shift; lock at the shift's end if it passed,
else at the next passing window; lol after three failed windows in a row.

Each run starts at ACQUIRE with a phase error phi0 (fb - ref: the divider's first edge, within
one DCO period with the divider's reset state, 5-8 ns with the present release latency) and a
residual of the frequency step df0 (code off the target, within about one count: +-120 LSB).
Printed for each setting: the cycles from ACQUIRE to lock (with |fb - ref| within 50 ps from then
on), worst and 95th percentile, for |phi0| <= 2.5 ns and for all; the runs over 20 after lock and
the losses of lock within 1200 cycles.  Fixed seeds; limits by count.
"""
import random

T_PS = 40e3
G0 = 1.57                       # ps of fb a cycle per LSB off target (23.6 kHz/LSB, 600 MHz)


def run(acq, trk, step, phi0, df0, g, walk, seed, ncyc=1200, ki_jump=True):
    rng = random.Random(seed)
    target = 2048.0 + rng.random()
    integ = (2048 + df0) * 64
    code = 2048 + df0
    phi = phi0
    kp, ki = acq
    st, prev, run_len, clean, t = "acq", None, 0, 0, 0
    dprev = None
    lock_at, last_bad, long_runs, fails, lol = None, 0, 0, 0, None
    wstart, wbad, qual, consec = None, False, False, 0
    for k in range(ncyc):
        if dprev is not None:                       # the dlf takes the last edge's decision
            e = -1 if dprev else 1
            p = integ + (1 << kp) * e
            integ = min(max(integ + (1 << ki) * e, 0), 4095 * 64 + 63)
            code = min(max(p, 0), 4095 * 64 + 63) // 64
        d = phi < 0                                 # early: fb leads
        run_len = run_len + 1 if d == prev else 1
        prev = d
        if abs(phi) > 50:
            last_bad = k
        if st == "acq":
            clean = 0 if run_len > 6 else clean + 1
            if clean >= 32:
                st, t, wstart, wbad, qual = "shift", 0, k, False, False
        else:
            if run_len > 20:
                wbad = True
            if k - wstart == 31:                    # a window closes
                if not wbad:
                    qual, consec = True, 0
                    if st == "track" and lock_at is None:
                        lock_at = k
                elif st == "track":
                    fails += 1
                    consec += 1
                    if consec >= 3 and lock_at is not None and lol is None:
                        lol = k
                wstart, wbad = k + 1, False
            if st == "shift":
                t += 1
                if (kp, ki) == trk:
                    st = "track"
                    if qual:
                        lock_at = k
                elif t >= step:
                    t = 0
                    if kp == trk[0] and ki_jump:
                        ki = trk[1]
                    else:
                        kp += (kp < trk[0]) - (kp > trk[0])
                        ki += (ki < trk[1]) - (ki > trk[1])
            elif lock_at is not None and run_len == 21:
                long_runs += 1
        dprev = d
        phi -= (code - target) * g                  # a faster DCO brings fb earlier
        phi += rng.gauss(0.0, walk)
    done = None if lock_at is None else max(lock_at, last_bad + 1)
    return done, long_runs, lol


def sweep(label, acq, trk, step, walk=2.0, ki_jump=True):
    res = []
    for g in (0.75, 1.0, 1.3):
        for phi0 in (-2500, -1000, 0, 1000, 2500, 5000, 8000):
            for df0 in (-120, -80, -40, 0, 40, 80, 120):
                for s in range(3):
                    done, lr, lol = run(acq, trk, step, phi0, df0, G0 * g, walk,
                                        seed=1000 * s + phi0 + df0 + 7, ki_jump=ki_jump)
                    res.append((done, lr, lol, abs(phi0) <= 2500))
    ok = sorted(r[0] for r in res if r[0] is not None)
    near = sorted(r[0] for r in res if r[0] is not None and r[3])
    print("%-50s never %3d of %d; ACQUIRE to lock, cycles: |phi0| <= 2.5 ns worst %4d p95 %4d, all "
          "worst %4d p95 %4d; after lock: runs over 20 in %3d, lol in %d" % (
              label, sum(r[0] is None for r in res), len(res), near[-1], near[int(0.95 * len(near))],
              ok[-1], ok[int(0.95 * len(ok))], sum(r[1] > 0 for r in res), sum(r[2] is not None for r in res)))


def main():
    print("gears as exponents, 2^e / 64 LSB; walk 2 ps rms a cycle unless said")
    sweep("acq 64/8, trk 2/(1/32), every 4 (first cut)", (12, 9), (7, 1), 4, ki_jump=False)
    sweep("acq 128/8, trk 2/(1/32), every 4", (13, 9), (7, 1), 4, ki_jump=False)
    sweep("acq 128/8, trk 2/(1/32), every 5", (13, 9), (7, 1), 5, ki_jump=False)
    sweep("acq 256/8, trk 2/(1/32), every 4", (14, 9), (7, 1), 4, ki_jump=False)
    sweep("acq 128/4, trk 2/(1/32), every 4", (13, 8), (7, 1), 4, ki_jump=False)
    sweep("acq 128/8, trk 4/(1/8), every 4, KI jump", (13, 9), (8, 3), 4)
    sweep("acq 128/8, trk 4/(1/8), every 5, KI jump (built)", (13, 9), (8, 3), 5)
    sweep("the same, walk 3 ps", (13, 9), (8, 3), 5, walk=3.0)


if __name__ == "__main__":
    main()
