# mudlark-phase datasheet

A fractional bang-bang PLL clock generator IP for IHP SG13G2 at 1.2 V: 400 to 600 MHz from a
25 MHz reference, f_out = (m + n/8) · 25 MHz, with no sigma-delta modulator: the divider hops
one tap of an eight-phase ring DCO later on n of every m DCO cycles. It calibrates itself at
every start (band search, a counted frequency step, then a two-gear bang-bang loop) and reports
lock, loss of lock and a failed calibration.

Every figure here names the run that made it. "CI" is the project's sign-off run (`.ci/run`,
`make check`: `signoff run` on `signoff/dco_core.toml` and `signoff/mudlark.toml`); the table
of rows by corner is written by `doc/datasheet.py` from one such run's values file. A figure
from a hand run names its commit and run folder. Figures of the model and the noise budget are
estimates, labelled so.

## Blocks

| block | what it is | view |
|---|---|---|
| bias_gen | current reference with start-up, two sinks: the DAC's, 23.8 µA at tt (the plan's 20 µA, raised with the DAC's full scale for the range in the cold), and a spare, 20 µA | schematic |
| dco_dac | PMOS current source into the ring's rail vring, I = I_base + code · I_lsb, 12-bit segmented code, a low-noise filtered base line (`fast` shorts the filters at start-up) | schematic |
| dco_core | four-stage differential ring (eight taps), 16 graded bands of switched loads, band decoder | **drawn** (Magic), extracted |
| tap_buf ×8 | a tap's restoring buffer: PMOS pair with mirror load and two inverters, equal load on every tap | schematic |
| phase_sel, pointer, mod_counter | the m + n/8 divider: eight-way tap selector, one-hot pointer, ÷m counter | schematic |
| bbpd | bang-bang phase detector: a StrongARM sense amplifier samples fb against VDD/2 on the reference's rising edge | schematic |
| cycle_counter | 10-bit ripple counter of DCO cycles on t0 over a gated window, for the band search and the frequency step | schematic |
| out_buf | the output clock from t0 and t4 (T/2 apart, set and reset) into the rated 1 pF, `oe` without runts | schematic |
| mudlark_ctrl | the logic: registers, sequencer, band search, frequency step, loop filter with two gears, lock / loss-of-lock, reference loss | SystemVerilog, synthesised and routed (OpenROAD) |

## Pins

The IP is delivered as two parts that connect pin for pin: the logic `mudlark_ctrl` (routed
standard cells) and the analog top `mudlark_analog` (hand-written SPICE level over the leaf cells).


| pin | dir | what it does |
|---|---|---|
| ref_clk | in | 25 MHz reference; clocks the logic and the register port |
| rst_n | in | asynchronous reset of the logic, active low |
| en | in | enable: high starts OFF → BIAS → DCO → SEARCH → FREQ → ACQUIRE → SHIFT → TRACK |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB-style register port (clocked by ref_clk) |
| prdata[31:0], pready, pslverr | out | register read data; pready always 1; pslverr on a refused write |
| clk_out | out | the clock, 400–600 MHz into up to 1 pF, gated by `oe` without runts |
| lock, lol, cal_fail | out | lock, loss of lock, calibration failed (target out of reach) |
| vdd, vss | supply | 1.2 V; the analog top's rail is fed from vdd through the DAC |

Between the logic and the analog top (inside the IP): bias_en, fast, dco_en, band[3:0],
fine[11:0], d[3:0] (m = 16 + d), n[2:0], frac_en, div_rst_n, cnt_gate, cnt_clear, oe (to the
analog top); fb, early, count[9:0] (back to the logic). With `dco_en` low (sequencer state OFF)
the tap buffers' tails and the divider's supply header are off and fb is held low; the BBPD's
VDD/2 reference (two 21 kOhm) stays on, about 29 uA of the analog top's current then (row
power_down).

## Registers

32-bit registers at byte addresses; the whole map with reset values and how each was chosen is
in the logic description, section Registers.

