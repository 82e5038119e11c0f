# The whole transistor loop at tt (make loop-full CORNER=tt)

The specification's closed loop with every analog block on transistors: `mudlark_analog`
(all ten leaf cells as schematics, no behavioural element), the loop filter's RTL in XSPICE
d_cosim, (m, n) = (23, 7), 596.875 MHz. `make loop-full CORNER=tt` runs
`benches/loop/run.sh full`: the band sweep (transistor DCO with bias_gen), the transistor
pre-runs of this deck at two fine codes (loop open, the filter held by its preset), then the
settling run: presets, tracking gear (start-in-tracking, KP 4 LSB, KI 1/8 LSB from the
measured gain of 19.8 kHz per LSB), the reference placed 100 ps after fb's first edge,
3.2 us. The run writes what it has every 100 ns (`full_part.raw`);
`python3 benches/loop/loop.py partial --work DIR` reads that out.

## The recorded run

- Ran: the settling run of `benches/loop/loop.py full` at tt, on the netlists of the ten
  cells at commit 6ed891b, with the loop bench's own band sweep and pre-runs of the same
  decks (read again, unchanged), by hand outside signoff with the kit's tt corner
  (the header that `benches/loop/header.sh tt` writes).
- Presets from the pre-run: band 11, fine code 1490 (f(1240) 591.937 MHz, f(1336)
  593.836 MHz); the ring rail starts at its running mean from the pre-runs.
- Time: about 11 s of CPU for each simulated ns (1295 PSP devices, 10 ps largest step,
  under the load of other runs on the machine), so the 3.2 us run needs some 10 hours of
  one core. The helper's session ended long before that: **the run did not finish, and no
  settle_us or hold_error_ps from the whole transistor loop is claimed.**
- What it reached (first checkpoint, 0.1 us of the closed loop, 3 reference cycles):
  fb - ref at the BBPD's inputs -88.4, -81.0, -65.8 ps, fine code 1490, 1486, 1485: the
  loop corrects in the right direction from its start.

## Failures met on the way (each in the project's failure notes)

- The operating point of the whole top failed without `rshunt` (100 Mohm from every node).
- The DCO drifted 0.6% over 100 ns after its start until the ring rail got an initial
  condition at its running mean.
- The first checkpoint scheme stopped at every resume (a met `stop when` stays armed); each
  stop is now deleted before the next.
- The reference was placed 88 ps, not 100 ps, after fb: fb's edge time is extrapolated from
  the pre-runs (codes 1240 and 1336) out to code 1490, since the band sweep's code estimate
  (1288) was taken on a drifting DCO; the same offset shows in the loop bench's step run.
