# mudlark-phase

A fractional bang-bang PLL clock generator for IHP SG13G2 at 1.2 V: 400 to 600 MHz in
3.125 MHz steps from a 25 MHz reference, f_out = (m + n/8) · 25 MHz. A current-fed ring DCO
with eight taps (sixteen graded bands, a 12-bit fine DAC) feeds a multi-phase divider that
divides by m + n/8 by hopping one tap later on n of every m DCO cycles, so the fraction needs
no sigma-delta modulator. A bang-bang phase detector compares the divided clock with the
reference, and a digital loop filter with two gears (acquisition, tracking) sets the fine code.
Every analog block is a transistor-level schematic on the kit's sg13_lv devices. The logic
around the loop, `mudlark_ctrl` (registers, start-up sequencer, band search, frequency step,
gear shift, lock and loss-of-lock detect, reference-loss detect, mode and `oe`), is
synthesisable SystemVerilog with the loop filter inside. A real-number SystemVerilog model of
every analog block, fitted by its bench from the block decks at each corner, closes the loop
around that logic in Icarus for lock time, jitter and supply jitter; `model/noise_budget.py`
estimates the phase noise by source. The ring DCO core (its four stages, latches, 15 graded band
loads a node with their switches, the band decoder) is drawn in Magic by `layout/dco_core.tcl`,
signed off alone by `signoff/dco_core.toml` (DRC, LVS, capacitance extraction, the core_overlap
row) and simulated extracted in every bench of `signoff/mudlark.toml`; the other cells are
schematics with estimated wire loads.

![dco_core layout](doc/dco_core_layout.png)

The drawn core: 115.6 × 117.7 µm, **13,610 µm²** (dco_core.area_um2), 383 devices, wiring
1136.6 fF in all, 69.3–70.7 fF a ring node (signoff run of `signoff/dco_core.toml` at commit
4ae4c97 of the layout work; the PNG is drawn by `layout/png.py` from commit 37a90c2's GDS, the
same geometry). Eight node columns, one tile repeated by translation so that every tap sees the
same stage, latch, loads and strap; the ring's hops run through a bus of full-length tracks
between vss shields (the reason is beside the code).

## Block diagram

```
 ref 25 MHz ─┬─────────────────► bbpd ─early──────────────► dlf ─fine[11:0]───────────────┐
             │                    ▲ fb (≈50% duty)                                        │
             │        mod_counter ┴◄─ mux_out ◄─ phase_sel ◄─ s[7:0] ◄─ pointer ◄─ fb, n  │
             │        (÷m)                         ▲ t[7:0] (restored taps, equal loads)  │
             │                                     │                                      │
             │  bias_gen ─iref─► dco_dac ─vring─► dco_core ─p[7:0]─► tap_buf ×8 ─┬─► t0,t4 ─► out_buf ─► clk_out
             │    ▲ bias_en       ▲ fine, fast     ▲ band[3:0]  (dco_en)          │            ▲ oe, rst_n = dco_en
             │    │               │                │                              └─► t0 ─► cycle_counter ─► q[9:0]
             ▼    │               │                │                                                   │
      mudlark_ctrl (rtl/mudlark_ctrl.sv, dlf inside): registers, sequencer OFF → BIAS → DCO → SEARCH →
      FREQ → ACQUIRE → SHIFT → TRACK, band search and frequency step on q, divider restart (div_rst_n, m, n),
      lock / lol, reference loss, oe
```