| addr | name | use |
|---|---|---|
| 0x00 | CTRL | enable, manual band and code (ovr), start in the tracking gear |
| 0x04 | DIV | m (16–24), n (0–7), fractional mode; m = 24 with n ≠ 0 refused; a change while running retunes |
| 0x08 | GAIN | loop filter exponents: KP, KI for acquisition and tracking (reset 128, 8 and 4, 1/8 LSB) |
| 0x0C | SEARCH | band-search window, search code |
| 0x10 | FSTEP | nominal DCO gain for the frequency step (fine LSB a count) |
| 0x14 | LOCK | lock window, run limits, rail margin |
| 0x18 | ACQ | acquisition limit |
| 0x1C | MAN | manual band and fine code |
| 0x20 | STATUS | lock, lol, cal_fail, error bit, band, fine, state, reference lost, gear |
| 0x24 | CAL | last count, band moves, failed acquisitions |

## Integer and fractional modes

The DIV register sets the mode; the same loop, gains and calibration serve both. Figures from
CI's run of commit e6ad2ba (`.ci/run` on a clean clone, 2026-12-24) unless named otherwise; the release read is `signoff run signoff/mudlark.toml --release` on a clean clone of commit 4a7770d, 2026-12-23.

| | integer | fractional |
|---|---|---|
| setting | n = 0 (or frac = 0), m = 16 … 24 | frac = 1, m = 16 … 23, n = 1 … 7 |
| output | 400 … 600 MHz | 403.125 … 596.875 MHz |
| step | 25 MHz (the reference) | 3.125 MHz (f_ref / 8); with the integer settings every 3.125 MHz step from 400 to 600 MHz |
| how | mod_counter divides by m; the pointer stays on one tap | on n of every m DCO cycles the pointer hops one tap later (T/8), so fb's period is (m + n/8) T: no sigma-delta, no divider quantisation noise |
| lock time, from enable (lock_time ≤ 10 µs), lock for good: the model's dco_dac carries its settling after `fast` opens and each case runs to en + 30 µs | worst 7.761 / 8.121 / 8.001 µs at tt / slow / fast, 8.121 / 7.761 µs at ff, 125 °C, 1.26 / 1.14 V ((24, 0) and (16, 0); the model bench on the cells of commit 32a1774, build/run/hv/model_*, tt with the bench of commit 6b3c6ff) | worst 8.321 / 8.721 / 8.361 µs at tt / slow / fast and 8.201 µs at ff, 125 °C, 1.26 V (twelve cases: (23, 7) at eight ring start phases, (16, 2), (20, 4) and both ends of the band nearest below 600 MHz; the same runs); no loss of lock after the first lock in any case at these corners and at ff, 125 °C, 1.14 V, where (16, 2) reads 27.041 µs all the same (one fb − ref excursion over 50 ps at 27 µs under the model's noise; `crossings_lock_time`); the thin-oxide base of commit 60e2254 lost lock there in 10 / 9 of the 14 cases (24.801 / 21.161 µs at 1.14 / 1.26 V, build/run/ffa/model_*) |
| jitter, rms, 2^16 reference cycles, model with the noise of every source (estimate) | jitter_int 8.13 ps at (24, 0), tt (≤ 15 ps, stretch) | jitter_frac 8.31 ps at (23, 7), tt (≤ 18 ps); both from the model bench on the cells of commit 32a1774, build/run/hv/model_tt2 |
| fractional spur (spur ≤ −35 dBc) | none from the divider: every fb edge comes from the same tap | met with the model's budgeted noise on all 16 tt samples: −46.88 to −37.31 dBc, each on its own measured tap errors (CI of commit 510dad5; −36.50 to −50.12 dBc on the cells before, the taps bench by hand, build/run/mend/taps, commit 0b509fb); −36.20 dBc worst at f_ref/8 (3.125 MHz), m = 23, n = 3, tt sample 1 in build/run/taps/t16 (commit 9484b7a) (the bang-bang limit cycle pulled onto f_ref/8 by the tap pattern, which the DCO's own noise breaks up); limit −35 dBc |
| supply jitter, 2 mV at 1 MHz on vdd (≤ 65 ps pp) | 4.78 / 3.02 / 4.73 ps pp at tt / slow / fast, (24, 0) (supply bench, CI's run of commit 510dad5) | |
| power at tt, 1.2 V | analog 7.69 mW (loop bench, 600 MHz, into the out_buf's load) + logic 1.35 mW (flow bench, routed, 600 MHz lock run) = 9.04 mW (goal ≤ 50 mW; CI's run of commit 510dad5) | the same within the logic's activity |

Start-up in both modes: OFF → BIAS (1 µs, the bias and DAC filters with `fast` shorting them) →
DCO (ring start) → SEARCH (band search on the cycle counter) → FREQ (a counted frequency step on the
fine code) → ACQUIRE (acquisition gear) → SHIFT (gear steps every 5 reference cycles) → TRACK (lock
and `oe` rise together). A write to DIV while running retunes (HOLD, then FREQ); a target out of
every band ends in FAIL with `cal_fail`.

## Area

| part | area | run |
|---|---|---|
| dco_core, drawn (Magic), the ring, latches, 15 band loads a node, band decoder | 115.6 × 117.7 µm = 13,610 µm² | `signoff run signoff/dco_core.toml` beside the release read (same clone), SIGNOFF PASS |
| mudlark_ctrl, routed (OpenROAD, sg13g2_stdcell) | die 200,534 µm², core 168,326 µm², cells 80,138 µm² (6,041 cells; the floorplan set at 45 % utilisation in flow/config.mk) | the release read (`signoff run signoff/mudlark.toml --release` on a clean clone of commit 4a7770d, 2026-12-23), flow bench |
| the other analog cells (bias_gen, dco_dac with 94 pF of MIM, tap_buf, divider, bbpd, cycle_counter, out_buf) | not drawn: schematics with estimated wire loads; dco_dac's MIM alone (C1 59, C2 22, CL 7.4, CIA 6 pF) is about 0.063 mm² | the schematic's sizes |

## Rows by corner

The table is CI's run of commit 510dad5 (the thick-oxide base of dco_dac, commit 32a1774); the
crossings are in the table below (hand runs).

<!-- rows: begin -->
Rows by corner from CI of commit 510dad5 (a clean clone, HOME unset; its build/signoff/mudlark/spec and build/signoff/dco_core/spec; SIGNOFF OPEN: tap_spacing, loop_sign and model_match open, each on signoff/pending) (table written by `doc/datasheet.py` from that run's
values.csv; tt: 1.2 V, 25 °C; slow: ss, 1.14 V, 125 °C; fast: ff, 1.26 V, −40 °C;
a sampled row gives the least and greatest over its samples at tt).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| band_floor: lowest DCO frequency: band 0 at the lowest fine code | ≤ 400 MHz | 295.5 | 269.1 | 336.1 | met |
| band_ceiling: highest DCO frequency: band 15 at the highest fine code | ≥ 600 MHz | 706.2 | 668.4 | 758.7 | met |
| band_overlap: smallest overlap of two adjacent bands over all 15 pairs, as a share of the upper band's lowest frequency | ≥ 3 % | 11.99 | 10.8 | 12.77 | met |
| pushing_slow: magnitude of DCO frequency change per 1% of supply, worst of the codes for 400, 500 and 600 MHz | ≤ 0.1 %/% | — | 0.0326 | — | met |
| dco_start: own: from dco_dac enable (bias running, no initial conditions) until all eight taps swing in order at the extreme codes | ≤ 250 ns | 16.69 | 24.03 | 13.69 | met |
| dac_monotonic: own (review of the first cut, R18): most negative DNL of the 12-bit fine DAC, no mismatch, over every carry of its binary bits (codes 2^k - 1 to 2^k) and every segment boundary: a bang-bang loop needs a monotonic fine code | ≥ -0.5 LSB | -0.003843 | -0.01028 | -0.002589 | met |
| tap_spacing: largest \|spacing - T/8\| of the eight tap spacings at the selector output, 600 MHz, no trim | ≤ 8 ps | 2.528 to 16.46 (16 of 16 samples) | — | — | missed, pending |
| tap_start: own: ring start-up on each mismatch sample, from dco_dac enable after the supplies ramp, no initial conditions | ≤ 250 ns | 12.91 to 13.53 (16 of 16 samples) | — | — | met |
| divider_exact: divider periods off m + n/8 by more than T/16, over the bench's (m, n) pairs and both modes | ≤ 0 | 0 | 0 | 0 | met |
| divider_error: largest \|period - (m + n/8) T\| over the bench's (m, n) pairs | ≤ 2 ps | 0.2 | 0.148 | 0.07 | met |
| duty_low: own: lowest output duty cycle into the rated load, 400 to 600 MHz | ≥ 45 % | 49.1 | 49.06 | 49.4 | met |
| duty_high: own: highest output duty cycle into the rated load, 400 to 600 MHz | ≤ 55 % | 49.36 | 49.43 | 49.7 | met |
| loop_settle: settling run from preset codes and a phase error (transistors, or the fitted behavioural DCO and divider where a corner would take over 30 minutes): time until \|fb - ref\| stays within 25 ps | ≤ 3 us | 0.48 | 0.56 | 0.4 | met |
| loop_hold: largest \|fb - ref\| over the last 30 reference cycles of the settling run | ≤ 25 ps | 13.7 | 15.91 | 15.03 | met |
| loop_count: transistor loop: divider periods that are not m + n/8 DCO periods (counted in taps) | ≤ 0 | 0 | 0 | 0 | met |
| loop_sign: transistor loop: reference cycles whose code correction has the wrong sign for the measured phase error | ≤ 0 | 0 | 3 | 1 | missed, pending |
| loop_near_lock: own (review of the first cut, R15): transistor loop (mudlark_analog, no behavioural element) started near lock after the DCO's ready time: largest \|fb - ref\| over every judged cycle of the step run, at least ten | ≤ 25 ps | 16.8 | 19.45 | 19.04 | met |
| bbpd_offset: own (review of the built specification, R26): the detector's decision threshold as fb - ref at its pins, the divider's own fb edge against the reference's edge | ≥ -2 ≤ 2 ps | -0.8 | 0.99 | -1.07 | met |
| power_down: own (review of the built specification, R24): supply current of the analog top with the IP disabled: bias_en, dco_en and oe low, every input static (an operating point) | ≤ 50 uA | 29.62 | 28.85 | 34.61 | met |
| model_match: model against transistors on the phase-step response, same corner, codes and step | ≤ 20 % | 83.25 | 37.44 | 35.87 | missed, pending |
| lock_time: lock from enable, band search included, worst of integer and fractional settings | ≤ 10 us | 8.321 | 8.721 | 8.361 | met |
| jitter_frac: estimate: rms jitter 10 kHz to 12.5 MHz, fractional mode, worst of (m, n) = (24, 0) and (23, 7) | ≤ 18 ps | 8.31 | — | — | met |
| jitter_int: estimate: rms jitter 10 kHz to 12.5 MHz, integer mode at 600 MHz | ≤ 15 ps | 8.131 | — | — | met (stretch) |
| spur: worst fractional spur over n = 1 to 7: the taps bench's own tap errors on each sample, run through the model with its budgeted noise | ≤ -35 dBc | -46.88 to -37.31 (16 of 16 samples) | — | — | met |
| supply_jitter: peak-to-peak jitter for 2 mV peak supply ripple at 1 MHz, pushing measured with a 1 MHz supply tone, at 600 MHz | ≤ 65 ps | 4.784 | 3.018 | 4.727 | met |
| power_analog: analog blocks in the locked transistor loop, scaled to 600 MHz | ≤ 50 mW | 7.694 | — | — | met |
| power_logic: logic from the routed netlist with the locked loop's activity | ≤ 50 mW | 1.349 | — | — | met |
| logic_bench: failed checks of the self-checking bench around the model, calibration-failure case included | ≤ 0 | 0 | — | — | met |
| logic_reset: outputs unknown after reset in Icarus | ≤ 0 | 0 | — | — | met |
| flow_slack: worst setup or hold slack of the routed logic at slow and fast, 5% derate | ≥ 0 ns | 0.0478 | — | — | met |
| flow_violations: routing and antenna violations of the routed logic | ≤ 0 | 0 | — | — | met |
| core_overlap: the extracted core alone, fed on vring by ideal currents equal to the fine DAC's lowest and highest at that corner: smallest overlap of two adjacent bands over all 15 pairs | ≥ 3 % | 13.03 | 11.94 | 13.72 | met |
<!-- rows: end -->

Notes on the table. Signoff's values table labels every netlist "schematic"; dco_core is
simulated extracted (capacitance only) in every bench, the other cells from their schematics
with estimated wire loads. tap_spacing, tap_start and spur are sampled rows: the taps bench gives
all three on each of the 16 mismatch samples at tt where the DCO reaches 600 MHz, the table their
least and greatest; where a sample gives none, signoff writes no value for the row.
pushing_slow is judged at slow only (the specification's corner); the dco bench reads the 400 and
500 MHz codes there and the 600 MHz code at every corner. core_overlap is the drawn core's own row
(`signoff/dco_core.toml`, beside the same run).

## Crossings

The DCO's range at the crossings of the specification's ranges. Two sources, each run by hand
outside CI:

- the dco bench on the cells of commit 32a1774 (dco_dac's thick-oxide base source) at eight
  crossings of `signoff/crossings.toml` (`signoff sim signoff/crossings.toml dco --corner NAME --out
  build/run/hvx/dco_NAME`) and at the three corners (`signoff/mudlark.toml`, build/run/hv/dco_NAME):
  f_min, f_max and the overlap read from its range decks (16 bands at fine 0, 2048 and 4095) with
  `benches/dco/dcobench.py`'s range part. The crossings' runs were stopped once their range decks
  had run, so pushing, the DAC's DNL, drift and start are not read at the crossings on these cells
  (`dco_crossing_reads`); at ss_cold the fine-2048 range deck failed its operating point (the
  bias's, as on the cells before), and f_min, f_max and the overlap there come from the fine-0 and
  fine-4095 decks, which hold all three. The corners ran whole (start 16.69 / 24.03 / 13.69 ns,
  dac_monotonic −0.0038 / −0.0103 / −0.0026 LSB at tt / slow / fast);
- one window of the same circuit (bias_gen, the DCO with its tap loads and receivers) at band 15,
  fine 4095 and at band 0, fine 0, read from 101 ns after the start, at all twelve crossings of
  1.14 / 1.26 V, −40 / 125 °C and tt (typical passives), ss (worst-case), ff (best-case), on the
  cells of commit 0224d5d, before the thick-oxide base (build/run/top/cC and cF); not run again on
  the present cells, where the dco bench's tops moved −1.5 to +0.5 % against those cells' at the
  crossings both read (+5.3 % at ss, bcs, 125 °C).

| crossing (dco bench, commit 32a1774) | f_min | f_max | overlap | met? |
|---|---|---|---|---|
| tt, 1.2 V, 25 °C (the corner) | 295.50 MHz | 706.17 MHz | 11.99 % | yes |
| slow: ss, wcs, 1.14 V, 125 °C | 269.06 MHz | 668.45 MHz | 10.80 % | yes |
| fast: ff, bcs, 1.26 V, −40 °C | 336.12 MHz | 758.67 MHz | 12.77 % | yes |
| tt_cold: tt, 1.2 V, −40 °C | 284.91 MHz | 683.57 MHz | 12.42 % | yes |
| tt_cold_low: tt, 1.14 V, −40 °C | 284.50 MHz | 684.28 MHz | 12.30 % | yes |
| ss_cold: ss, wcs, 1.14 V, −40 °C | 239.37 MHz | 610.24 MHz | 12.44 % | yes |
| ss_cold_high: ss, wcs, 1.26 V, −40 °C | 245.85 MHz | 624.02 MHz | 12.37 % | yes |
| ff_hot_low: ff, bcs, 1.14 V, 125 °C | 323.76 MHz | 724.01 MHz | 12.37 % | yes |
| ff_hot: ff, bcs, 1.26 V, 125 °C | 326.82 MHz | 730.78 MHz | 12.40 % | yes |
| ff_wcs: ff, wcs, 1.26 V, −40 °C (passives against transistors) | 246.57 MHz | 617.86 MHz | 12.01 % | yes |
| ss_bcs: ss, bcs, 1.14 V, 125 °C (passives against transistors) | 372.00 MHz | 841.33 MHz | 11.71 % | yes |

| crossing (one window, commit 0224d5d) | band 0, fine 0 | band 15, fine 4095 | ≥ 600 MHz at the top, ≤ 400 at the floor? |
|---|---|---|---|
| tt, 1.14 V, −40 °C | 284.3 MHz | 680.7 MHz | yes |
| tt, 1.26 V, −40 °C | 285.0 MHz | 680.9 MHz | yes |
| tt, 1.14 V, 125 °C | 308.3 MHz (kick) | 726.0 MHz | yes |
| tt, 1.26 V, 125 °C | 309.8 MHz | 728.5 MHz | yes |
| ss, wcs, 1.14 V, −40 °C | 242.5 MHz (the dco bench, ss_cold) | 628.4 MHz (kick, read at 290 ns) | yes |
| ss, wcs, 1.26 V, −40 °C | not read | 621.4 MHz | top yes |
| ss, wcs, 1.14 V, 125 °C | 268.8 MHz (the dco bench, slow) | 678.0 MHz | yes |
| ss, wcs, 1.26 V, 125 °C | not read | 671.1 MHz | top yes |
| ff, bcs, 1.14 V, −40 °C | 334.2 MHz | 753.9 MHz | yes |
| ff, bcs, 1.26 V, −40 °C | 335.2 MHz | 755.6 MHz | yes |
| ff, bcs, 1.14 V, 125 °C | 323.4 MHz | 724.8 MHz | yes |
| ff, bcs, 1.26 V, 125 °C | 326.9 MHz (kick) | 732.0 MHz | yes |
| ff, wcs, 1.26 V, −40 °C (passives against transistors) | 245.1 MHz (the dco bench, ff_wcs) | 615.1 MHz | yes |
| ss, bcs, 1.14 V, 125 °C (passives against transistors) | 366.3 MHz | 798.7 MHz (the dco bench, ss_bcs) | yes |

One window (build/run/top/cC for band 15, cF for band 0; the netlists of commit 0224d5d). "(kick)": the operating point with the taps' initial condition failed, so the ring was
started by a 40 ps current pulse and read from 116 ns, where a kicked start reads the DAC high
(the find `dco_range_kick_start`: at ss, wcs, 1.14 V, −40 °C 635.0 MHz at 116 ns against 628.4 at
290 ns); band 0 at ss with worst-case passives at 1.26 V was not read (the window held under two
periods); the ss floors lie under the ss_bcs floor, the highest.

The lowest top, ss with worst-case passives at −40 °C and 1.14 V (610.24 MHz on the present cells),
keeps the frequency step's guard band: band 15's fine code moves the frequency about 0.9 % over
its top 256 LSB (706.17 / 654.11 MHz at fine 4095 / 2048 at tt), so 600 MHz lies under fine 3839
wherever band 15 tops out over about 606 MHz. On the cells before (commit b8c4ac1, one window, build/run/top/c0) band 15's top was
572.3 MHz at tt, −40 °C and 512.0 MHz at ss, wcs, 1.14 V, −40 °C: dco_dac's second-stage NMOS
mirror lost 8–10 % of the base current in the cold, and the full scale had no room for it
(failure notes).

## Plots

| plot | what | run |
|---|---|---|
| [dco_tuning.png](dco_tuning.png) | tuning curves, the sixteen bands over the fine code | dco bench, tt, commit 8275396 (the schematic core with the earlier current feed) |
| [lock_transient.png](lock_transient.png) | lock transient: fine code and phase error from enable | a tt settling run of the loop bench, named on the plot |
| [phase_noise.png](phase_noise.png) | phase noise by source (ring, bias and DAC, reference), estimates | `model/noise_budget.py`, run nb2_tt, commit 2cf4c33 |
| [model_step.png](model_step.png) | the model's step response against the transistors' | loop bench runs L4_*, commit 64f0740, `benches/loop/plot_model.py` |
| [spur_spectrum.png](spur_spectrum.png) | the output's spur spectrum (sidebands in dBc) at the worst n with the fractional offsets marked, with the model's budgeted noise on (the row's run), beside the same n noiseless | the taps bench's spur part on tt sample 1, the worst of the 16 (build/run/taps/t16, commit 9484b7a), `benches/taps/plot_spur.py` |
| [dco_core_layout.png](dco_core_layout.png) | the drawn DCO core, with the off-load keepers | `layout/png.py`, the GDS of commit 000f3b1 |
| [logic_layout.png](logic_layout.png) | the routed logic | the flow's final routing image, build/run/flow2, commit acc167c |

## Open items

As they stand after CI's run of commit 510dad5 and the hand runs on its cells (the thick-oxide base
of dco_dac, commit 32a1774); each is a row of `signoff/pending` with its figure, cause and attempts.

- **loop_sign** (missed: 0 / 3 / 1 wrong decisions at tt / slow / fast in CI of commit 510dad5): the BBPD reads phase
  errors within about 4 ps with the wrong sign in the transistor loop (review R17's circuit part,
  the threshold following fb's slow edge, not fixed; the review's R26). The loop locks and holds
  (loop_hold, loop_near_lock met); the wrong decisions are single cycles.
- **model_match** (missed: 83.25 / 37.44 / 35.87 % in CI of commit 510dad5): the model's step trajectory differs from
  the transistors' by about half the trajectory itself over cycles 1–9 (the review's R27:
  the comparison itself is to be rebuilt); lock time and jitter, which come from the model, are
  estimates on that account.
- **tap_spacing** (missed: 2.53–16.46 ps over the 16 samples, eleven over 8 ps, in CI of commit
  510dad5): every device of each tap's path at L = 0.13 µm (the
  review's R23); the repair of the per-tap path comes with the DCO's repair. tap_start (12.91–13.53
  ns) and spur (−46.88 to −37.31 dBc) are met on all 16 there.
- **ci_time**: CI's run of commit 510dad5 took 102 min 49 s on 8 cores, over the 80 minutes asked
  and the specification's aim of 30 (the loop bench's corners 47–55 minutes of wall, the model
  bench's corners 27–30 minutes each with the DAC's 30 µs deck).
- **power_down_op_state** (a find): the loop bench's disabled run takes the operating point it
  finds; in CI of commit 0c9f8e9 it landed at fast on a contended state of out_buf's output flops
  (335.46 µA); on the present cells 34.61 / 29.62 µA at fast / tt (build/run/hv/loop_*). The
  BBPD's VDD/2 reference stays on with `dco_en` low, since a header on it moved the detector's
  threshold (failure notes).
- **loop_cpu**, **loop_full**: the loop bench takes 57.7 / 50.6 / 56.9 CPU-minutes at tt / slow /
  fast in CI's run of commit 510dad5 (the plan's 25); the whole transistor loop has not run on the
  present cells.
- **crossings_lock_time**: at ff, bcs, 1.14 V, 125 °C (a crossing, run by hand) one lock case of
  14, (16, 2), reads 27.041 µs: it locks at 8.201 µs and keeps lock, but one fb − ref excursion
  over 50 ps comes at 27 µs under the model's noise (32 other seeds lock it in 7.76–8.61 µs;
  build/run/hv/model_ff_hot_low, build/run/hv/seeds); the DAC's settling after `fast` opens is
  −0.022 / −0.048 / −0.046 % at tt / slow / fast and −0.087 / −0.080 % at ff, 125 °C with the
  thick-oxide base, and no case loses lock after its first lock.
- Finds (the plan's budgets): the DCO's power (tap_buf about 2.8 mW at tt against the plan's
  2.5 mW for the DCO), bias and DAC noise 3.76 / 3.79 / 4.15 ps at tt / slow / fast with the thick-oxide base (build/run/hv/model_*) against the plan's 3 ps line (the jitter rows
  met), the fine DAC not monotonic under mismatch (−3 to −11 LSB at segment boundaries), the drawn
  core's wiring (69–71 fF a ring node against 40 fF), the off band loads' floating plates, the
  flow's wall time (11.7 minutes against 10) and its power annotation (port pins only), the bias's
  start at ss, wcs, 1.14 V, −40 °C (1.34 µs to 0.1 % of its operating point against the plan's 1 µs;
  bias_start_ss_cold).
