# mudlark-phase

A fractional bang-bang PLL clock generator for IHP SG13G2 at 1.2 V: 400 to 600 MHz in
3.125 MHz steps from a 25 MHz reference, f_out = (m + n/8) · 25 MHz. A current-fed ring DCO
with eight taps (sixteen graded bands, a 12-bit fine DAC) feeds a multi-phase divider that
divides by m + n/8 by hopping one tap later on n of every m DCO cycles, so the fraction needs
no sigma-delta modulator. A bang-bang phase detector compares the divided clock with the
reference, and a digital loop filter with two gears (acquisition, tracking) sets the fine code.
Every analog block is a transistor-level schematic on the kit's sg13_lv devices; the loop filter
is synthesisable SystemVerilog. This is the first cut: the whole loop on transistors, not yet
drawn, and the logic around the loop filter (sequencer, band search, lock detect) not yet built.

## Block diagram

```
 ref 25 MHz ─┬─────────────────► bbpd ─early──────────────► dlf (rtl/dlf.sv) ─fine[11:0]─┐
             │                    ▲ fb (≈50% duty)                                        │
             │        mod_counter ┴◄─ mux_out ◄─ phase_sel ◄─ s[7:0] ◄─ pointer ◄─ fb, n  │
             │        (÷m)                         ▲ t[7:0] (restored taps, equal loads)  │
             │                                     │                                      │
             │  bias_gen ─iref─► dco_dac ─vring─► dco_core ─p[7:0]─► tap_buf ×8 ─┬─► t0,t4 ─► out_buf ─► clk_out
             │                    ▲ fine[11:0] ◄───┼──────────────────────────────│──────────────────────┘
             │                                     ▲ band[3:0]                    └─► t0 ─► cycle_counter ─► q[9:0]
             ▼
      mudlark_ctrl (not built yet): registers, sequencer, band search, frequency step, lock detect
```

| file | what it is |
|---|---|
| `xschem/*.sch` | the ten leaf cells: bias_gen, dco_dac, dco_core, tap_buf, phase_sel, pointer, mod_counter, cycle_counter, bbpd, out_buf (a reason beside each size, wire-load estimates on internal nets) |
| `spice/dco.sp`, `spice/divider.sp`, `spice/mudlark_analog.sp` | the levels above, hand-written SPICE; `mudlark_analog` is the analog top |
| `spice/beh/*.sp` | behavioural views of the DCO (eight taps), the divider and the BBPD, for the fitted settling run |
| `rtl/dlf.sv`, `rtl/dlf_cosim.sv` | the loop filter (two gears, e = −1 when early, integrator fraction bits, saturating 12-bit fine code, preset with start-in-tracking) and its d_cosim wrapper |
| `benches/` | plain ngspice benches: `dco`, `divider`, `outbuf.sp`, `loop` |
| `signoff/mudlark.toml`, `signoff/mudlark.limits.toml`, `signoff/pending` | the sign-off configuration, the locked limits (an unchanged copy), the open items |
| `tests/dlf_tb.sv`, `tests/faults/` | the loop filter's Icarus bench; the planted circuit fault |
| `doc/` | failure notes, design-review table, tuning curves, lock transient, the whole-loop record |

## Results

Schematic (no layout extracted; wire loads estimated), from `signoff sim` of each bench at
each corner (tt: 1.2 V, 25 °C; slow: ss, 1.14 V, 125 °C; fast: ff, 1.26 V, −40 °C). Each
figure names its run: the commit and the bench. A row not met shows "missed"; a row with no
bench yet shows "not built" and is on `signoff/pending`.

Runs: **dco** `signoff sim … dco` at commit 8275396 (build/run/lead/dco_{tt,slow,fast});
**divider** at commit e5b9b2f (build/run/h-div3/{tt,slow,fast}); **outbuf** at commit d7a9445
(build/run/lead/ob_{tt,slow,fast}); **loop** from CI's run, `.ci/run` on a clean clone of commit
cfe8328 (`make check`, build/signoff/mudlark in that clone). That CI run gave the same dco and
divider figures to the last digit printed.

