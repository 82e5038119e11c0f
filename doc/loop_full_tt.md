# The whole transistor loop (make loop-full CORNER=tt)

The specification's closed loop with every analog block on transistors: `mudlark_analog`
(all ten leaf cells as schematics, no behavioural element), the loop filter's RTL in XSPICE
d_cosim, (m, n) = (23, 7), 596.875 MHz. `make loop-full CORNER=tt` runs
`benches/loop/run.sh full`: the loop bench's band run (the transistor DCO with bias_gen alone,
one short deck a search point, then the plate run and the final run that measures the gain),
then one run of `mudlark_analog`. That run starts settled as the bench's step run does:
bias_gen and dco_dac at their operating point (en and fast high), the ring rail at its running
mean, and the off band loads' bottom plates at their running charge from the plate run (the
DCO's start drift came from those plates; the project's failure notes). Its pre-run part (loop
open, the filter held by its preset) reads the DCO at the band run's code and moves the preset
code by the band run's gain until the frequency is within 0.75 LSB of the target, then places
the reference 100 ps after the next fb edge and releases the preset (tracking gear from the
start, KP and KI derived once from the band run's gain, as in the bench's two runs), and runs
until |fb - ref| has stayed within 25 ps for 30 cycles plus a margin, or 3 us plus those cycles.
The run pauses every five reference cycles and writes what it has (`full_part.raw`);
`python3 benches/loop/loop.py partial --work DIR` reads that out.

## What exists and what did not run

- **Not run on the present cells.** The whole transistor loop has not run on the DCO current
  feed of commit 8275396 (regulated base, new bias_gen) or on any later cells, nor with the
  plates' initial conditions. No settle_us or hold_error_ps of the whole transistor loop is
  claimed. The make target's code path (band run with the plate run, the top's deck with the
  plates, one gain) is the step run's, which the loop bench runs at every corner.
- Its cost: the step run of the loop bench (the same top, the same deck, 25 ps largest step)
  takes about 1.8 s of CPU a simulated ns at tt alone on the machine (17.0 CPU-minutes for
  573 ns; loop bench at tt, commit 227cc96, build/run/loop/tt2) and about 3.1 s loaded, so
  3.2 us of settling is some 1.6 to 2.8 hours of one core, plus the pre-run part.
- In its place the loop bench (signoff, every corner) has the specification's two-run form:
  ten reference cycles of `mudlark_analog` on transistors started near lock with a 17.5 ps step
  (step_hold_ps, count_errors, sign_errors, analog_power_mw) and the settling run on the
  behavioural DCO and divider (that run's frequency, the band run's gain: settle_us,
  hold_error_ps). Its figures and their
  runs are in the bench's output (`signoff sim signoff/mudlark.toml loop --corner C`).

## The earlier partial run (older cells)

- Ran: the settling run of the whole loop at tt on the cells of commit 6ed891b (the DCO feed
  before commit 8275396), 10 ps largest step, by hand outside signoff with the kit's tt corner.
- Presets: band 11, fine code 1490; about 11 s of CPU a simulated ns under load; the run was
  stopped after its first checkpoint (0.1 us of the closed loop, 3 reference cycles):
  fb - ref -88.4, -81.0, -65.8 ps at the BBPD's inputs, fine code 1490, 1486, 1485, so the loop
  corrected in the right direction from its start. It says nothing of the present cells.

## Failures met on the way (each in the project's failure notes)

- The operating point of the whole top failed without `rshunt` (100 Mohm from every node).
- The DCO drifted 0.6% over 100 ns after its start until the ring rail got an initial
  condition at its running mean.
- Checkpoints of a long run stopped it at the first one (a met `stop when` stays armed).
- The ring's operating point fails at some codes and corners; the run is then retried with the
  other kick, then one LSB off.
- The reference was placed 88 ps, not 100 ps, after fb when the band sweep's code was read on
  a drifting DCO; the pre-run part now reads the frequency of the code in use until it is
  within 0.75 LSB.
- The DCO drifted about 1 kHz a ns after its start, then fell slowly, with bias_gen and
  dco_dac still: the off band loads' floating plates settling; the runs now start them at
  their running charge.
