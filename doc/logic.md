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

## Start of acquisition

- **Divider restarted at the reference edge.** On entry to ACQUIRE the logic restarts the
  divider (`div_rst_n` low for three reference-synchronised DCO cycles, released at a reference
  edge) with the modulus counter's count preset so that the first fb edge comes one period
  N·T after the release, less the release latency. The divider bench measures that latency:
  the first fb edge follows the fourth t0 rise after the release by 0.53, 0.75 and 0.38 ns at
  tt, slow and fast, so the preset skips those four DCO cycles and fb starts within about one
  DCO period of the reference, not anywhere in ±20 ns after the 36 cycles of FREQ.
- Model cases that cover it: lock time from the worst start phase (±T_ref/2) at every corner,
  beside the plan's few settings. Without the restart, the acquisition gear (KP 64, KI 8 LSB at
  20 kHz per LSB) needs 183 reference cycles (7.3 µs) from a 15 ns start and 233 (9.3 µs) from
  20 ns to hold within its 250 ps pull-in band (`model/acquire_start_phase.py`), against the
  1.2 µs budgeted.

## Lock detect: the edge count

- **Count sampled half a period away.** The fb Gray counter that the lock detector reads is
  sampled on the reference's falling edge, half a reference period from the locked fb edge,
  and passed to the ref-rising logic through the synchroniser. Sampled on the rising edge, on
  which fb's edges sit in lock, a 32-cycle window counts 31, 32 or 33 at random: about one
  window in two is not 32 with 8.5 ps of jitter (`model/acquire_start_phase.py`, 10,000
  windows, fixed seed), against none sampled on the falling edge.
- Model cases that cover it: the count test in lock with noise (no failed window), and with
  the fb-to-ref path skew of the layout.