| row (limit) | tt | slow | fast | run |
|---|---|---|---|---|
| band_floor, f_min ≤ 400 MHz | 281.6 | 256.4 | 319.3 | dco |
| band_ceiling, f_max ≥ 600 MHz | 771.8 | 732.3 | 830.1 | dco |
| band_overlap ≥ 3 % | 10.9 | 10.2 | 11.5 | dco |
| pushing_slow ≤ 0.1 %/% (slow only) | (0.016) | **0.029** | (0.027) | dco, settled static read, worst of 400/500/600 MHz |
| pushing with 2 mV 1 MHz tone (printed, no row) | 0.027 | 0.024 | 0.040 | dco |
| dco_start ≤ 250 ns | 23.0 | 31.2 | 19.2 | dco, no initial conditions, extreme codes |
| divider_exact, wrong periods = 0 | 0 | 0 | 0 | divider |
| divider_error ≤ 2 ps | 0.23 | 0.33 | 0.28 | divider |
| duty_low ≥ 45 % | 49.57 | 49.61 | 49.72 | outbuf, 1 pF |
| duty_high ≤ 55 % | 49.67 | 49.80 | 49.91 | outbuf, 1 pF (runt_pulses 0 at each corner) |
| loop_settle ≤ 3 µs | 0.56 | missed: no figure | 0.48 | loop, behavioural settling run (fitted DCO and divider, transistor BBPD, RTL in d_cosim) |
| loop_hold ≤ 25 ps | 14.5 | missed: no figure | 17.2 | loop, behavioural settling run |
| loop_count = 0 | 0 | missed: no figure | 0 | loop, step run on transistors (the first period after the divider's reset, 193 taps, is counted apart; every running period 191) |
| loop_sign = 0 | 0 | missed: no figure | **missed: 4** | loop, step run on transistors |
| power_analog ≤ 50 mW (tt) | 4.80 | — | (5.52) | loop, step run, ×600/596.875 |
| tap_spacing, tap_start, model_match, lock_time, jitter_frac, jitter_int, spur, supply_jitter, power_logic, logic_bench, logic_reset, flow_slack, flow_violations | not built | | | on `signoff/pending` |

Other figures (dco bench, tt / slow / fast): DAC 64-LSB code step 10–90 % 3.5 / 6.7 / 2.4 ns;
cascode r_out 3.9 MΩ / 497 kΩ / 5.1 MΩ; ready time 657 / 790 / 523 ns; step when `fast` opens
−0.11 / −0.10 / −0.22 %; ring rail at 600 MHz 0.770 / 0.812 / 0.722 V; DCO gain near 600 MHz
23.6 / 23.2 / 23.4 kHz per LSB. Divider: BBPD sign with the real fb 0 errors of 6 phases at each
corner. Loop at tt: the step run started at fb − ref = −17.3 ps and walked to −76.8 ps over its
ten cycles with every correction of the right sign (the DCO's start drift, on `signoff/pending`).
The whole transistor loop (`make loop-full`) has not run on the present cells
(`doc/loop_full_tt.md`).

Tuning curves: `doc/dco_tuning.png` (dco bench, tt, commit 8275396). Lock transient:
`doc/lock_transient.png` (an earlier tt settling run, named on the plot).

## Commands

- `make` builds everything (the cells' netlists with xschem, the loop filter for d_cosim) and
  runs the typical-corner loop bench through `signoff sim`, printing its figures and rows.
- `make check` is the test: `signoff run`, whole, on each configuration in `signoff/` (today
  `signoff/mudlark.toml`). CI runs it through `.ci/run`, which installs what it uses and prints
  `signoff/pending`.
- `make test-rtl` runs the loop filter's self-checking Icarus bench; `make loop-full CORNER=tt`
  runs the whole transistor loop (hours a corner; its record is `doc/loop_full_tt.md`).

The project needs the sign-off command **`signoff`** (on this machine's PATH; `signoff help`),
beside ngspice 45, xschem, Icarus and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is
the verdict: **only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that everything that
failed is on `signoff/pending`, which is what the first cut reaches; it is not a sign-off.

## Bench run times

Measured alone on this machine (8 cores), one ngspice thread a process:

| bench | processes inside | wall a corner | CPU a corner | run |
|---|---|---|---|---|
| dco | 3 (DCO_BENCH_JOBS) | 8.5 min (tt), 10–11 min with 2 (slow, fast) | about 22 min | build/run/lead/dco_* |
| divider | 2–4 (DIVIDER_BENCH_JOBS) | 4–7 min | 13–14 min | build/run/h-div3/* |
| outbuf | 1 | 1.1–1.3 min | same | build/run/lead/ob_* |
| loop | 1 at a time | 42 min (tt) | 41.6 min (band run 2.5, step run 33, settling run 6.4) | build/run/h-loop3/tt |

`make check` runs every bench at tt, slow and fast side by side, and the fault's divider bench.
CI (`.ci/run` on a clean clone of commit cfe8328, this machine, 8 cores, empty HOME): **57 min
39 s** wall, SIGNOFF OPEN (spec 3093 s, of which the loop bench 41.6–43.6 min a corner; the
fault 363 s).
