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

The drawn core: 115.6 × 117.6 µm, **13,598 µm²** (dco_core.area_um2), 503 devices (with the
120 off-load keepers), wiring 1387.1 fF in all, 69.6–70.8 fF a ring node (signoff run of
`signoff/dco_core.toml` at commit 8b2feea, build/run/keeper/signoff_8b2feea, SIGNOFF PASS; the
node sums read off the extraction in build/run/keeper/dco_slow/netlists; the PNG
is drawn by `layout/png.py` from the GDS of commit 000f3b1, the same layout). Eight node columns,
one tile repeated by translation so that every tap sees the same stage, latch, loads, keepers and
strap; the ring's hops run through a bus of full-length tracks between vss shields (the reason is beside the code).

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

With `dco_en` low the analog top is off but for the BBPD's VDD/2 reference (about 29 uA): the
eight tap buffers' tails and the divider's supply header (200u, with 15 pF of decap on the
switched rail) are off and fb is held low (row power_down, the loop bench's disabled run).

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
| `benches/` | plain ngspice benches `dco`, `divider`, `outbuf.sp`, `loop`, `taps` (16 mismatch samples of the analog top on the extracted core from an operating point, then the fractional spur from each sample's own tap errors through the model with its budgeted noise), `core` (the drawn core alone, `signoff/dco_core.toml`); the `model` bench (block decks, fit, model in Icarus); the `supply` bench (the decks that set the supply path at 600 MHz, then the model's supply run: supply_jitter); the `logic` bench (fifteen self-checking cases around the model, the reset test); the `flow` bench (the flow, timing of the routed netlist at slow and fast, violations, power at tt with the model's lock run); `jobs.py`, which runs the dco and divider benches' decks, a further one only while a core is idle |
| `signoff/mudlark.toml`, `signoff/mudlark.limits.toml`, `signoff/pending` | the sign-off configuration, the locked limits (an unchanged copy), the open items |
| `signoff/dco_core.toml`, `signoff/dco_core.limits.toml` | the drawn core's own sign-off (kind analog) and its locked limits (an unchanged copy) |
| `tests/` | Icarus unit benches of the loop filter and the logic, the reset test; `tests/spur_test.sh`, the test of the spur measurement (a known tap pattern with the loop open, a missing and a garbled tap file); `tests/faults/` the planted faults (divider, logic, dco_dac, the layout); `tests/cases/` test inputs written here (the logic bench's parameters, generated by `benches/logic/make_params.py`; the spur test's tap files) |
| `doc/` | the datasheet (`doc/datasheet.md`, its rows table written by `doc/datasheet.py`), failure notes, design-review table, logic description, tuning curves, lock transient, phase noise by source, spur spectrum, layouts, the whole-loop record |

## Results

**CI** (`.ci/run` with HOME unset on a clean clone of commit 510dad5, ../shared beside it, 8
cores, 2026-12-27): **102 min 49 s** of wall, **exit 0**. `signoff/dco_core.toml`, the drawn core
with its keepers: **SIGNOFF PASS** (dco_core.area_um2 13,598). `signoff/mudlark.toml`: **SIGNOFF
OPEN**: spec 27 of 30, the open rows tap_spacing, loop_sign and model_match on `signoff/pending`;
goals 1 of 1; faults 3 of 3 caught (558 s). Only SIGNOFF PASS is signed off. The commits after it
change documents and dco_dac's schematic notes only (the netlist is the same).

In short, tt / slow / fast, from that run (every row by corner, with its limit and status, is in the
datasheet's table, written by `doc/datasheet.py` from this run's values; signoff's table labels
every netlist "schematic", though dco_core is simulated extracted in every bench):

- Met: band_floor 295.50 / 269.06 / 336.12 MHz; band_ceiling 706.17 / 668.45 / 758.67 MHz;
  band_overlap 11.99 / 10.80 / 12.77 %; pushing_slow 0.033 %/%; dco_start 16.69 / 24.03 / 13.69
  ns; dac_monotonic −0.0038 / −0.0103 / −0.0026 LSB; divider_exact 0; divider_error 0.200 /
  0.148 / 0.070 ps; bbpd_offset −0.80 / 0.99 / −1.07 ps; duty 49.06–49.70 %; loop_settle 0.48 /
  0.56 / 0.40 µs; loop_hold 13.70 / 15.91 / 15.03 ps; loop_count 0; loop_near_lock 16.81 / 19.45 /
  19.04 ps; power_down 29.62 / 28.85 / 34.61 µA; lock_time 8.321 / 8.721 / 8.361 µs with no case
  losing lock to en + 30 µs; jitter_frac 8.31 ps and jitter_int 8.13 ps at tt (model estimates);
  supply_jitter 4.78 / 3.02 / 4.73 ps pp; power_analog 7.69 mW at tt; power_logic 1.349 mW;
  logic_bench 0; logic_reset 0; flow_slack 0.0478 ns; flow_violations 0; the power goal 9.04 mW;
  tap_start 12.91–13.53 ns and spur −46.88 to −37.31 dBc on all 16 samples.
- Missed: tap_spacing 2.53–16.46 ps (eleven of 16 samples over 8 ps); loop_sign 0 / 3 / 1;
  model_match 83.25 / 37.44 / 35.87 %.

**The DCO's keepers** (design review R22): every off band load's switch node in dco_core is held
by a thick-oxide keeper (0.15/2) to vring, gated by the load's own switch line and drawn under its
plate. The dco bench prints `drift_ppm`, the ring's frequency at the 600 MHz code on a steady rail
read at 0.4 and 1.4 µs: −1.89 / 3.75 / 7.57 ppm at tt / slow / fast in CI of commit 510dad5; at slow 611.5
ppm on the core before the keepers (build/run/keeper/drift04_before_slow, failure notes). The
keepers cost band 15 about 3.5 % at slow (band_ceiling 630.79 MHz in CI of commit 0fdcb52). The per-tap sizing of review R23 stands on branch
h/pertap, not merged (tap_spacing 4.15–11.51 ps there, but divider_error 4.517 ps; failure
notes).

**The DCO's range over temperature** (commit 0224d5d): band 15 at fine 4095 reached only 572.3 MHz at
tt, −40 °C and 512.0 MHz at ss, worst-case passives, 1.14 V, −40 °C on the cells before (one window
of the range deck's circuit, build/run/top/c0). The cause was mostly dco_dac's second reference
stage: its NMOS diode ND sat at Vds = Vgs, which rises in the cold, against a near-fixed Vds on its
mirror NS, so the base current fell 8 % at −40 °C (10 % at ss); bias_gen's sink fell only 4 %. A
diode NDC stacked on ND now sets NS's drain where ND's is at every temperature, and bias_gen's DCO
sink is 23.8 µA at tt (RQ 32u; 20.5 before), with dco_dac's RA 16.4u for the same Sooch offset. With
the thick-oxide base source since (commit 32a1774), the dco bench by hand (range decks;
build/run/hv/dco_*, build/run/hvx/dco_*): band_ceiling 706.17 / 668.45 / 758.67 MHz at tt / slow /
fast, band_floor 295.50 / 269.06 / 336.12 MHz, band_overlap 11.99 / 10.80 / 12.77 %, pushing_slow
0.033 %/%; at the crossings the lowest top is 610.24 MHz (ss, wcs, 1.14 V, −40 °C) and 683.57 MHz
at tt, −40 °C, the highest floor 372.00 MHz (ss, bcs, 1.14 V, 125 °C); the datasheet's crossings
table has every crossing read. The model bench at tt on these cells (build/run/hv/model_tt2):
lock_time 8.321 µs, jitter_frac 8.31 ps, jitter_int 8.13 ps, bias and DAC noise in the loop 3.76
ps; 600 MHz lies in band 14 at tt. CI of commit 510dad5 reads the same band rows and lock_time
(Results above).

**The DAC's settling after `fast` opens** (design review R12): the model bench's dac deck records 30 µs after the
opening and the model's dco_dac carries the fitted settling, its lock cases run to en + 30 µs and lock time is lock for
good. What leaks onto the filtered gate lines drops across their resistors once `fast` opens and moves the DCO for
microseconds into the tracking gear; the base source MB, its diode M1B and the regulation's load ML are thick-oxide PMOS
(no gate tunnelling) and the fast switches on their lines NMOS alone, so the fine cells' gate leakage on vff is what is
left. The model bench on these cells (commit 32a1774, the bench of commit 6b3c6ff at tt; build/run/hv/model_*): the
current settles −0.022 / −0.048 / −0.046 % at tt / slow / fast and −0.087 / −0.080 % at ff, 125 °C, 1.14 / 1.26 V (the
crossings ff_hot_low and ff_hot), no lock case loses lock after its first lock, lock_time 8.321 / 8.721 / 8.361 µs and
8.201 µs at ff_hot. At ff_hot_low one case of 14, (16, 2), reads 27.041 µs: it locks at 8.201 µs and keeps lock, but
one fb − ref excursion over 50 ps comes at 27 µs under the model's noise (`crossings_lock_time` on `signoff/pending`).
With the thin-oxide units (commit 60e2254) the settling at ff, 125 °C was −0.41 % and 10 / 9 of the 14 cases lost lock
after their first lock (lock_time 24.801 / 21.161 µs; build/run/ffa/model_*); shortening R1 and R2 instead let 100 kHz–1
MHz bias noise through, which the bang-bang loop did not hold (branch h/settle1, failure notes).

**Taps and spur** (the taps bench, 16 mismatch samples at tt, each from an operating point with
the ring at rest, started by `dco_en`): on the mended range (the taps bench by hand on the cells of
commit 0224d5d, build/run/mend/taps, commit 0b509fb) every sample reaches 600 MHz in one run, near
band 14 fine 1100–1300: tap_spacing 3.79 to 16.67 ps, seven over 8 ps (worst sample 4), tap_start
12.81 to 13.87 ns, and the spur from each sample's own eight tap errors through the model at
m = 23, n = 1…7, with the model's budgeted noise on (fixed seeds, 2^12 reference cycles, the noise
floor per bin at least 10 dB under −35 dBc), −36.50 to −50.12 dBc. In CI of commit 510dad5 (the
thick-oxide base of dco_dac) every sample reached 600 MHz: tap_spacing 2.53 to 16.46 ps, eleven
over 8 ps (worst sample 5), tap_start 12.91 to 13.53 ns, spur −46.88 to −37.31 dBc. In CI of
commit 280f639, before the range's mend, four samples ran under 600 MHz at fine 4095 (589.73 MHz on
sample 11) and the bench had no window there. Before the keepers
and the enables the ring's share of the spacing error was 2.4–5.3 ps and the tap buffers'
3.0–7.3 ps (build/run/taps/t16, commit 9484b7a). Plot: `doc/spur_spectrum.png` (the worst sample
of build/run/taps/t16).

**Supply** (the supply bench: the tuning of the band that the band search keeps, at three codes, the DAC's supply admittance, the
static pushing, the model's supply run at 600 MHz with 2 mV at 1 MHz; CI of commit 510dad5):
supply_jitter 4.78 / 3.02 / 4.73 ps pp against 65.

**The release read** (`signoff run signoff/mudlark.toml --release` on a clean clone of commit
4a7770d, 2026-12-23, before the taps bench from an operating point and the supply bench): SIGNOFF
FAIL; it refused tap_spacing and tap_start (two samples stopped on a time step too small), loop_sign,
model_match and spur (then outside CI), and the open list's row for the met power goal. A release
read takes nothing as open; it has not been run again.

**The logic's flow** (flow bench, CI of commit 510dad5; unchanged since the release read): mudlark_ctrl routed on sg13g2_stdcell, 6,041
cells, cell area 80,138 µm², core 168,326 µm², die 200,534 µm²; worst slack 0.0478 ns (hold at
fast), 0 DRC, 0 unrouted, 0 antenna, 0 slew, cap, fanout or hold violations; 1.349 mW at tt with
the model's lock-run switching at 600 MHz (0.695 mW of it the clock trees); 18.2 minutes of wall,
32.2 CPU-minutes (two threads) beside the other runs.

**The faults**: three of three caught in `signoff/mudlark.toml` in CI of commit 510dad5 (the pointer slip by the divider's short test, `benches/divider/short.sh`, which `make check` also runs on the design, where it passes, the dco_dac filter capacitor to vss by supply_jitter through the supply bench, the lock detector's rising-edge count by logic_bench; 558 s), and the layout fault by LVS in `signoff/dco_core.toml`. The flow has no planted fault of its own; the logic's fault is the one the logic bench catches.

Other figures (release read unless named). **dco**: tuning 16 bands, 295.50–706.17 MHz at tt (CI run above).
**Noise budget** (`model/noise_budget.py`, estimates, runs nb2_*, commits 2cf4c33 and 82fffed):
bias and DAC noise in the loop 4.67 / 4.08 / 5.08 ps; ring thermal and flicker 2.68 / 2.62 /
2.12 ps; reference 0.67 ps. **Loop**: CPU 27.0 / 24.8 / 27.1 minutes a corner (step run 21.8 /
19.2 / 21.7). The whole transistor loop (`make loop-full`) has not run on the present cells
(`doc/loop_full_tt.md`).

Plots (each names its run in the datasheet's table of plots): tuning curves
`doc/dco_tuning.png`; lock transient `doc/lock_transient.png`; phase noise by source
`doc/phase_noise.png`; model against transistors `doc/model_step.png`; spur spectrum
`doc/spur_spectrum.png`; the drawn core `doc/dco_core_layout.png`; the routed logic
`doc/logic_layout.png`.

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
- bias_gen's DCO sink is 23.8 µA at tt, not the plan's 20 µA: the DAC's full scale follows it, and
  band 15 needs the room to reach 600 MHz at ss with worst-case passives at −40 °C (the spare sink
  stays at 20 µA).
- `dco_dac` draws 0.56 mA more for its low-noise feed (a second 285 µA reference stage and the
  regulation's mirrors; 94 pF of MIM on its gate lines, about 0.063 mm² more). Its base source MB,
  that source's diode M1B and the regulation's load ML are thick-oxide PMOS (`sg13_hv_pmos`), which
  the plan does not name: thin oxide tunnels onto the filtered gate lines, and what it drops across
  the filters once `fast` opens moved the DCO faster than the tracking gear follows at ff, 125 °C
  (failure notes, dco_dac).

## Commands

- `make` builds everything (the cells' netlists with xschem, the loop filter for d_cosim) and
  runs the typical-corner loop bench through `signoff sim`, printing its figures and rows.
- `make layout` draws the ring DCO core in Magic (build/layout/dco_core.gds); `make taps-dnl`
  runs the taps bench with the fine DAC's linearity deck on each mismatch sample.
- `make check` is the test: the spur measurement's test (`make test-spur`), then `signoff run`,
  whole, on each configuration in `signoff/` side by side (`signoff/dco_core.toml`, the drawn
  core, and `signoff/mudlark.toml`), each into `build/check/NAME.log`, printed when both have
  ended; it fails when either run does. CI runs it through `.ci/run`, which installs what it uses and prints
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
- `make test-spur` runs the test of the spur measurement (`tests/spur_test.sh`, about 10
  CPU-seconds); `python3 benches/taps/spur.py model DIR FILE` runs the taps bench's spur part alone
  on a tap-error file ("k e_k" lines, ps); `make spur-plot SPUR_RUN=DIR SPUR_LABEL=...` draws
  `doc/spur_spectrum.png` from one taps sample's run folder.
- `signoff sim signoff/mudlark.toml supply --corner tt` runs the supply bench at one corner.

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
| dco | through `benches/jobs.py`: one deck, a further one while a core is idle | 43.3 min at tt with every deck (13.2 min of wall, the decks eight at once); with the start decks' first run to 100 ns and the 400 and 500 MHz pushing at slow only, 31.9 / 36.4 min at fast / slow, both corners side by side, 11.9 min of wall each (start decks to 90 ns in that run) | 12–13 min on a quiet machine | build/run/dco/j1 (tt), j2_fast, j2_slow |
| divider | through `benches/jobs.py`: eight decks (the top deck in four parts, the mid deck in two) | 15–17 min as four decks one at a time; 25.2 min with the eight at once | 5.7 min alone, the eight at once | b1_*, b2_slow; build/run/divider/p1 |
| outbuf | 1 | 1.7–1.8 min | same, shared | outbuf/{tt,slow,fast} (commit 2d08e8a) |
| loop | 1 at a time, the settling run beside the step run's closed cycles | 27.0 / 24.8 / 27.1 min (step run 21.8 / 19.2 / 21.7, release read); 38.9 at tt (step run 31.3, settling run 3.5; `make loop`, build/loop/tt, commit b52907b) | 35.5 min at tt alone (37.2 with the settling run after the step run); 62–64 min in CI of commit 00c911b beside the other runs | release read (commit 4a7770d); build/loop/tt; CI |
| model | 1 | 17.2 / 13.9 / 14.5 min with the supply runs (release read); without them 31.7 min at tt on a loaded machine (the noise budget's decks 11.1 of it) | shared | release read; build/run/supply/model_tt (branch h/supply, commit 908d98c) |
| flow | the stock flow with 2 threads, then OpenSTA and OpenROAD reads | 19.9 min (no corners) | 11.7 min, shared | release read |
| logic | 1 | 1.6 min (no corners; synthesis 6 s) | 1.6 min alone | lb3; eb31861 with synthesis |
| taps | 1 a sample, 16 samples at tt: ngspice, then the spur part (Icarus) | 4.8–5.9 min of ngspice and 1.1–1.6 of the model a sample, six samples at once; 4.3 and 1.1 on a quiet machine | 6–8 min a sample beside five others | build/run/taps/t16 (commit 9484b7a), exp/s8 (eba1db4) |
| supply | 1 | 188 / 193 / 168 s (tuning deck 75–77, push decks 60–71, model runs 23–28); up to 229 s on a loaded machine | about 3 min alone | build/run/supply/s4 (branch h/supply, commit 666fb61) |
| core (`signoff/dco_core.toml`) | 1 | about 2 min | shared | core2, core_slow, core_fast of branch h/layout |

`make check` runs every bench at tt, slow and fast side by side (signoff starts eight runs at
once, in the order of the locked rows), then the three faults (the divider's short test for the
pointer fault, about two CPU-minutes; the supply bench for the dco_dac fault, its corners two at a
time; the logic bench for the logic fault). CI's runs of `.ci/run` on a clean clone, 8 cores: 122 min 9 s (commit
3ed1f00), 122 min 48 s (commit 40532ed, the dco bench at fast timed out), 108 min 59 s (commit
00c911b, the taps bench broken by a changed call), none for commit e00257c (cut off by the
machine's restart), 59 min 29 s (commit e6ad2ba; four earlier runs of that commit were cut off
by the machine's restarts; the loop's corners from 20–21 to 51–55 minutes, the faults 247 s),
54 min 17 s (commit 259f3c9, exit 2: the divider bench at slow stopped on the BBPD's threshold
moved by its enable; failure notes, bbpd), 49 min 17 s (commit 0fdcb52, green; the loop's
corners from 17–18 to 42–46 minutes, the faults 172 s after the rows), 73 min 50 s (commit ef43677,
exit 2: the dco bench's corners 44-56 minutes with the keepers' decks, the loop's
corners ending about 70 minutes in), 88 min 25 s (commit 280f639, exit 2: the model
bench's corners 27-30 minutes each with its 30 µs DAC deck, its fast corner starting 53 minutes in;
the dco bench's slow corner 65 minutes), 95 min 19 s (commit 0c9f8e9, exit 2: power_down at fast on
a contended operating point), 102 min 49 s (commit 510dad5, exit 0, SIGNOFF OPEN, the run above: the
loop bench's corners 47–55 minutes of wall).
The runs from commit e6ad2ba to commit ef43677 were under the 80 minutes asked, those since over it; all are over the specification's aim of 30 (`ci_time` on `signoff/pending`).
