# Design review findings and what covers them

The design review of the plan found R1–R14 (the design review of the architecture); each fix
is in the plan. This table names, for each finding, the test or run of this project that
covers it, and its status now. "Covered" means the named run exists and was run; its figure
is in the README's results table with the run that made it.

| id | finding | test or run that covers it here | status |
|---|---|---|---|
| R1 | bang-bang loop cannot pull in what band search leaves | model cases a full band step off, both band ends, every corner (lock_time) | open: logic and model work (mudlark_ctrl, model not built; on signoff/pending) |
| R2 | narrow fb pulse gives the BBPD the wrong sign | `divider` bench: `bbpd_sign_errors` with the real fb and real bbpd over ±T_ref/2; mod_counter's fb duty | TBD |
| R3 | lock detector reads cycle slipping as lock | logic bench and model case with a slipping loop | open: logic and model work (on signoff/pending) |
| R4 | DAC's RC filter inside the loop | `dco` bench: `dac_step_tau_ns` (code-step response, no filter in the code path); the behavioural DCO's lag τ in the loop | TBD |
| R5 | supply path that static pushing misses | `dco` bench: `pushing_pct_per_pct` (static) and `pushing_tone_pct_per_pct` (2 mV 1 MHz tone), filter cap returned to VDD | TBD |
| R6 | out_buf loads two of the eight taps | `spice/dco.sp` puts equal receiver dummies on every tap; out_buf has its own decap; the `taps` bench (tap_spacing) is not built yet | partly: loads built; tap_spacing on signoff/pending |
| R7 | end bands declared failures | model cases at 595 MHz slow and 405 MHz fast; cal_fail case | open: logic and model work (on signoff/pending) |
| R8 | no output gate | `outbuf` bench: `runt_pulses` with oe opened and closed at several phases | TBD |
| R9 | ring start-up unguarded | `dco` bench: `start_ns` with no initial conditions at the extreme codes, every corner (row dco_start); tap_start with mismatch not built yet | TBD |
| R10 | transistor loop does not fit CI | `loop` bench: two-run form, each figure naming its run; `make loop-full` recorded | TBD |
| R11 | presets from block decks miss the loop deck | `loop` bench: presets from a free-running pre-run of the same deck at that corner | TBD |
| R12 | bias filter breaks the ready time | `dco` bench: `ready_ns` and `fast_step_pct` | TBD |
| R13 | band overlap does not close in the fastest bands | `dco` bench: `overlap_min_pct` at every corner (row band_overlap), graded thermometer loads | TBD |
| R14 | cascode misses its pushing share at 0.3 V headroom | `dco` bench: `rout_kohm` at the slow corner; `pushing_pct_per_pct` (row pushing_slow) | TBD |

The second review's cases (issue "Cases from a second review of the plan") are recorded in
`doc/design_review.rst`.
