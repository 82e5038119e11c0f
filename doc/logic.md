# mudlark_ctrl: the logic of mudlark-phase

The logic of the architecture, sections 3 and 4, as built: synthesisable SystemVerilog in
`rtl/`, on the reference clock (25 MHz) with a small domain on `fb`. The rules that the design
review's second turn added (cases 1, 2, 3 and 5) are kept, each marked *(case k)* below.

| file | block |
|---|---|
| `rtl/mudlark_ctrl.sv` | the top: the fixed port list, the blocks below, the pins |
| `rtl/mudlark_regs.sv` | register block, APB-style port |
| `rtl/mudlark_seq.sv` | sequencer: start-up, band search, frequency step, divider restart, gear shift, restarts, `oe` |
| `rtl/freq_calc.sv` | the frequency step's arithmetic (one multiplier, a two-bit-a-cycle divider) |
| `rtl/lock_detect.sv` | lock and loss-of-lock tests |
| `rtl/fb_monitor.sv` | the `fb` domain: fb edge counter in Gray code, reference-loss detector |
| `rtl/cdc_sync.sv`, `rtl/reset_sync.sv` | two-flop synchronisers; the reference domain's reset |
| `rtl/dlf.sv` | the loop filter, unchanged (its acquisition-gain inputs are driven by the gear shift) |
| `rtl/synth.tcl` | Yosys (read_slang) onto sg13g2_stdcell: `make logic-synth` |
| `tests/ctrl_tb.sv`, `tests/ctrl_reset_tb.sv` | unit bench and reset test: `make test-logic` |
| `tests/faults/lock_count_rising.patch` | the logic's planted fault |
| `doc/calc/gear_shift.py` | the calculation behind the stepped gear shift |

Every flop has an asynchronous reset; there is no latch (synthesis counts them: 0). The
reference domain's reset is asserted at once by `rst_n` and released through two flops on
`ref_clk`. The fb domain is reset by the sequencer's `div_rst_n` (edge counter) and `dco_en`
(reference-loss detector): flops that `rst_n` clears at once and that stay low until the divider
and the ring run, so fb is quiet at every release; they also reset the fb domain on the first
reference edge when a simulation starts with `rst_n` at 0 and no edge on it. The `en` pin is synchronised by two flops. **The loop runs while the `en` pin and the
enable bit (CTRL[0], 1 at reset) are both high.**

## Registers

32-bit registers at byte addresses, on the APB-style port clocked by `ref_clk`. `pready` is
always 1; a write takes effect in the access phase (`psel & penable & pwrite`); `prdata` is the
addressed register whenever `psel` is high, else 0. **A refused write is ignored** (the register
keeps its value), sets the error bit STATUS[3], and answers that access with `pslverr`.

| addr | name | fields (reset value) | refused |
|---|---|---|---|
| 0x00 | CTRL | [0] enable (1); [1] ovr, manual band and code (0); [2] start_track (0) | never |
| 0x04 | DIV | [4:0] m (24); [10:8] n (0); [12] frac, 1 fractional (1) | m outside 16–24, or m = 24 with n ≠ 0 (in either mode) |
| 0x08 | GAIN | dlf exponents, 2^e/64 LSB: [3:0] KP acquisition (13: 128 LSB); [7:4] KI acquisition (9: 8 LSB); [11:8] KP tracking (8: 4 LSB); [15:12] KI tracking (3: 1/8 LSB) | never |
| 0x0C | SEARCH | [3:0] W, band-search window in reference cycles (8); [27:16] search code (456) | W = 0 |
| 0x10 | FSTEP | [11:0] nominal DCO gain for the frequency step, fine LSB per count, 8.4 fixed point (1068: 66.75) | 0 |
| 0x14 | LOCK | [5:0] window (32); [12:8] run limit, acquisition (6); [20:16] run limit, tracking (20); [31:24] rail margin, LSB (32) | window < 8, a run limit of 0 |
| 0x18 | ACQ | [4:0] acquisition limit, in 32-cycle units (8: 256 cycles) | 0 |
| 0x1C | MAN | [3:0] manual band (8); [27:16] manual fine code (2048) | never |
| 0x20 | STATUS | read: [0] lock, [1] lol, [2] cal_fail, [3] error bit, [7:4] band, [19:8] fine, [23:20] state, [24] ref_lost, [25] tracking gear; a write of 1 to [3] clears the error bit | never |
| 0x24 | CAL | read only: [9:0] last count of the cycle counter, [13:12] band moves of this calibration, [17:16] failed acquisitions since the last lock | any write |
| other | — | read 0 | any write |