| file | what it is |
|---|---|
| `xschem/*.sch` | the ten leaf cells: bias_gen, dco_dac, dco_core, tap_buf, phase_sel, pointer, mod_counter, cycle_counter, bbpd, out_buf (a reason beside each size, wire-load estimates on internal nets of the cells not drawn) |
| `layout/dco_core.tcl`, `layout/png.py` | the drawn ring DCO core (Magic, batch; `make layout` writes build/layout/dco_core.gds, never committed) and the generator of `doc/dco_core_layout.png` |
| `spice/dco.sp`, `spice/divider.sp`, `spice/mudlark_analog.sp` | the levels above, hand-written SPICE; `mudlark_analog` is the analog top |
| `spice/beh/*.sp` | behavioural views of the DCO (eight taps), the divider and the BBPD, for the loop bench's fitted settling run |
| `rtl/*.sv`, `rtl/synth.tcl` | the logic `mudlark_ctrl` and its blocks, the loop filter `dlf` and its d_cosim wrapper; Yosys script (`doc/logic.md`: register map, sequencer, gears, lock detect) |
| `model/*.sv`, `model/fit.py`, `model/step.py` | the real-number model: one view a block, the top `mudlark_model` around `mudlark_ctrl`, the fit from block decks, the step-response run for model_match |
| `model/noise_budget.py` | impulse sensitivity and `.noise` into phase noise and in-loop jitter by source (estimates) |
| `flow/` | the logic's flow: `flow/run.sh` runs the stock OpenROAD flow scripts (`$FLOW_HOME`) on `mudlark_ctrl` for sg13g2_stdcell (read_slang synthesis to routing, `flow/config.mk`, corners slow and fast, 5 % derate in `flow/constraint.sdc`); the GDS stays in the run folder |
| `benches/` | plain ngspice benches `dco`, `divider`, `outbuf.sp`, `loop`, `taps` (16 mismatch samples of the analog top on the extracted core), `core` (the drawn core alone, `signoff/dco_core.toml`); the `model` bench (block decks, fit, model in Icarus); the `logic` bench (fifteen self-checking cases around the model, the reset test); the `flow` bench (the flow, timing of the routed netlist at slow and fast, violations, power at tt with the model's lock run); the `spur` bench (each sample's measured tap errors into the model, `signoff/spur.toml`, outside CI) |
| `signoff/mudlark.toml`, `signoff/mudlark.limits.toml`, `signoff/pending` | the sign-off configuration, the locked limits (an unchanged copy), the open items |
| `signoff/dco_core.toml`, `signoff/dco_core.limits.toml` | the drawn core's own sign-off (kind analog) and its locked limits (an unchanged copy) |
| `tests/` | Icarus unit benches of the loop filter and the logic, the reset test; `tests/faults/` the planted faults (divider, logic, dco_dac, the layout); `tests/cases/` test inputs written here (the logic bench's parameters, generated by `benches/logic/make_params.py`) |
| `doc/` | the datasheet (`doc/datasheet.md`, its rows table written by `doc/datasheet.py`), failure notes, design-review table, logic description, tuning curves, lock transient, phase noise by source, spur spectrum, layouts, the whole-loop record |

## Results

**On the drawn core.** Every bench of `signoff/mudlark.toml` now simulates the extracted dco_core
(capacitance only) beside the redesigned tap_buf (a PMOS pair with mirror load, no latch).
CI's run on a clean clone of commit 84cf1ab (`.ci/run`, 89 min 28 s; **SIGNOFF FAIL** for
`signoff/mudlark.toml`, SIGNOFF PASS for `signoff/dco_core.toml`), by row, tt / slow / fast:
band_floor 256.95 / 243.67 / 283.59 MHz; band_ceiling 636.98 / 630.80 / 667.25 MHz (the plan's 660
MHz line missed at tt and slow); band_overlap 13.04 / 11.96 / 13.79 %; pushing_slow 0.031 %/%;
dco_start 18.21 / 23.50 / 15.14 ns; dac_monotonic −0.0037 / −0.0053 / −0.0029 LSB; divider_exact 0;
divider_error 0.052 / 0.154 / 0.100 ps; duty 49.06–49.70 %; lock_time 8.321 / 8.361 / 8.361 µs;
jitter_frac 8.31 ps, jitter_int 8.24 ps (tt); supply_jitter 5.48 / 3.31 / 8.82 ps pp; logic_bench 0,
logic_reset 0; core_overlap 12.88 / 11.75 / 13.58 %. Taps (16 samples at tt): tap_spacing 4.71–17.29
ps over 14 samples (missed), tap_start 13.54–14.49 ns over 14 samples; samples 4 and 15 stopped.
**The loop bench gave no value at any corner** (slow: the step run's operating point; tt and fast:
the select read at the divider's release), so its rows fail; before stopping it printed at tt /
fast: settle 0.44 / 0.40 µs, hold 15.12 / 15.35 ps, count 0 / 0, sign 0 / 1, near lock 17.14 /
16.81 ps, analog power 7.30 / 9.48 mW. The faults: three of three caught in `signoff/mudlark.toml`,
the layout fault by LVS. (Signoff's values table labels every netlist "schematic"; its notes list
the cells simulated from SPICE without dco_core, which is extracted.)

Hand runs on the extracted core before the last two changes (the DRC-clean drawing and the new
tap_buf), tt / slow / fast (branch h/recentre, first LVS drawing at commit 98fb395; runs loop_tt,
loop3_slow, loop_fast): loop_settle 0.36 / 0.60 / 0.40 µs; loop_hold 18.17 / 18.29 / 14.74 ps;
loop_count 0; loop_sign 1 / 1 / 1 (missed); loop_near_lock 18.08 / 19.16 / 18.89 ps; model_match
59.64 / 37.58 / 9.21 %; power_analog 5.40 / 5.04 / 6.18 mW.

**The table below is the schematic's** (no layout extracted; wire loads estimated), from `signoff sim` of each bench at
each corner (tt: 1.2 V, 25 °C; slow: ss, 1.14 V, 125 °C; fast: ff, 1.26 V, −40 °C). Each
figure names its run (the commit and the bench); run folders are those of the work tree that
ran them. A row not met shows "missed"; a row with no bench yet shows "not built"; both are on
`signoff/pending`.

Runs: **dco** at commit 82fffed (the low-noise dco_dac; run folders dco3_{tt,slow,fast});
**divider** at commit d01600a (tt, fast; b1_*) and 6089a18 (slow; b2_slow); **outbuf** at
commit 2d08e8a; **loop** at commit 64f0740 (the low-noise dco_dac; L4_{tt,slow,fast}); **model** at commit 8a7dffd (tt, slow) and 64497a9 (fast,
the same model and cells; m5_*); **logic** at commit f21244c (lb3). The cells of the divider and
outbuf benches are unchanged since their runs; the loop and model benches ran on the present
dco_dac.

| row (limit) | tt | slow | fast | run |
|---|---|---|---|---|
| band_floor, f_min ≤ 400 MHz | 270.8 | 254.2 | 302.0 | dco |
| band_ceiling, f_max ≥ 600 MHz | 749.7 | 729.1 | 795.7 | dco |
| band_overlap ≥ 3 % | 11.91 | 10.62 | 12.92 | dco |
| pushing_slow ≤ 0.1 %/% (slow only) | (0.046) | **0.058** | (0.060) | dco, settled static read, worst of 400/500/600 MHz |
| dco_start ≤ 250 ns | 18.8 | 24.3 | 15.8 | dco, no initial conditions, extreme codes |
| dac_monotonic, DNL ≥ −0.5 LSB | −0.0037 | −0.0053 | −0.0029 | dco, every binary carry and segment boundary, no mismatch |
| divider_exact, wrong periods = 0 | 0 | 0 | 0 | divider |
| divider_error ≤ 2 ps | 0.052 | 0.154 | 0.100 | divider |
| duty_low ≥ 45 % | 49.10 | 49.06 | 49.40 | outbuf, 1 pF |
| duty_high ≤ 55 % | 49.36 | 49.43 | 49.70 | outbuf, 1 pF (runt 0, pulses with oe low 0 from a cold start) |
| loop_settle ≤ 3 µs | 0.44 | 0.40 | 0.44 | loop, behavioural settling run (fitted DCO and divider, transistor BBPD, RTL in d_cosim) |
| loop_hold ≤ 25 ps | 14.67 | 17.73 | 14.48 | loop, behavioural settling run |
| loop_count = 0 | 0 | 0 | 0 | loop, step run on transistors (ten judged reference cycles after a settled start) |
| loop_sign = 0 | **missed: 1** | **missed: 1** | 0 | loop, step run on transistors (wrong decisions at fb − ref of −2.68 and −3.79 ps) |
| loop_near_lock ≤ 25 ps | 18.34 | 20.27 | 18.76 | loop, step run, largest \|fb − ref\| over every judged cycle (first step −16.3 / −18.7 / −18.8 ps) |
| model_match ≤ 20 % | **missed: 27.52** | **missed: 65.32** | **missed: 65.27** | loop, the model's step run against the transistors' (rms trajectory part; best 20.85 % at tt before the low-noise dco_dac, commit 1e360fb) |
| power_analog ≤ 50 mW (tt) | 5.41 | (5.03) | (6.20) | loop, step run |
| lock_time ≤ 10 µs | 8.401 | 8.441 | 8.401 | model, worst of 14 cases (integer and fractional, both band ends, a band step off, eight start phases), noise as measured |
| jitter_frac ≤ 18 ps (tt) | 8.530 | — | — | model, worst of (24,0) and (23,7), 2^16 reference cycles, an estimate |
| jitter_int ≤ 15 ps (tt, stretch) | 8.522 | — | — | model |
| supply_jitter ≤ 65 ps pp | 10.12 | 13.35 | 6.06 | model, 2 mV 1 MHz ripple, pushing from the bench's .ac of bias_gen + dco_dac |
| logic_bench, failures = 0 | 0 | | | logic (no corners: the model bench runs the corners), 15 of 15 cases pass |
| logic_reset, unknown outputs = 0 | 0 | | | logic, Icarus reset test |
| tap_spacing, tap_start | extracted core only: see above | | | taps bench, on `signoff/pending` |
| spur, power_logic, flow_slack, flow_violations | not built | | | on `signoff/pending` (issue 8) |

Other figures. **dco** (tt / slow / fast, commit 82fffed): ready time 750 / 980 / 533 ns; step
when `fast` opens, read 0.35 µs after, 0.001 / 0.002 / 0.006 % (the settled step, from op pairs
by hand, −0.34 / −0.55 / −0.57 %: on `signoff/pending`); DAC code step on the running ring τ
3.98 / 7.49 / 3.53 ns; cascode r_out 5158 / 322 / 7142 kΩ; DCO gain near 600 MHz 24.1 / 23.6 /
25.3 kHz per LSB. **Noise budget** (`model/noise_budget.py`, estimates, loop linearised at KP 2,
KI 1/32 LSB; runs nb2_*, commit 2cf4c33 for tt and slow, 82fffed for fast, the same cells):
bias and DAC noise into the rail 21.7 / 24.0 / 22.1 pA/√Hz at 1 MHz (115 before the low-noise
feed), in the loop 4.67 / 4.08 / 5.08 ps; ring thermal and flicker 2.68 / 2.62 / 2.12 ps;
reference 0.67 ps; random sources together 5.4 / 4.9 / 5.5 ps. **Divider**: first fb edge after
a release within 0.647 / 0.681 / 0.544 DCO periods of N·T over thirteen release phases,
restart misses 0; BBPD threshold with the real fb (bbpd_offset_ps) −0.98 / +0.99 / −1.10 ps.
**Logic**: Yosys (read_slang) onto sg13g2_stdcell, typical: 4271 cells, 0 latches, 425 flops
(logic bench, which runs rtl/synth.tcl, at commit eb31861); `make test-logic` 21 cases pass,
unknown_outputs 0 (commit f21244c).
**Loop**: one DCO gain from the band run serves the settling run, the step run and the model
(26.27 / 27.29 / 25.22 kHz per LSB, KP 4 LSB, KI 1/8 LSB); the step run starts settled (the off
band loads' plates at their running charge from a plate run, bias and DAC from their operating
point) and judges ten cycles after the reference is placed at 164.6 / 284.8 / 244.5 ns.
The whole transistor loop (`make loop-full`) has not run on the present cells
(`doc/loop_full_tt.md`).

Plots: tuning curves `doc/dco_tuning.png` (dco bench, tt, commit 8275396, the earlier current
feed); lock transient `doc/lock_transient.png` (a tt settling run of the loop bench, named on
the plot); phase noise by source `doc/phase_noise.png` (noise budget run nb2_tt, commit 2cf4c33);
model against transistors `doc/model_step.png` (loop bench runs L4_*, drawn by
`benches/loop/plot_model.py`).

## Where the build departs from the plan

- `out_buf` has a fifth signal pin: `t0 t4 oe rst_n clk_out vdd vss`; `rst_n` (tied to
  `dco_en` in `mudlark_analog`) clears the oe flops, so they read 0 from the ring's first edge
  (the plan's "by a clear", review R21).
- The sequencer has a SHIFT state between ACQUIRE and TRACK: the gear is stepped every 5
  reference cycles from the acquisition gains to the tracking gains, KI last, with the lock test
  gating each step (`doc/logic.md`, `doc/calc/gear_shift.py`).
- The gear gains, set from the measured DCO gain as the plan says: acquisition KP 128, KI 8 LSB;
  tracking KP 4, KI 1/8 LSB (the plan's "≈ 2 and 1/32" could not follow the budgeted noise;
  `doc/failures.md`, the logic's notes).
- `dco_dac` draws 0.5 mA more for its low-noise feed (a second 240 µA reference stage and the
  regulation's mirrors; 59 pF of MIM on the base line, about 0.054 mm² more).

## Commands

- `make` builds everything (the cells' netlists with xschem, the loop filter for d_cosim) and
  runs the typical-corner loop bench through `signoff sim`, printing its figures and rows.
- `make layout` draws the ring DCO core in Magic (build/layout/dco_core.gds); `make taps-dnl`
  runs the taps bench with the fine DAC's linearity deck on each mismatch sample.
- `make check` is the test: `signoff run`, whole, on each configuration in `signoff/`
  (`signoff/dco_core.toml`, the drawn core, then `signoff/mudlark.toml`). CI runs it through `.ci/run`, which installs what it uses and prints
  `signoff/pending`.
- `make test-rtl` and `make test-logic` run the loop filter's and the logic's self-checking
  Icarus benches (and the logic's reset test); `make logic-synth` synthesises `mudlark_ctrl`
  with Yosys (read_slang) and prints its cell and latch counts; `make logic-bench` and
  `make model CORNER=tt` run the logic and model benches through `signoff sim`;
  `python3 benches/loop/loop.py model DIR` redoes the loop bench's model comparison on a
  finished run folder (seconds); `make loop-full CORNER=tt` runs the whole transistor loop (hours a corner; its record is
  `doc/loop_full_tt.md`).
- `make flow` runs the logic's flow into build/flow; `make flow-bench` runs the flow bench
  through `signoff sim` (worst_slack_ns, violations, logic_power_mw).
- `make spur` runs the spur bench (`signoff/spur.toml`, 16 mismatch samples, each measuring its
  own taps; about 16 × 20 CPU-minutes, outside CI); `make spur-plot SPUR_RUN=DIR SPUR_LABEL=...`
  draws `doc/spur_spectrum.png` from one run folder; `python3 benches/spur/spur.py model DIR
  e0,...,e7` runs the model part alone on given tap errors (ps).

The project needs the sign-off command **`signoff`** (on this machine's PATH; `signoff help`),
beside ngspice 45, xschem, Magic, Netgen, KLayout, Icarus, Yosys, OpenROAD with the stock flow
scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line
is the verdict: **only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that everything that
failed is on `signoff/pending`; it is not a sign-off.

## Bench run times

One ngspice thread a process. CPU a corner is measured by each bench (its own printout or
`/usr/bin/time`); "wall alone" was measured with the machine otherwise quiet, "shared" with other
helpers' runs on the same 8 cores.

| bench | processes inside | CPU a corner | wall | run |
|---|---|---|---|---|
| dco | 1 (DCO_BENCH_JOBS=1) | 15–20 min | shared | dco3_* (commit 82fffed) |
| divider | 4 (DIVIDER_BENCH_JOBS) | 15–17 min | about 9 min alone | b1_*, b2_slow |
| outbuf | 1 | 1.7–1.8 min | same, shared | outbuf/{tt,slow,fast} (commit 2d08e8a) |
| loop | 1 at a time | 25.1 / 26.3 / 29.2 min (step run 20.5) | shared | L4_* (commit 64f0740) |
| model | 1 | 15.1 / 11.2 / 12.6 min | shared | m5_* |
| logic | 1 | 1.6 min (no corners; synthesis 6 s) | 1.6 min alone | lb3; eb31861 with synthesis |
| taps | 1 a sample, 16 samples at tt | 10–19 min a sample (ngspice alone) | shared | X2_tt of branch h/taps (commit 8a5a95d) |
| core (`signoff/dco_core.toml`) | 1 | about 2 min | shared | core2, core_slow, core_fast of branch h/layout |

`make check` runs every bench at tt, slow and fast side by side, and the three faults (the
divider bench for the pointer fault, the model bench for the dco_dac fault, the logic bench for
the logic fault).
CI (`.ci/run` on a clean clone of commit 84cf1ab, this machine, 8 cores, empty HOME, two helpers'
runs sharing it at first): **89 min 28 s** wall, SIGNOFF PASS for the drawn core (`signoff/dco_core.toml`,
about 2 minutes), SIGNOFF FAIL for `signoff/mudlark.toml` (spec 3716 s, faults 1551 s, three faults
caught; the loop bench gave no value at any corner, its rows now on `signoff/pending`). The earlier
run, on a clean clone of commit cc786b3 (one model bench of a hand check sharing its first ten
minutes): 83 min 34 s wall, SIGNOFF OPEN
(spec 3505 s, faults 1506 s, the three faults caught). Over the issue's aim of 45 minutes: signoff
ran the benches a few at a time (load 2-8), the loop bench's three corners one after another
in part, and the faults after the rows; within the 120-minute limit.
