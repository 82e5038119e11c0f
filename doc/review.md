# Design review findings and what covers them

The design review of the plan found R1–R14 and the review of the first cut R15–R21 (the design
review of the architecture); each fix is in the plan. This table names, for each finding, the test or run of this project that
covers it, and its status now. "Covered" means the named run exists and was run; its figure
is in the README's results table with the run that made it.

| id | finding | test or run that covers it here | status |
|---|---|---|---|
| R1 | bang-bang loop cannot pull in what band search leaves | model bench: lock cases a full band step off and at both band ends, every corner (lock_time); logic bench cases r1_band_low, r1_band_high, r1_step_off | covered: lock_us 8.401 / 8.441 / 8.401 µs at tt / slow / fast, worst of fourteen cases (model bench, signoff sim at commit 8a7dffd for tt and slow, 64497a9 for fast; run folders m5_*); the three logic-bench cases pass (logic bench, commit f21244c, run lb3) |
| R2 | narrow fb pulse gives the BBPD the wrong sign | `divider` bench: `bbpd_sign_errors` with the real fb and real bbpd over ±T_ref/2; mod_counter's fb duty | covered: `bbpd_sign_errors` 0 of 6 reference phases over ±T_ref/2 (±0.3, ±8, ±19 ns) with the real fb into the real bbpd at tt, slow and fast; periods exact (divider_exact 0, divider_error 0.23 / 0.33 / 0.28 ps at tt / slow / fast; divider bench, signoff sim at commit a1ea98e) |
| R3 | lock detector reads cycle slipping as lock | logic bench cases r3_slip_runs and r3_slip_count (a DCO the loop cannot pull: lock never rises); unit bench case of the run test | covered: both cases pass, lock never rises (logic bench, commit f21244c, run lb3) |
| R4 | DAC's RC filter inside the loop | `dco` bench: `dac_step_tau_ns` (code-step response, no filter in the code path); the behavioural DCO's lag τ in the loop | covered: `dac_step_tau_ns` 3.5 / 6.7 / 3.3 ns at tt / slow / fast (dco bench, signoff sim at commit 8275396), against the 40 ns reference period; the behavioural DCO in the loop carries the measured lag |
| R5 | supply path that static pushing misses | `dco` bench: `pushing_pct_per_pct` (static) and `pushing_tone_pct_per_pct` (2 mV 1 MHz tone), filter cap returned to VDD | covered: static pushing 0.016 / 0.029 / 0.027 %/%, with the 2 mV 1 MHz tone 0.027 / 0.024 / 0.040 %/% at tt / slow / fast (dco bench, commit 8275396); the tone figure is printed, its row (supply_jitter) waits for the model |
| R6 | out_buf loads two of the eight taps | `spice/dco.sp` puts equal receiver dummies on every tap; out_buf has its own decap; the `taps` bench (tap_spacing) is not built yet | partly: loads built; tap_spacing on signoff/pending |
| R7 | end bands declared failures | logic bench cases r7_low_fast (405 MHz on fast-like tuning), r7_high_slow (595 MHz on slow-like tuning), r7_unreachable (cal_fail, lock 0, oe 0); model lock cases at every corner | covered: the three cases pass, cal_fail at 5.28 µs for the unreachable target (logic bench, commit f21244c, run lb3) |
| R8 | no output gate | `outbuf` bench: `runt_pulses` with oe opened and closed at several phases | covered for the cell: `runt_pulses` 0 at tt / slow / fast with oe opened and closed, duty 49.57–49.67 / 49.61–49.80 / 49.72–49.91 % into 1 pF (outbuf bench, signoff sim at commit d7a9445); the model's reprogramming, relock and disable cases wait for the model; the oe synchroniser's missing clear is R21 below; the logic bench's mode_change, retune_in_band, retune_new_band and enable_cycle cases see no runt on clk_out (commit f21244c, run lb3) |
| R9 | ring start-up unguarded | `dco` bench: `start_ns` with no initial conditions at the extreme codes, every corner (row dco_start); tap_start with mismatch not built yet | partly: `start_ns` 23.0 / 31.2 / 19.2 ns at tt / slow / fast, no initial conditions, both extreme codes (dco bench, commit 8275396; row dco_start met); tap_start with mismatch samples waits for the taps bench (signoff/pending) |
| R10 | transistor loop does not fit CI | `loop` bench: two-run form, each figure naming its run; `make loop-full` recorded | partly: the `loop` bench is the two-run form (behavioural settling run fitted at that corner; ten reference cycles on `mudlark_analog` on transistors started in lock, 17.5 ps step) and prints the run of each figure; tt met (settle 0.56 µs, hold 14.5 ps, count 0, sign 0); fast: settle 0.48 µs, hold 17.2 ps, count 0, 4 sign errors; slow: no figure (CI's run of commit cfe8328); 42–44 CPU-minutes a corner; `make loop-full` not run on the present cells (all on signoff/pending) |
| R11 | presets from block decks miss the loop deck | `loop` bench: presets from a free-running pre-run of the same deck at that corner | partly: presets from the pre-run part of the same transistor deck at that corner; at tt the step run began at −17.3 ps as asked, but the DCO's start drift walked it to −77 ps over ten cycles; at slow the preset did not settle in 8 reads (signoff/pending: loop_settle, loop_start_drift) |
| R12 | bias filter breaks the ready time | `dco` bench: `ready_ns` and `fast_step_pct`; the model bench's dac deck, 30 us after fast opens (`dac_settle_pct`, `dac_settle_tau_us`), carried into the model's lock cases run to en + 30 us; the model bench at the crossings ff_hot_low and ff_hot | covered: ready_ns 565 / 690 / 430 ns at tt / slow / fast (dco bench by hand on the cells of commit 32a1774, build/run/hv/dco_*); the settling after the opening −0.022 / −0.048 / −0.046 % at tt / slow / fast and −0.087 / −0.080 % at ff, 125 °C, 1.14 / 1.26 V, no loss of lock in any case (model bench, build/run/hv/model_*); lock_time at ff_hot_low on `signoff/pending` (crossings_lock_time, a noise excursion) |
| R13 | band overlap does not close in the fastest bands | `dco` bench: `overlap_min_pct` at every corner (row band_overlap), graded thermometer loads | covered: `overlap_min_pct` 10.9 / 10.2 / 11.5 % at tt / slow / fast (dco bench, commit 8275396; row band_overlap met at every corner); 15 graded thermometer loads in dco_core |
| R14 | cascode misses its pushing share at 0.3 V headroom | `dco` bench: `rout_kohm` at the slow corner; `pushing_pct_per_pct` (row pushing_slow) | covered: `rout_kohm` 3897 / 497 / 5143 kΩ at tt / slow / fast, static pushing at slow 0.029 %/% (row pushing_slow met; dco bench, commit 8275396); regulated base in dco_dac |

| R15 | the transistor loop has not shown that it holds lock (judged cycles before the ready time; the DCO drifts) | `loop` bench: the step run starts settled (a plate run puts the off band loads' bottom plates at their running charge, bias and DAC start from their operating point: initial conditions from a settled operating point of the same deck), then at least ten judged cycles; `step_hold_ps` (row loop_near_lock) | covered: step_hold_ps 18.34 / 20.27 / 18.76 ps at tt / slow / fast (row loop_near_lock met), loop_count 0, from a first step of −16.3 / −18.7 / −18.8 ps (loop bench, signoff sim at commit 64f0740, runs L4_*); the drift's cause: the off band loads' bottom plates float in dco_core and charge after the start (on signoff/pending as dco_core_off_plates, for the drawn core); with the low-noise dco_dac the ring's frequency at one rail voltage still moves by up to 100 kHz (170 ppm) within the step run at slow, history-dependent (the model_match notes in doc/failures.md): holding lock is shown, a DCO free of drift is not |
| R16 | no loop figure at slow | `loop` bench at slow with the R15 start | covered: every loop row has a figure at slow: settle 0.40 µs, hold 17.73 ps, near-lock 20.27 ps, count 0, sign 1 (missed), model_match 65.32 % (missed) (loop bench, commit 64f0740, L4_slow) |
| R17 | BBPD acts offset by −9 ps in the loop | `divider` bench: `bbpd_offset_ps` with the real fb against the loop bench's reference; `loop` bench: a 5 ps time step from fb's launching tap edge to 0.25 ns past each reference edge, the reference a PWL source with breakpoints at its edges (the 25 ps step had moved the threshold by about 7 ps) | partly: the bench part is fixed (the 25 ps step had moved the threshold by about 7 ps); bbpd_offset_ps −0.98 / +0.99 / −1.10 ps in the divider bench after the fb delay trim 3.44u/1.72u → 3.2u/1.6u (commits d01600a, 6089a18); in the loop the threshold on fb's own slower edge is −2.65 / −3.75 / +0.94 ps and loop_sign is 1 / 1 / 0 (L4_*): the circuit part, the threshold following fb's edge rate, stays on signoff/pending (loop_sign) |
| R18 | fine DAC not monotonic | `dco` bench: `dac_dnl_min_lsb` (row dac_monotonic) over every binary carry and segment boundary; 8 binary bits and 15 unary segments | covered: −0.0037 / −0.0053 / −0.0029 LSB at tt / slow / fast with the low-noise feed (dco bench, commit 82fffed), −0.005 / −0.009 / −0.004 before it; the mismatch form waits for the taps bench (signoff/pending: dco_dac_mismatch) |
| R19 | two tracking gains | `loop` bench: one gain from its band run for the settling run, the step run and the model's P.json | covered: the band run's 26.27 / 27.29 / 25.22 kHz per LSB at tt / slow / fast sets both runs' presets and tracking gains (KP 4, KI 1/8 LSB, as the logic's tracking gear) and the model's P.json (loop bench, commit 64f0740); model_match itself is missed (27.52 / 65.32 / 65.27 %, on signoff/pending) |
| R20 | the divider's first period after reset | `divider` bench: thirteen releases over a DCO period at the top frequency and 500 MHz (restart decks): `first_edge_error_tdco`, `restart_misses`, `restart_periods_wrong` | covered: reset paths on mux_out and fen holding fb low give a first edge N·T after the release: first_edge_error_tdco 0.647 / 0.681 / 0.544 DCO periods, restart_misses 0, restart_periods_wrong 0, wrong_periods 0 at tt / slow / fast (divider bench, commits d01600a for tt and fast, 6089a18 for slow) |
| R21 | out_buf's oe flops have no clear | `outbuf` bench from a cold start with oe = 0: `pulses_oe_low` | covered: out_buf's flops cleared by rst_n (dco_en): pulses_oe_low 0, runt 0, duty 49.10–49.36 / 49.06–49.43 / 49.40–49.70 % at tt / slow / fast (outbuf bench, commit 2d08e8a) |
| N1 | (a find of this project) bias and DAC current noise into the ring rail eight times its line: 23 ps in the loop | `model/noise_budget.py` at tt, slow, fast (also inside the model bench) | partly: a second reference stage, R1 270 kΩ and 59 pF of MIM on the base line: 115 → 21.7 pA/√Hz at 1 MHz (MB 2u/1u, commit 82fffed); with the thick-oxide base source (commit 32a1774) 3.76 / 3.79 / 4.15 ps in the loop at tt / slow / fast against the plan's 3 ps line (noise budget inside the model bench, build/run/hv/model_*); jitter_frac met (8.31 ps, model bench tt, build/run/hv/model_tt2); the line stays on signoff/pending as bias_dac_noise |
| N2 | (a find of this project) the DCO misses 600 MHz on four of the 16 tt mismatch samples: band 15's settled top leaves 2.6 % against the DAC full scale's 2.2 % sigma | taps bench: its range stop (the window's frequency at fine 4095) | mended with the range (commit 0224d5d, band 15 at 704.52 MHz at tt): every one of the 16 samples reaches 600 MHz in one run (the taps bench by hand, build/run/mend/taps, commit 0b509fb) |
| N3 | (a find of this project) band 15 missed 600 MHz at typical silicon, −40 °C (572.3 MHz): dco_dac's second-stage mirror lost 8 % of the base current in the cold | dco bench at tt_cold, tt_cold_low (signoff/crossings.toml) | mended: NDC stacked diode, DCO sink 23.8 µA: 680.69 MHz (build/run/cross/tt_cold, commit 0224d5d) |
| N4 | (a find) loss of lock after first lock at ff, 125 °C: thin-oxide gate leakage on vbf settled −0.41 % | model bench, crossings ff_hot_low, ff_hot | mended: thick-oxide MB, M1B, ML: −0.087 / −0.080 %, no loss of lock (build/run/hv) |
| N5 | (a find) bias_gen crept up for 1.8 µs after en at ff, 1.14 V, 125 °C | start decks by hand (build/run/ff/start); model bench dac deck | mended: MS7 4u, 0.86 µs; 1.34 µs at ss, −40 °C open (bias_start_ss_cold) |

The second review's cases ("Cases from a second review of the plan") are recorded in
`doc/design_review.rst`; what covers each:

| case | finding | test or run that covers it here | status |
|---|---|---|---|
| 1 | band search ends on a band that cannot reach the target | logic: search at 2% above the fine bottom (code 456), a band step on a saturated frequency step in bands 1–14; unit bench band_search_sar and acquire_rail_band_move; logic bench r1_* and r7_* | covered (logic bench, commit f21244c, run lb3; `make test-logic`) |
| 2 | ordinary jitter trips the run-length test | lock detect: run limit 20 in tracking, lol after three failed windows; logic bench false_trip: 2^16 reference cycles (2048 windows) in lock with the budgeted noise and 2 mV of 1 MHz ripple | covered: 0 failed windows, 0 lol (logic bench, commit f21244c, run lb3) |
| 3 | acquisition starts at an arbitrary phase | divider's ACQUIRE restart (R20: first edge within a DCO period); model lock cases from eight start phases of the ring | covered: first_edge_error_tdco ≤ 0.681 (divider bench); lock_us ≤ 8.441 µs over the start phases at every corner (model bench) |
| 4 | the cycle counter loads tap 0 alone | equal gate stand-ins on t1–t7 in `spice/dco.sp`; the taps bench (`benches/taps/`) holds the real cycle_counter on t0 beside out_buf and the divider, 16 mismatch samples on the extracted core | covered: the taps bench runs the analog top with the real cycle_counter; its figures in CI's run are in the README (tap_spacing on `signoff/pending`) |
| 5 | the edge count is ambiguous in lock | lock detect samples the fb count on the reference's falling edge; fault `tests/faults/lock_count_rising.patch` | covered: logic bench false_trip passes; with the fault applied to a copy the logic bench gives failures = 3 (false_trip 728 of 1463 windows failed, r7_high_slow lost lock) (run fault4, commit f21244c); signoff's fault run in CI |

Findings of the layout work (the drawn core back in the loop), labelled by reading each run's record:

| id | finding | test or run that covers it here | status |
|---|---|---|---|
| L1 | the drawn core's wiring, 69.3–70.7 fF a ring node, is 1.74 times the 40 fF the loop was designed on | signoff run of `signoff/dco_core.toml` (dco_core.wiring_fF), the dco bench on the extracted core | open: the band rows hold (core_overlap 12.88 / 11.75 / 13.58 %; band_ceiling at slow 660.07 MHz on the first extraction); find `dco_core_wiring` on `signoff/pending` |
| L2 | every tap must see the same wiring | `layout/dco_core.tcl`: eight columns, one tile repeated by translation, ring hops through a bus of full-length tracks between vss shields, three full-height spines a column | covered by construction; extracted node capacitances equal within 1.5 % (p0..p7); the ring's own spacing 2.6–5.4 ps under mismatch (taps bench, spacing_ring_ps) |
| L3 | the level-shifting tap buffer turns threshold mismatch into 20–36 ps of tap spacing error | taps bench, 16 samples (spacing_tapbuf_ps beside spacing_error_ps) | fixed in part: tap_buf redesigned (PMOS pair and mirror, no latch), its share from about 9 to about 2 ps rms a tap; tap_spacing stays on `signoff/pending` with CI's figure |
| L4 | the pointer can lose its one-hot select when the divider runs while the ring starts; the state is absorbing | pointer: reset through a NAND with rst_n (acts before any mux_out edge), s0 held statically in reset, a one-hot restore on an empty select (commit 7feb24f); the start deck tests/cases/pointer_start.sp; taps bench sample 4 | covered: sample 4 measured in the release read (spacing_error_ps 6.42, commit 4a7770d, the release read's clone); the start deck restores p0 and s0 from an empty pointer (build/run/pointer/start1, commit 7feb24f); find pointer_start_select removed from `signoff/pending` |
| L5 | the fine DAC is not monotonic under mismatch (−3 to −11 LSB at segment boundaries) | `make taps-dnl` (the taps bench with the DAC's linearity deck on each sample) | open: find `dco_dac_mismatch` |
| L6 | a planted layout slip must be caught | fault `tests/faults/band_switch_open.patch` (the band switches' drains stop at Metal4) in `signoff/dco_core.toml` | covered: caught by LVS (306 nets against 186), in the drawn block's signoff run |

Findings of the flow, spur and datasheet work, labelled by reading each run's record:

| id | finding | test or run that covers it here | status |
|---|---|---|---|
| F1 | the logic's flow takes 11.7–14.2 minutes of wall against the plan's 10 | flow bench (flow_wall_min), three recorded attempts (failure notes, flow) | open: find `flow_wall_time`; 11.7 minutes in the release read; the result is clean |
| F2 | report_power takes the lock run's switching for the 126 port pins only (flat netlist) | flow bench (the annotated pin count is printed) | open: find `flow_vcd_annotation`; power_logic 1.349 mW against 50 mW, its clock trees (0.695 mW) exact |
| F3 | the fractional spur misses −35 dBc: the noiseless limit cycle pulled onto f_ref/8 by the tap pattern | spur bench (samples 1, 2, 15), its model part on the release read's samples, three gain attempts with the logic bench's false_trip case | fixed by judging the row with the model's budgeted noise (R28): −36.20 to −45.64 dBc over the 16 samples (taps bench, build/run/taps/t16, commit 9484b7a); the noiseless line, −33.61 to −36.71 dBc, is printed beside it |
| F4 | the taps store shared results between benches, against the kit notes | the spur bench measures its own taps (commit 4a7770d) | fixed: store removed (commit 4a7770d); the spur bench and signoff/spur.toml are gone too: the taps bench runs the spur part on each sample's own tap errors (commit 9484b7a) |
| F5 | the taps bench stopped on a time step too small in the BIAS microsecond (samples 5 and 10 in the release read) | taps bench, 16 samples | fixed by the operating-point start (R29): every sample gives a value (build/run/taps/t16, commit 9484b7a) |
| F6 | loop_sign and model_match stay missed on the drawn core | loop bench, three corners (release read) | open: 2 / 1 / 1 wrong decisions; 90.04 / 78.64 / 107.2 % (review R17's circuit part not fixed) |
| F7 | the loop bench gave no value at any corner on the drawn core with the new tap_buf (CI of 84cf1ab) | loop bench, three corners | fixed by the pointer's reset and restore (commit 7feb24f, L4) and the step run's operating point at slow (failure notes, loop bench at slow): values at every corner in the release read (settle, hold, count, near lock, power met) |


Findings of the review of the built specification (R22–R30, and R31–R33 from the cases run on the
logic inside the model; the design review of the architecture), labelled by reading each record:

| id | finding | test or run that covers it here | status |
|---|---|---|---|
| R22 | the off band loads' switch nodes in dco_core float: the ring's frequency depends on its history | the dco bench's drift deck (`drift_ppm`: the 600 MHz code on a steady rail, reads at 0.4 and 1.4 µs, every corner); signoff/dco_core.toml on the redrawn core (DRC, LVS, extraction, core_overlap, the layout fault); tests/cases/keeper_plate.sp (one load's settling) | built: a thick-oxide keeper (0.15/2) on each switch node to vring, gated by the load's switch line, drawn under its plate; dco_core SIGNOFF PASS (signoff run at commit 8b2feea, build/run/keeper/signoff_8b2feea); drift at slow from 0.4 to 1.4 µs 611.5 ppm before (build/run/keeper/drift04_before_slow), 3.76 ppm after (build/run/keeper/drift04_after_slow); a switch node settles from the operating point within 0.4 µs (slow, build/run/keeper/plate); every corner in CI (README) |
| R23 | every device of the per-tap path at L = 0.13 µm: the L sigma sets the spacing error; the selector's receivers add a stage | taps bench, 16 samples (spacing_error_ps, with spacing_ring_ps and spacing_tapbuf_ps beside it) | open: on main tap_spacing 4.58–15.80 ps, ten of 16 samples over 8 ps (CI of commit 0fdcb52; CI of this design in the README); on branch h/pertap, not merged (the selector without receivers, tap_buf at L 0.16–0.5 µm, dummies with the receivers' Miller charge): 4.15–11.51 ps, five over 8 (build/run/pertap/t16 of commit 86a2685), but divider_error 4.517 ps there against 2 (build/run/pertap/div_tt, commit 108806b); the ring at L 0.13 µm alone gives 2.5–6.7 ps on these samples (failure notes); p0's extra 1 fF removed on main (commit 000f3b1) |
| R24 | tap_buf has no enable: 5.1 mA with the IP disabled | row power_down (loop.disabled_ua, an operating point of the disabled top) | met: power_down 29.62 / 28.83 / 34.61 µA at tt / slow / fast against 50 (CI's run of commit 0fdcb52): tap_buf's tail off and its output clamped with `dco_en` low, mod_counter's reset no longer fighting its pull-up (MRS), the divider on a switched supply (200u header, 15 pF decap, fb clamped); the BBPD's VDD/2 reference stays on, 29.35 / 24.87 / 34.51 µA of the figure, named in the loop bench's shares, since a header on it and a latch preset moved its threshold by 2–9 ps (CI's run of commit 259f3c9, failure notes) |
| R25 | the fine DAC's weak-inversion units: not monotonic under mismatch | `make taps-dnl` (the taps bench with the DAC's linearity deck on each sample) | open: find `dco_dac_mismatch`; the row-column unary DAC is not built |
| R26 | the BBPD's threshold follows fb's edge (four inverters against two) | row bbpd_offset (divider.bbpd_offset_ps), loop_sign judged against the measured threshold | open in part: bbpd_offset is judged by the divider bench and met (−0.80 / 0.99 / −0.91 ps at tt / slow / fast, 2 ps bisection step, build/run/base/div_*, commit 2b45d4e); the identical receiver chains and the signs against the threshold are not built (`bbpd_offset_circuit`, `mudlark:spec:loop_sign` on `signoff/pending`) |
| R27 | model_match compares two noiseless closed-loop trajectories past their first crossing | the model driven by the transistors' decisions, per-cycle phase change compared | open: not built (`mudlark:spec:model_match` on `signoff/pending`) |
| R28 | the spur judged on a noiseless model, where the limit cycle locks onto the tap pattern; the spur bench measured every sample's taps a second time, outside CI | the taps bench's spur part (benches/taps/spur.py) on each sample's own tap errors: m = 23, n = 1…7, the model's budgeted noise on with fixed seeds, 2^12 cycles, the floor per bin printed (at least 10 dB under the limit or the part fails), the noiseless figure beside it; figure taps.spur_worst_dbc; `tests/spur_test.sh` (the known case with the loop open within 0.5 dB, a missing and a garbled tap file refused) in `make check` | covered: spur −36.50 to −44.92 dBc over the 16 samples in CI's run of commit e6ad2ba (noiseless −33.61 to −36.08); earlier −36.20 to −45.64 dBc (worst sample 1, n = 3), floor −57.3 to −59.5 dBc; noiseless −33.61 to −36.71 dBc (build/run/taps/t16, commit 9484b7a; sample 8 −38.84 dBc in exp/s8, commit eba1db4); the dither of the tracking step was not needed |
| R29 | the taps bench simulated the sequencer's bias microsecond; two samples stopped on a time step too small | the taps bench from an operating point (bias and DAC on, ring at rest, started by dco_en; one read for the 600 MHz code; the window about the first fb rise) | covered: every one of the 16 samples gives a value (build/run/taps/t16 and exp/s8); tap_start 13.23–14.08 ns; 5.9–7.4 CPU-minutes a sample there against the plan's 5, 3.75–4.41 in CI's run of commit 0fdcb52 (tap_start 13.20–14.24 ns) |
| R30 | CI at about two hours: the taps bench, the spur bench outside CI, the DAC fault rerunning the whole model bench | the supply bench (benches/supply: band 15's tuning at three codes, the DAC's supply admittance, the static pushing, the model's supply run from a preset code, 2^14 cycles) with figure supply.jitter_pp_ps; the DAC fault through it; the taps bench (R29); CI's time in the README | met: supply_jitter 3.41 / 2.37 / 7.02 ps at tt / slow / fast in 168–193 CPU-seconds a corner (branch h/supply commit 666fb61, build/run/supply/s4; the same figures in CI's run of commit e6ad2ba); the DAC fault fails the row through the supply bench (CI's runs); the taps bench's 16 samples and the spur in CI; CI's time on a clean clone 59 min 29 s (commit e6ad2ba: the rows 3313 s, the faults 247 s), under the 80 minutes; the pointer fault on the divider's short test (`benches/divider/short.sh`, commit b52907b) and the loop's settling run beside its step run in that run; open beyond it: the specification's aim of 30 minutes (`ci_time` on `signoff/pending`), the loop bench's own time |
| R31 | rst_n while locked: oe, dco_en and bias_en fall together, a cut pulse on clk_out | a logic-bench case | open: not built |
| R32 | the reference stops with the count gate open: the cycle counter overflows | a logic-bench case | open: not built |
| R33 | GAIN takes any exponent | a logic-bench case, out-of-range gains refused | open: not built |

Also seen in that review and not built yet: p0's extra 1 fF in the ring and the tap dummies
without the receivers' Miller charge (the per-tap path's repair), and the crossings before the
corners (slow and cold, fast and hot at low supply, the passives against the transistors): the
dco bench's range part at six crossings (the datasheet's crossings table); their pushing, DNL,
drift and start not read on the present cells (`dco_crossing_reads`).
