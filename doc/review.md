# Design review findings and what covers them

The design review of the plan found R1–R14 (the design review of the architecture); each fix
is in the plan. This table names, for each finding, the test or run of this project that
covers it, and its status now. "Covered" means the named run exists and was run; its figure
is in the README's results table with the run that made it.

| id | finding | test or run that covers it here | status |
|---|---|---|---|
| R1 | bang-bang loop cannot pull in what band search leaves | model cases a full band step off, both band ends, every corner (lock_time) | open: logic and model work (mudlark_ctrl, model not built; on signoff/pending) |
| R2 | narrow fb pulse gives the BBPD the wrong sign | `divider` bench: `bbpd_sign_errors` with the real fb and real bbpd over ±T_ref/2; mod_counter's fb duty | covered: `bbpd_sign_errors` 0 of 6 reference phases over ±T_ref/2 (±0.3, ±8, ±19 ns) with the real fb into the real bbpd at tt, slow and fast; periods exact (divider_exact 0, divider_error 0.23 / 0.33 / 0.28 ps at tt / slow / fast; divider bench, signoff sim at commit a1ea98e) |
| R3 | lock detector reads cycle slipping as lock | logic bench and model case with a slipping loop | open: logic and model work (on signoff/pending) |
| R4 | DAC's RC filter inside the loop | `dco` bench: `dac_step_tau_ns` (code-step response, no filter in the code path); the behavioural DCO's lag τ in the loop | covered: `dac_step_tau_ns` 3.5 / 6.7 / 3.3 ns at tt / slow / fast (dco bench, signoff sim at commit 8275396), against the 40 ns reference period; the behavioural DCO in the loop carries the measured lag |
| R5 | supply path that static pushing misses | `dco` bench: `pushing_pct_per_pct` (static) and `pushing_tone_pct_per_pct` (2 mV 1 MHz tone), filter cap returned to VDD | covered: static pushing 0.016 / 0.029 / 0.027 %/%, with the 2 mV 1 MHz tone 0.027 / 0.024 / 0.040 %/% at tt / slow / fast (dco bench, commit 8275396); the tone figure is printed, its row (supply_jitter) waits for the model |
| R6 | out_buf loads two of the eight taps | `spice/dco.sp` puts equal receiver dummies on every tap; out_buf has its own decap; the `taps` bench (tap_spacing) is not built yet | partly: loads built; tap_spacing on signoff/pending |
| R7 | end bands declared failures | model cases at 595 MHz slow and 405 MHz fast; cal_fail case | open: logic and model work (on signoff/pending) |
| R8 | no output gate | `outbuf` bench: `runt_pulses` with oe opened and closed at several phases | covered for the cell: `runt_pulses` 0 at tt / slow / fast with oe opened and closed, duty 49.57–49.67 / 49.61–49.80 / 49.72–49.91 % into 1 pF (outbuf bench, signoff sim at commit d7a9445); the model's reprogramming, relock and disable cases wait for the model; a find: the oe synchroniser has no clear, so up to two cycles may pass when the DCO starts (on signoff/pending as out_buf_oe_clear) |
| R9 | ring start-up unguarded | `dco` bench: `start_ns` with no initial conditions at the extreme codes, every corner (row dco_start); tap_start with mismatch not built yet | partly: `start_ns` 23.0 / 31.2 / 19.2 ns at tt / slow / fast, no initial conditions, both extreme codes (dco bench, commit 8275396; row dco_start met); tap_start with mismatch samples waits for the taps bench (signoff/pending) |
| R10 | transistor loop does not fit CI | `loop` bench: two-run form, each figure naming its run; `make loop-full` recorded | partly: the `loop` bench is the two-run form (behavioural settling run fitted at that corner; ten reference cycles on `mudlark_analog` on transistors started in lock, 17.5 ps step) and prints the run of each figure; tt met (settle 0.56 µs, hold 14.5 ps, count 0, sign 0); fast: settle 0.48 µs, hold 17.2 ps, count 0, 4 sign errors; slow: no figure (CI's run of commit cfe8328); 42–44 CPU-minutes a corner; `make loop-full` not run on the present cells (all on signoff/pending) |
| R11 | presets from block decks miss the loop deck | `loop` bench: presets from a free-running pre-run of the same deck at that corner | partly: presets from the pre-run part of the same transistor deck at that corner; at tt the step run began at −17.3 ps as asked, but the DCO's start drift walked it to −77 ps over ten cycles; at slow the preset did not settle in 8 reads (signoff/pending: loop_settle, loop_start_drift) |
| R12 | bias filter breaks the ready time | `dco` bench: `ready_ns` and `fast_step_pct` | covered: `ready_ns` 657 / 790 / 523 ns and `fast_step_pct` −0.11 / −0.10 / −0.22 % at tt / slow / fast (dco bench, commit 8275396); the noise-budget line waits for the model (signoff/pending) |
| R13 | band overlap does not close in the fastest bands | `dco` bench: `overlap_min_pct` at every corner (row band_overlap), graded thermometer loads | covered: `overlap_min_pct` 10.9 / 10.2 / 11.5 % at tt / slow / fast (dco bench, commit 8275396; row band_overlap met at every corner); 15 graded thermometer loads in dco_core |
| R14 | cascode misses its pushing share at 0.3 V headroom | `dco` bench: `rout_kohm` at the slow corner; `pushing_pct_per_pct` (row pushing_slow) | covered: `rout_kohm` 3897 / 497 / 5143 kΩ at tt / slow / fast, static pushing at slow 0.029 %/% (row pushing_slow met; dco bench, commit 8275396); regulated base in dco_dac |

The second review's cases (issue "Cases from a second review of the plan") are recorded in
`doc/design_review.rst`.