A write to DIV that changes m, n or frac while the loop runs is a **retune** (below); the same
values written again change nothing. GAIN, LOCK, FSTEP, ACQ and W act at once (W at the next
search step); the search code, MAN and CTRL's ovr and start_track at the next start or restart. State codes (STATUS[23:20]): 0 OFF, 1
BIAS, 2 DCO, 3 SEARCH, 4 FREQ, 5 ARST, 6 ACQUIRE, 7 TRACK, 8 FAIL, 9 STOP, 10 HOLD, 11 SHIFT.

**Reset values, and how they were chosen.**
- Gains, set from the measured DCO gain (23.6 / 23.2 / 23.4 kHz per LSB near 600 MHz at tt /
  slow / fast, dco bench, README; 23.7 kHz per LSB in the model bench's fit at tt), as the
  architecture, section 4, asks, not from its nominal figures (KP 64 / KI 8 acquiring, KP 2 /
  KI 1/32 tracking, the first cut's reset values); each choice is shown below (acquisition and
  gear shift) with its runs:
  - acquisition KP 128 LSB (0.5 %, 200 ps of fb a cycle), KI 8 LSB: KP above the frequency
    step's residual (about one count, 67-100 LSB), so the loop captures at its first phase
    crossing; KP/KI = 16, the integrator's time constant 16 cycles;
  - tracking KP 4 LSB (94 kHz, 6.3 ps of fb a cycle), KI 1/8 LSB: KP the power of two nearest
    80 kHz, as the loop bench sets it from its band run, so that one gain serves the model and
    the transistor runs (second review, R19); with the noise of the architecture's jitter budget
    the DCO's phase walks about 2 ps a cycle, which KP 2 LSB (3.1 ps a cycle) could not follow;
    KI = KP/32.
- Search code 456 *(case 1)*: the fine code about 2 % in frequency above the fine range's
  bottom. The dco bench's tuning is not a line in the code: fitted as f ∝ (1 + code/k)^e with
  k ≈ 16,000 and e ≈ 0.71 (`model/band_search_reach.py`, on the dco bench's range decks at tt,
  slow and fast), a 2 % rise from code 0 is code k(1.02^(1/e) − 1) = 453 / 459 / 452; 456 lies
  between. (A straight line through the gain near 600 MHz would say 513, but the gain at the
  bottom of the range is larger.) The fine range itself is about 17 % of the frequency (the same
  fit: (1 + 4095/k)^e ≈ 1.175); the 10–11 % of the README is the bands' overlap.
  `model/band_search_reach.py` finds no setting of 400–600 MHz that this search code leaves
  unreachable at any corner.
- Nominal gain 66.75 LSB per count: one count is 1/16 of the reference, 1.5625 MHz of DCO
  frequency, over 23.4 kHz per LSB. At 400 MHz the gain per LSB is lower and the true figure
  nearer 100 LSB per count: the first move then falls short, which the second count measures.
- Rail margin 32 LSB (about 0.75 MHz at 600 MHz), acquisition limit 256 cycles (10 µs).

## Sequencer

```
OFF -> BIAS -> DCO -> SEARCH -> FREQ -> ARST -> ACQUIRE -> SHIFT -> TRACK
                         ^        |                 |          |        |
                         +--------+-------- HOLD <--+----------+--------+   (loss, retune)
FAIL (cal_fail; from FREQ, or the third failed acquisition)   STOP (run low, from any state)
```

| state | pins | leaves |
|---|---|---|
| OFF | all off; `div_rst_n` low; band 8 and the search code (or MAN's with ovr) ready | run high: BIAS, lol cleared |
| BIAS | `bias_en`, `fast` | after 25 cycles: DCO |
| DCO | `dco_en` too | after 8 cycles, `fast` falls: SEARCH (ovr: ARST) |
| SEARCH | band search (below) | after 4 steps: FREQ |
| FREQ | frequency step (below) | ARST; a band move; FAIL; SEARCH (retune outside the band) |
| ARST | divider held one cycle, released on a reference edge | two cycles later: ACQUIRE (ovr with start_track: TRACK in the tracking gear) |
| ACQUIRE | dlf in the acquisition gear | acquisition test passes: SHIFT; the code at a rail 16 cycles: a band move and FREQ again (none left, or band 0 or 15: a failed acquisition); no pass in 256 cycles: a failed acquisition |
| SHIFT | gains stepped to the tracking gear's | 6 steps of 5 cycles and one more: TRACK, with lock once the qualifying window (32 cycles from the shift's start) passed |
| TRACK | tracking gear; `lock`, `oe` | loss of lock: HOLD, then SEARCH |
| HOLD | `oe` low, loop open at the present code, one cycle | SEARCH, FREQ (retune) or ARST (ovr) |
| STOP | `oe` low | two cycles later: OFF (`dco_en`, `bias_en` low) |
| FAIL | `cal_fail`; `dco_en` low, band and code held (the DCO parked) | a new m, n or mode: DCO; run low: STOP |

- **`oe`** is a flop set only for TRACK with lock (it rises on the edge that sets lock) and cleared
  on the edge that leaves TRACK or drops lock; band, code, divider setting and divider reset move
  only in a later cycle (HOLD, or the first cycle of the next state), so `oe` falls at least one
  reference cycle before any retune, relock or disable. out_buf then closes on a falling edge of
  t0 through its own synchroniser.
- **`en` low** (or the enable bit): `oe` falls on the third reference edge after `en` falls (two
  synchroniser flops and the sequencer's), or on the first edge after the bit's write; `dco_en`
  and `bias_en` fall two cycles later.
- **Retune**: a write that changes m, n or mode in FREQ, ARST, ACQUIRE, SHIFT or TRACK goes
  through HOLD to FREQ at the present band and code, whose first count is "one count": if the
  first move (error over the nominal gain) lands inside the band's guarded fine range, FREQ
  carries on from that count; else the search starts. The divider is held (`div_rst_n` low)
  from the edge that enters FREQ; the new m and n reach its pins on the next edge, and it runs
  again as the first count's gate opens: a change inside a running period would reach the
  modulus counter (which takes m at its launching mux edge) and the pointer (which takes n at
  fb's rise, about 0.5 ns later) on either side of that period's boundary, and give one period
  of the old m with the new n (the model's divider assertion saw 184 taps for (23,4) to (17,0)).
  In SEARCH the search restarts; in FAIL the DCO restarts; while stopped the divider setting
  simply follows the register.
- **Loss of lock** restarts from SEARCH (with ovr: from ARST at MAN's codes). A loss before lock
  was set (in ACQUIRE or SHIFT, or in TRACK before its first pass) is a failed acquisition; the
  third in a row is FAIL. Lock clears that count.
- **`fast`** is high in BIAS and DCO and falls on the edge that leaves DCO.

### Band search (SAR) *(case 1)*

Four steps from band 8 at the search code. Each step: the trial band is set with the divider
held (`div_rst_n` low, which also clears the fb edge counter); the next reference edge releases
the divider; the fb edge count is sampled on the reference edge W cycles after the release,
through the rising-edge synchroniser (two cycles), and read one cycle later: a count below W
keeps the trial bit (the band at the search code runs at or below the target). The sample is
taken on the same edge type as the release, so the comparison is W·T_ref against W divider
periods, off by the release's latency only (about one DCO period, 0.5 % of W·T_ref at W = 8).
A step is W + 3 = 11 cycles; the search 44.

### Frequency step *(case 1, review R1, R7)*

Two counts of the cycle counter, each: code set with `cnt_clear` high; `cnt_clear` low; `cnt_gate`
high for 16 reference cycles; the count read one cycle after the gate falls (the counter has
stopped then); `cnt_clear` high again. 20 cycles a count (the DAC has two cycles to settle before
the gate opens).

- Target count T = 16 m + 2 n (integer mode 16 m).
- First move, from the search code: code1 = code0 + s(e0)·⌊(|e0|·G + 8)/16⌋, e0 = T − c0, G the
  nominal gain (8.4 fixed point).
- Last move: code2 = code1 + s(e1)·⌊(|e1|·|ΔF| + |ΔC|/2)/|ΔC|⌋, e1 = T − c1, ΔF = code1 − code0,
  ΔC = c1 − c0, the measured gain ΔF/ΔC; used when |ΔC| ≥ 2 and ΔF has ΔC's sign, else the
  nominal gain again. The division takes 7 more cycles (two quotient bits a cycle).
- **Saturation**: a code2 outside the guard band [g, 4095 − g], g = KP_acq + 4·margin (256 LSB at
  reset), is a saturation: the acquisition gear's limit cycle swings the code by KP_acq about
  the target, the target lies within about one count (67–100 LSB) of code2, and the lock
  detector's rail test asks for the margin beyond that; a code2 nearer a rail would hold the
  acquisition test off for good (the first cut's guard, 4·margin = 128 LSB, let (23,1) at the top
  of band 10 run into the rail three times and FAIL). At the bottom the guard, about 1.1 % in
  frequency, stays under the search code's 2 %, so no target that the search placed is refused
  there.
  In bands 1–14 the band moves one step that way and FREQ repeats from the search code, **at most
  two band moves a calibration**; saturation at band 0 (low) or 15 (high), or with both moves
  spent, is **FAIL**: `cal_fail` = 1, lock = 0, `oe` = 0, the DCO parked (`dco_en` low, band
  and code held and readable in STATUS).

### Start of acquisition *(case 3)*

On entry to ACQUIRE (ARST) the divider is held one reference cycle and released on a
reference edge. **The logic assumes** what the divider cell is being given (the divider
helper's reset state): fb is low while `div_rst_n` is low, and its first rising edge comes one
divider period N·T after the release, within about one DCO period, with that first period
already m + n/8; the logic does not rely on any longer first period. The dlf stays preset at
the frequency step's code through the edge after the release, and takes its first decision on
the next edge: the BBPD's decision on fb's first edge (fb sampled at ref↑, retimed on ref↓).
The search's restarts assume the same release latency.

The divider cell now does so (its reset state: the release counts as a period boundary;
the model bench's div deck at tt: first fb rise 40.28 ns after the release, one period N·T =
39.79 ns, 191 taps, run build/run/logic2/m3_tt). The first cut's cell raised fb about 24 taps
(5.6 ns) after the release; the search then counted one edge too many in each step and ended a
band low, which the frequency step corrected with a band move (about 1.9 µs), and ACQUIRE began
with fb about 7 ns late; the logic locked that way too, in 9.5–11.6 µs at tt (hand runs).

A code held at a rail in ACQUIRE (16 cycles) means that the target lies beyond the band's fine
range: the frequency step's last move extrapolates the measured gain, and over a long move at
the top of the range (the tuning compresses there) it can fall short; at slow, (16,0) with the
present divider ended the frequency step at code 3711 of band 5 with the target out of reach.
The logic then moves one band that way and repeats FREQ, as for a saturated step (a band move of
the two allowed); only with none left, or at band 0 or 15, is it a failed acquisition.

### Acquisition and gear shift (ACQUIRE, SHIFT)

The gains are set from the DCO's measured gain, G ≈ 1.57 ps of fb a reference cycle for each
LSB of code off the target (23.6 kHz per LSB at 600 MHz, T = 40 ns).

- **Acquisition gear: KP 128 LSB, KI 8 LSB.** ACQUIRE starts with the frequency step's residual
  (about one count, ±67 to ±100 LSB) and a phase error (fb's first edge, within a DCO period
  with the divider's reset state). A bang-bang loop with one cycle of latency captures without
  a swing when, at its first phase crossing, the code's frequency error is below KP: the
  proportional step then reverses the phase at once and the loop slides along zero, its
  integrator converging with a time constant of KP/KI cycles. The first cut's KP 64 beside KI 8
  (KP/KI = 8) was below the residual: the integral slewed the phase, each half swing cut the
  frequency error at the crossing by only 2·KP, and the model showed ±4 ns and ±0.6 % for 4–6 µs
  (noise-off lock 11–15.9 µs at tt, or none by 20 µs). KP 128 covers the residual; KI stays
  8 LSB, so KP/KI = 16 (a sliding time constant of 16 cycles); KI 4 (KP/KI = 32) or KP 256
  leave the integrator too far off when the shift begins (`doc/calc/gear_shift.py`).
- **Tracking gear: KP 4 LSB, KI 1/8 LSB.** With the noise of the architecture's jitter budget
  (each random source at its line: ring 4 ps, bias and DAC 3 ps inside the loop) the DCO's phase
  walks about 2 ps a reference cycle; KP 2 LSB moves fb 3.1 ps a cycle, and in the model the
  loop fell behind the walk: runs over 20 in 137 of 2048 windows and a loss of lock within
  2^16 cycles ((23,7), tt, 2 mV of 1 MHz ripple). KP 4 LSB (6.3 ps a cycle): 8.0 ps rms,
  1 to 2 failed windows of 2048 and no loss of lock (the false-trip case of the logic bench).
- **Shift**: the acquisition test (run limit 6, below) starts it. Every 5 cycles KP and KI each
  step one exponent toward their tracking values while KP differs from its own (KP 128 → 4 LSB,
  KI 8 → 1/4 LSB: 5 steps); once KP is there, KI takes its tracking value (1/8 LSB) at the next
  step: 6 steps, 31 cycles; then the dlf's tracking gear (gear = 1). Stepping KP and KI together
  keeps KP/KI = 16, so the integrator follows each halving of KP (its error must halve within
  a step: 16·ln 2 ≈ 11 cycles at worst, but the acquisition test passes only once the error is
  a fraction of KP). Taken at once, the shift leaves the integrator tens of LSB off; every 4
  cycles with the tracking gear at KP 2 / KI 1/32, (20,0) at tt lost lock 95 cycles after it
  was declared (the integrator 2.1 LSB below the target: a run of 64 decisions). The lock
  qualification window (tracking rules: run limit 20) starts with the shift and closes one
  cycle after it; lock and oe rise at its close if it passed, so the shift costs no time.

`doc/calc/gear_shift.py` (a loop of one step a cycle with the dlf's arithmetic and the one cycle
of latency, 441 starts: phase −2.5 to 8 ns, residual ±120 LSB, gain ×0.75 to ×1.3, 2 ps a cycle
of phase walk) gives 95 cycles from ACQUIRE to lock at worst for starts within 2.5 ns (89 at the
95th percentile), 140 for all, and no run over 20 after lock; the first cut's gears 148 / 252.

## Lock detect *(review R3; cases 2 and 5)*

While the loop runs (ACQUIRE, SHIFT, TRACK), in windows of 32 decisions:

- **count test**: the fb edges in the window, from the fb Gray counter **sampled on the
  reference's falling edge** (two falling-edge flops, read by the rising-edge logic), equal the
  window exactly *(case 5)*: half a reference period from the locked fb edge, so jitter never
  moves an edge across the sample; a slipping loop gains or loses edges;
- **run test**: no run of more than R equal decisions, **R = 6 in acquisition and 20 in SHIFT
  and TRACK** *(case 2)*;
- **rail test**: the fine code stays within [margin, 4095 − margin].

In ACQUIRE a window restarts at once on a failed run or rail test (the acquisition test passes 32
clean decisions after the last bad one); from SHIFT on, windows run back to back. The
acquisition test's pass alone starts the gear shift (review R3: the same test gates the gear
shift and lock). Lock: the first passing window from the shift's start on (lock and `oe` rise as
TRACK begins, or at a later pass). **lol** *(case 2)*: in TRACK after three failed windows in a
row (a single noisy window, or two, never drops `oe`), at once when the code sits at 0 or 4095
for 16 cycles, and at once when the reference stops (below); lol stays high until lock returns
or the loop is next started. A slipping loop never claims lock: each window it spends is failed
by the count test (a slip gains or loses an edge) or the run test.

## Reference loss

`fb_monitor`, clocked by fb: a 3-bit Gray count of reference edges, synchronised onto fb; after
8 fb cycles with no change, `ref_lost` rises (about 10 fb cycles, 0.4 µs, after the reference's
last edge). It is a flop in the fb domain and drives the pins directly: `oe = oe_q & !ref_lost`,
`lock = lock_q & !ref_lost`, `lol = lol_q | ref_lost`, since the reference domain stops with the
reference. The count cannot alias: fb runs at 0.4 to 2.2 times the reference, so the
synchronised count changes at least every third fb cycle while the reference runs. When the
reference returns, the reference domain reads `ref_lost` through a synchroniser, acknowledges
it (four-phase handshake: `ref_lost` falls on the acknowledge, so the event is never missed),
and, if the loop was running, counts a loss of lock (lol if it was locked) and restarts from
SEARCH. The detector is cleared while `dco_en` is low (the ring stopped).

## Mode

`frac_en` = 0 (integer mode) holds the pointer and forces n = 0 at the divider pins; the target
count is then 16 m. `d` = m − 16. The divider pins change only at a start or through HOLD.

## Lock time

From `en` rising, in reference cycles: 3 (synchroniser) + 25 (BIAS) + 8 (DCO) + 44 (search) +
47 (two counts with the measured gain's division) + 2 (ARST) + at least 32 (acquisition test;
more while the acquisition gear pulls in) + 31 (shift, the qualifying window inside) ≈ 192
cycles, 7.7 µs, against the architecture's 6.9 µs budget (section 5) and the 10 µs limit; each
band move adds about 47 cycles (1.9 µs). By phase, in the model with no noise (hand runs with
the tt fit, build/run/logic2/it1): (23,7) locks in 7.44 µs: en to the search's start 1.42 µs,
search 1.76 µs, frequency step 1.60 µs, ARST 0.08 µs, ACQUIRE 1.32 µs, shift 1.24 µs; (16,0)
in 8.56 µs: the frequency step 1.92 µs and ACQUIRE 2.12 µs, the rest alike. The spread of the
lock cases lies in the frequency step and in ACQUIRE.

The model bench's fourteen lock cases ((23,7) from eight start phases of the ring against the
reference, (24,0), (16,0), (16,2), (20,4) and both ends of the band nearest below 600 MHz), on
the low-noise dco_dac with the noise as measured (commit 8a7dffd, `signoff sim … model`):

| corner | lock_us (worst of 14) | range | with no noise | run |
|---|---|---|---|---|
| tt | 8.401 | 7.761–8.401 | 7.761–8.521 | build/run/logic2/m5_tt |
| slow | 8.441 | 7.761–8.441 | 7.441–8.481 | build/run/logic2/m5_slow |
| fast | 8.401 | 7.761–8.401 | 7.761–8.441 | build/run/logic2/m5_fast (commit 64497a9, the same model and cells) |

All within the 10 µs limit; no loss of lock in the jitter runs, no runt, no model assertion.
Before the low-noise dco_dac (bias and DAC noise about eight times its budget) the tracking gear
did not hold lock (lock_us 20 at every corner, build/run/logic2/m4_*), while the noise-off cases
took 7.44–8.52 µs. The logic bench, with the noise scaled to the jitter budget, locks every case
in 7.80–8.48 µs (build/run/logic2/lb3). The unit bench's stimulus (a DCO on a line, 8.5 ps of fb
jitter) locks 600 MHz in 7.82 µs from `en` (commit 690c87a).

## Verification

- `make test-logic`: `tests/ctrl_tb.sv`, a directed self-checking unit bench; its stimulus is
  written in the bench (ref_clk that can stop; a DCO whose frequency follows band and code by a
  line, its phase integrated across code changes; fb from it with 8.5 ps rms seeded jitter;
  early from fb sampled at ref↑ and retimed on ref↓; the cycle counter's count with a seeded
  fractional start). Monitors all the time: no unknown output after reset; `oe` high only in
  TRACK with lock; band and divider pins move only with `oe` low for a cycle. 20 cases:
  registers (reset values, every refusal, pslverr, error bit), sequencer timing, band search
  (trial bands against the architecture's SAR, step spacing), frequency-step arithmetic (codes
  recomputed from the counts given), ARST and the gear shift on a passing window only, lock held
  through two bad windows, lol after three windows, lol at once at a rail, two slipping loops
  (runs of about 20; runs of 5 that only the count test refuses) that never claim lock and end
  in FAIL, band step up and down, cal_fail at band 15 and band 0 and the restart from FAIL,
  reference loss and return, retune inside the band (no search), mode change, retune to a new
  band, `en` and the enable bit, manual start in tracking. Then `tests/ctrl_reset_tb.sv`:
  every output 0 or 1 from power-up through reset and after it, with the analog inputs driven
  and undriven, through a start with them undriven, with a reset asserted mid-start, and for
  a second instance whose `rst_n` is 0 from the first instant with no edge (known from the first
  reference edge); `unknown_outputs` 0 (commit 690c87a, same run folder).
- Each of six slips applied to a scratch copy was caught by at least one case (lock count on
  ref↑; gear shift without the test; no count test; `oe` without lock; lol after one window;
  retune without HOLD).
- `make logic-synth`: Yosys with read_slang onto `sg13g2_stdcell_typ_1p20V_25C.lib`: 4194 cells,
  0 latches, 425 flops, 57,772 µm² (commit 690c87a, `build/run/logic/690c87a_logic-synth`). The
  frequency step's arithmetic is about 1900 of the cells (its multiplier about 700). The logic as
  built now (the gears and the retune's pins, commits 836b4db-d2c3df3): 4271 cells, 0 latches, 425
  flops, 58,316 µm²; the logic bench runs the same script and prints the counts (a latch is a
  failed check; a run of the logic bench through signoff sim at commit eb31861). A timing
  look at the slow library (1.08 V, 125 °C) with OpenSTA on that netlist, ideal clocks and no
  wires, gave 11.1 ns of slack on the reference clock (not the flow's sign-off).
- The planted fault `tests/faults/lock_count_rising.patch` samples the lock detector's count on
  ref↑ (case 5); with it the unit bench misses three cases (lock lost while locked; run on a
  patched copy of commit 690c87a's tree, `build/run/logic/690c87a_fault`). The logic bench
  around the model (`signoff sim … logic`, benches/logic/) catches it: on a patched copy of
  commit f21244c's tree, failures 3, cases false_trip (728 of 1463 windows failed, 76 lol rises
  over 2^16 cycles in lock) and r7_high_slow (lock lost within 200 cycles) missed, every case run
  to its end (build/run/logic2/fault4); unpatched, failures 0 and unknown_outputs 0
  (build/run/logic2/lb3).
