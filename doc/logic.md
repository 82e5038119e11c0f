# mudlark_ctrl: the logic still to be built

The logic of mudlark-phase (sequencer, band search, frequency step, lock detect, mode,
registers) is planned in the architecture, section 4, and is not built yet: only its loop
filter `rtl/dlf.sv` exists, and it runs inside the ngspice loop through d_cosim. This page
holds the rules that the logic must keep beyond the architecture's text, each from a case
of the design review that held for the plan (the project's review record,
`doc/design_review.rst`). Each rule's case stands on `signoff/pending` until the logic and
its model case exist.

## Band search and frequency step

- **Search code.** The band search compares each band at a fine code set about 2% in
  frequency above the fine range's bottom (half the spare range above the largest band
  step), not at mid-code: at mid-code a target just above band b's top and inside band b+1
  makes the SAR reject b+1 and end on b, which cannot reach it. At the bottom code a target
  can instead be left on the lower rail of the chosen band.
- **Saturating step.** When the frequency step (FREQ) saturates the fine code in bands 1 to
  14, the logic moves one band in the direction of the saturation and repeats FREQ; only a
  saturation at band 0 (low) or band 15 (high) is FAIL (`cal_fail`). The move is bounded (at
  most two band moves a calibration) so that a DCO that cannot reach the target still ends in
  FAIL rather than cycling.
- Model cases that cover it: a target just above a band's top at the search code; targets at
  both ends of every band; 405 MHz at fast and 595 MHz at slow (review R7).

## Lock detect in tracking gear

- **Run limit by gear.** The run test (no run of more than R equal decisions in a 32-cycle
  window) takes R from a register per gear: R = 6 in acquisition, R = 20 in tracking, where
  the loop's own noise makes runs of 7 to 10 common (a fair coin gives a run of 7 or more in
  about one 32-decision window in five; a run of 21 or more in about one in 160,000).
- **Loss of lock needs persistence.** In TRACK, lol rises for the run or count test only after
  three consecutive failed windows; a rail of the fine code for 16 cycles or a lost reference
  still raises lol at once. A single noisy window never drops `oe`.
- Model cases that cover it: the false-trip rate over at least 2^16 reference cycles in lock
  with the budgeted jitter and with 2 mV of 1 MHz supply ripple (zero trips); a slipping loop
  must still never claim lock (review R3).
