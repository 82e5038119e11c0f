# Design failures

Each design failure met while building mudlark-phase: what failed, its cause, its fix, and the run that showed it.


### loop filter in d_cosim: the top gain bits never reached Icarus
What failed: in the behavioural loop the loop filter's code went unknown on its second
update in the tracking gear, and the whole loop ran to a rail.
Cause: ivlng (Icarus under XSPICE d_cosim) passes at most 32 bits of a vector; the first
wrapper had a 34-bit input, so the top bit of the tracking KI exponent read z (an echo
module showed bit 32 reading 0 for a 33-bit vector).
Fix: the wrapper's input is 30 bits, with the four gain exponents as 3-bit fields offset
into each gear's useful range; the RTL keeps 4-bit registers.
Run: the behavioural loop's settling run at tt, hand run, and an echo deck of 8, 32 and
33 bits.

### loop deck: a bridge threshold equal to a PWL point made unknown clocks
What failed: the reference, whose VDD/2 crossings are PWL points (so that a time point
lies on them), read unknown in an adc_bridge whose in_low = in_high = VDD/2.
Cause: XSPICE adc_bridge gives an unknown for an input equal to its threshold.
Fix: thresholds a hair off any value that a source can hit exactly (VDD/2 + 1 uV for the
loop filter's inputs, VDD/2 - 1 uV for the behavioural detector's clock).
Run: the behavioural loop's settling run at tt, hand run.

### dco_core: a ring of 0.26 um inverters needed too high a rail
What failed: with 2:1 PMOS:NMOS ring inverters at L = 0.26 um, 1 mA of rail current held
vring at 0.86-0.90 V at tt, over the DAC's headroom (vring <= VDD_min - 0.3 V = 0.84 V at
slow); widening the devices barely moved it, since their own capacitance grew alike.
Cause: the rail settles where the inverters' drive matches the fed current; long, 2:1
devices need more overdrive for it.
Fix: L = 0.13 um and equal P and N widths (16 um each): vring 0.77 V (tt), 0.80-0.82 V
(slow) at 1-1.1 mA.
Run: hand runs of the bare ring on an ideal 1 mA feed at tt and slow (build/run/h-dco).

### dco_core: a weak latch lets the ring fall into its in-phase state
What failed: with latch inverters of 2.5 um or less (against 16 um ring inverters) the ring
started, then died at band 0 (all loads on) at tt, slow and fast: every stage's pair went
equal and the rail sat at the 8-inverter loop's static point.
Cause: the latch must beat the in-phase state of the crossed loop, which is a latch
itself; heavily loaded, the differential swing decays before the latch resolves it.
Fix: 5 um latch inverters, twice the lowest working width (2.6-2.7 um); up to 24 um the
ring still ran (slower), so the window's upper side is wide.
Run: hand runs with an ideal 0.9-1.1 mA feed at band 0 and band 15, tt, slow and fast.

### tap_buf: the input pair could not flip its own latch
What failed: with 2 um input NMOS against 1 um cross-coupled PMOS, x never fell below
0.74 V and the tap output stayed low.
Cause: the input pair sees only the ring swing (0.75 V) on its gate while the PMOS has the
full VDD; the ratio must favour the NMOS strongly.
Fix: 4 um input pair against 1 um PMOS.
Run: hand run of ring plus tap buffers at tt.

### tap_buf: one output inverter made the tap timing hang on its load
What failed: in the dco bench the tap that carried three plain 6 fF receivers ran 8.6 ps
late against taps with MOS dummies; 4 fF more on one tap moved it 13 ps (3.4 ps per fF).
Cause: a single 1u/2.5u inverter behind the differential stage drove each tap line; its
delay rides on every femtofarad of load mismatch, a large share of the 3 ps budget of
tap buffers, loads and selector.
Fix: a second stage (1u/2u, then 6u/3u) drives the tap line: 0.6-1.0 ps per fF; the
bench's receivers are now the same MOS gate pairs as dco.sp's dummies.
Run: dco bench with a stand-in DAC (build/run/h-dco/bt) and hand runs of variants at
band 15, fine 4095, tt, slow and fast.

### pointer: select flops on their own tap raced the position register
What failed: with the position register p clocked on mux_out's falling edge and each select
bit a flop on its own tap's falling edge, s0 cleared 0.63 ns after t0 fell, after t0 had
risen again (825 MHz, tt, (m, n) = (16, 1)): the hop was saved only by luck.
Cause: p changes one selector delay (0.3 ns) plus a flop delay after the old tap falls, and
the select bit must follow before the old tap rises, T/2 later; no margin at the slow corner.
Fix: p on mux_out's rising edge; each select bit is a latch that clears only while its tap and
the next are low and sets only while its tap and the previous are low (the 3T/8 window): p
then has a whole period from its tap's rising edge. Works to 1.2 GHz at tt, 1.0 GHz at slow.
Run: hand runs of the prototype divider at tt, 825 MHz (build/run/h-div/proto).

### mod_counter: the divide-by-3 decision waited on the period's latched m
What failed: the prescaler's mode, computed from the cycle counter and from d latched on the
period's first edge, settled 1.04 ns after the mux edge that needs it one cycle later: 0.17 ns
slack at tt and 825 MHz, none at the slow corner.
Cause: flop, two inverters, a second flop and the rank comparator in series within one cycle.
Fix: the mode of the next prescaler cycle is computed during the current one and registered
(mcr); d is held in a latch open during the last prescaler cycle of each period.
Run: hand run of the prototype divider at tt, 825 MHz, (16, 1).

### pointer: the hop counter kept its power-up value through reset
What failed: after reset the pointer hopped three times before the first fb edge.
Cause: the hop counter only counts down; four cycles of reset do not drain a random 7.
Fix: synchronous clear with rst_n in the counter's first stage.
Run: hand run of the prototype divider at tt, 825 MHz, (16, 1).

### pointer: the old select bit cut the bus's falling edge short
What failed: with the clearing stage opened by its own tap alone, s0 turned its driver off 0.17 ns
after t0 fell, while the shared bus was still falling; mux_out fell 0.1 ns late, driven again
only when s1 came on.
Cause: the old tap's driver was released before its edge had crossed the bus.
Fix: the clearing stage opens only when the next tap is low too (T/8 later), so both changes
fall in the both-low window and the bus is always driven.
Run: hand run of the prototype divider at tt, 825 MHz, (16, 1).

### tap_buf: the tap buffers made the ring's frequency follow VDD
What failed: with an ideal current feed (no DAC) the ring still moved 0.013-0.015 %/% at
tt and 0.017-0.028 %/% at slow with VDD, more than the 0.01 %/% coupling share of the
pushing budget; without the tap buffers it moved 0.003-0.005 %/%.
Cause: each tap buffer's input NMOS drain (x) swings the full VDD as the ring node rises;
its gate-drain overlap injects a VDD-sized charge into the ring node on every edge.
Fix: a 2 fF neutralising capacitor from in to y (and inb to x), which swings the other way:
0.002-0.003 %/% at slow, band 13, and at most 0.005 %/% at tt over the three codes.
Run: dco bench with a stand-in DAC (build/run/h-dco/bt_slow, bt_tt) and a hand variant of
push600 at slow.

### dco bench: frequencies read on the restored tap came out in steps
What failed: static pushing read on t0's VDD/2 crossings gave frequencies that moved in
steps of about 0.02%, and at one code +1% of VDD read exactly as nominal.
Cause: a restored tap's edge lasts two or three time points; linear interpolation between
them errs by a good part of a picosecond, by the edge's phase against the time grid.
Fix: the range and pushing windows time the ring's differential tap p0 - p4, whose slow,
smooth zero crossings interpolate to well under 0.1 ps.
Run: dco bench with a stand-in DAC at slow (build/run/h-dco/bt_slow).

### bias_gen: the low-voltage (Sooch) NMOS cascode did not fit under the core's diode
What failed: sink current moved 0.27 %/% of VDD at slow (budget: well under 0.05).
Cause: with lv NMOS thresholds of 0.15-0.25 V at 125 C the diode's own Vgs (0.33 V) must hold
both the mirror device and its cascode, each needing 0.15-0.2 V: both sat in triode.
Fix: only the devices whose drain sees VDD are cascoded, and their cascode gates are regulated
(one-transistor amplifiers hold the bottom drains at Vgs of a small NMOS) or follow VDD (PMOS
diode plus resistor fed by a replica of the output sink): 0.011 / 0.028 / 0.013 %/% (tt / slow / fast).
Run: bias_gen scratch decks, static +-1% VDD into a PMOS diode load, hand runs (build/run/h-bias).

### bias_gen: the cascode gate line held the reference in a near-zero state
What failed: after en rose the current crept to 0.3 uA in 600 ns, or settled in a 2 uA state at slow.
Cause: the PMOS cascode's gate was biased from the core current itself, so with no current the
cascode was off and the start-up injection into the NMOS diode could not close the loop; the
regulating amplifiers' loads, also fed from the core, left the NMOS cascodes off.
Fix: while the core is below a third of its current, the start-up joins the PMOS gate line and
the cascode gate line to the NMOS gate line and lifts the NMOS cascode's gate; smaller NMOS
(5u/2u units) so the gate lines charge fast. Ready to 0.1%: 326 / 400 / 222 ns.
Run: bias_gen start-up transients from en rising, no initial conditions, tt, slow, fast (hand runs).

### dco_dac: cascode output resistance at the slow corner (attempts 1-3, unmet above 0.75 V)
What failed: r_out at 1.2-1.4 mA, slow, must be about 95 kOhm (review R14). Attempt 1, plain
L = 0.5 um cascode on a 0.17 V source: 15-50 kOhm at vring 0.62-0.86 V. Attempt 2, the base
cascode regulated (NMOS followers + PMOS pair): 113 kOhm at 0.70 V, 23 kOhm at 0.80 V.
Attempt 3, twice the cascode width, longer amplifier devices, 0.15 V on the source: 110 kOhm
at 0.75 V, 50 kOhm at 0.80 V, 16 kOhm at 0.85 V (code 4095).
Cause: at 125 C and 1.14 V the source and its cascode share 0.29-0.34 V; weak-inversion
devices need about 4 kT/q = 0.14 V each, so above vring = 0.78 V the cascode leaves
saturation and the loop gain collapses.
Fix: none within the stack; the ring's rail at slow (0.80-0.82 V) must come down to about
0.75 V, or the cascode share of the pushing budget must grow. Stopped after three attempts.
Run: dco bench DAC sub-deck, slow: rout_kohm = 33.6 (0.78-0.82 V), rout_070_kohm = 147.

### dco_dac: NMOS drivers could not pull the fine cascodes' gates down to vcr
What failed: the MSB's on-cascode gate took 90 ns to fall from VDD to vcr (0.66 V).
Cause: an NMOS with its source at vcr and its body at vss sees Vgs = 0.54 V less body effect:
barely on.
Fix: PMOS pass devices pull each cascode gate to vcr (their Vsg is the gate's own level, 0.6 V
and more); MSB gate now switches in about 1 ns.
Run: scratch code-step transients, tt (build/run/h-bias).

### dco_dac: switching the follower's gate slowed the ready time
What failed: ready (bias + DAC to 0.1%) at 1.1-1.2 us from en.
Cause: en switched the vcr follower's gate between VDD and its bias line, whose 1.4 pF decoupling
cap then charged from the 12.5 uA fine reference; the fine gate line slewed on 6 uA.
Fix: the follower's gate stays on its bias line, an NMOS in its drain path opens it when en = 0;
the fine reference raised to 12.5 uA (256 units). Ready: 707 / 745 / 549 ns.
Run: dco bench DAC sub-deck, tt / slow / fast.

### dco bench DAC part: two simulation artefacts in the first measures
What failed: the ready and code-step measures read a 1.4% drift and a +-2.6 uA point-to-point
ripple that no node showed.
Cause: (1) with fast = 0 the operating point puts about 5 nA through the 360 kOhm filter
resistors (an artefact of the kit's cap_cmim in DC; the transient relaxes it with tau = 2 us);
(2) trapezoidal integration rings on the current of an ideal source driving a capacitive node.
Fix: operating points are taken with fast = 1 (the resistor shorted), and the vring source
has 20 Ohm in series.
Run: dco bench DAC sub-deck, tt, hand runs.

### bbpd: decision offset far from zero in the first cut
What failed: the decision flipped only when fb came 113-133 ps after ref (target |offset| <= 2 ps).
Cause: at VDD/2 the StrongARM's input pair has about 0.2 V of overdrive, so its sampling instant
lies 60-130 ps after its clock edge, while fb and ref passed equal two-inverter paths.
Fix: input pair and tail 8 um (sampling delay about 60 ps) and two more fb inverters (0.5u/0.25u,
3.44u/1.72u) that match it: offset +0.35 ps tt, +6.4 ps slow, +0.4 ps fast.
Run: scratch offset sweep (bisection of the fb-ref delay), tt, slow, fast (build/run/h-pd).

### out_buf: set and reset pulses too short to flip the latch
What failed: at 600 MHz the latch hung at q = 0.69 V and clk_out stayed high.
Cause: three inv_1 delays made 50 ps pulses, shorter than the latch's two-gate flip (120 ps).
Fix: a kit dlygate4sd3 in each pulse generator: pulses of about 365 ps at tt, still under T/2
at the slow corner and 600 MHz.
Run: outbuf deck, tt (hand run, build/run/h-pd).

### out_buf: duty cycle 41-44% at tt
What failed: duty_min 40.8%, duty_max 43.9% (row: at least 45).
Cause: the rising edge goes set -> q -> qb, the falling one reset -> qb: with kit nand3_1 latch
gates the extra step (a 3-stack pull-down into the driver chain) took 130 ps; 154 ps of the
high time was lost at both frequencies.
Fix: a latch of kit nand2_2 (extra step 73 ps) and two inv_1 in the reset path that match it:
duty 49.6-49.7% tt, 49.6-49.8% slow, 49.7-49.9% fast.
Run: outbuf, tt (hand run), then signoff sim outbuf at tt, slow and fast.

### outbuf bench: runts counted from the simulator's initial state
What failed: runt_pulses = 2 at the fast corner only.
Cause: the operating point there has the latch set, so clk_out starts high until the first t4
edge; the bench judged from t = 0 (one "runt" a frequency). The circuit was not at fault.
Fix: the bench judges from the end of the first t0 period and counts a runt if clk_out is not
low by then.
Run: signoff sim outbuf, fast.

### loop deck: the transistor divider made the operating point cost minutes
What failed: a 20 ns pre-run with the transistor divider took 83 s, 70 s of it in the
operating point (dynamic and true gmin stepping and source stepping all failed, twice, before
a transient operating point), and again after XSPICE's event pass.
Cause: the divider's dynamic nodes (TSPC stages, split-clock latches) have no DC path while
it is held in reset; without one the operating point has no unique answer.
Fix: `.options rshunt=1e9` in the loop decks (1 Gohm from every node to ground, 1.2 nA at most,
a time constant of 10 us on a 10 fF node): dynamic gmin stepping then converges in seconds.
Also `set xtrtol=7`, since the XSPICE bridges would otherwise cut the truncation tolerance to 1
for the whole circuit (1.3 times fewer time points). The behavioural DCO's phase integrator
went to 1 mF so that rshunt's leak on its node stays at 4e-13 of the frequency.
Run: hand runs of the divider pre-run at tt (build/run/h-loop/divspeed), with rusage.

### out_buf: a stale oe enable passes pulses at power-up
What failed: outbuf at slow, judged from the end of the first t0 period: runt_pulses = 2. The
operating point left f2 = f3 = 1, so with oe = 0 two full pulses passed before the synchroniser
flushed, the second ending just at the judging point (counted as not low).
Cause: the three oe flops have no clear; they flush only as t0 runs (two t0 periods).
Tried: clearing the flops at once while oe = 0, the latch reset and t0 low. At slow and 600 MHz
the clear's 250 ps latency let it reach the next set pulse and cut three pulses to 0.44 T.
Fix: kept the synchronous design; the bench judges from the end of the third t0 period (clk_out
must be low there). Open: up to two pulses at DCO start while oe = 0; a clear from the
sequencer (for example the DCO enable) on the synchroniser would remove them.
Run: signoff sim outbuf, slow; hand run of the flop-clear variant, slow, 600 MHz.

### dco_core: the band range did not reach 360 MHz at the fast corner
What failed: on a stand-in DAC of fixed current (0.9-1.1 mA) the range was 333-792 MHz at
tt, 286-704 MHz at slow and 393-897 MHz at fast: band 0 at fast stayed above the 360 MHz
margin (the row itself, 400 MHz, held by 7 MHz).
Cause: the ring's speed at a fixed current moves by about +-13% over the corners, and
15 band steps of 4.9% (loads growing by 1.043 a step) spanned too little.
Fix: loads C_j = 12.0 fF * 1.0586^(j-1) (steps near 5.8%): 286-775 MHz at tt on the
stand-in, 305-787 MHz with the real DAC at tt.
Run: dco bench with a stand-in DAC at tt, slow and fast (build/run/h-dco/bt_tt, bt_slow,
bt_fast).

### dco bench: code steps and the operating point left the DAC unsettled in the windows
What failed: with the real dco_dac the range windows read band steps from 3.7% to 6.5%
(spread 1.54) and the static pushing read 0.9 %/% with a drift of -0.6% between the two
nominal windows.
Cause: on the running ring the DAC's output settles with a tau near 35 ns: its base source
works at 0.125 V of drain-source voltage and the loop that regulates its cascode is slow;
the operating point (ring at its balance point, vring 12 mV higher) starts it 2.3% off, and
every fine-code step or supply step starts a new tail.
Fix: the range decks hold one fine code each and step only the band (vring, and so the DAC,
does not move with the band), after 80 ns of settling from the operating point; the
pushing decks run each supply level from its own operating point and read f(t), fitted
over six periods, at one fixed time, so the common drift cancels.
Run: dco bench at tt through signoff sim (build/run/h-dco/so), and a 400 ns hand run of
band 12, fine 0 (DAC nodes xb, gc against time).

### loop deck: 1 Gohm rshunt was not enough for the whole analog top
What failed: the transistor pre-run on mudlark_analog (every block on transistors) found no
operating point: gmin and source stepping and the transient operating point all failed.
Cause: more dynamic nodes (cycle counter, out_buf's latch and synchroniser) beside the
divider's; 1 Gohm did not make the matrix well enough conditioned for gmin stepping.
Fix: rshunt 100 Mohm (12 nA at most a node, about 10 uA over the top, under 0.2% of its
power, which the power figure then counts against the design); dynamic gmin stepping converges.
Run: the loop bench's pre-run at tt (hand run through benches/loop/run.sh).

### divider fault: a select bit clocked by the old tap was not caught at the slow corner
What failed: the planned fault, the set stage of a select latch clocked by the old tap's
receiver instead of the new tap's, left every period exact at the slow corner (400 MHz,
(16, 7)); wiring one set-stage clock to the raw old tap t2 left them exact at slow and fast
(825 MHz, (19, 3)).
Cause: the latch can only turn the new tap on after the old tap falls, T/8 before the new tap
falls; the latch delay (0.19 ns at slow) eats most of that T/8, and the short stray pulse is not
counted. With the raw tap, t2 and its receiver's output overlap for a few tens of ps at each rising
edge, enough to set the latch just before t3 rises.
Fix: the fault wires select latch 3's data input to the old tap's position bit (pb2 for pb3):
mux_out stops when the pointer reaches tap 3, at every corner and frequency.
Run: hand runs of the patched cells at slow and fast (build/run/h-div/faultcopy).

### dco bench: measured times came out to 1 ps only
What failed: the sub-decks' crossing times, printed by echo, carried six significant
digits: 1 ps at 200 ns, too coarse for a pushing of 0.05 %/% read over six periods.
Cause: ngspice's echo of a vector prints six digits whatever numdgt says.
Fix: the decks print the period, or the crossings' offsets from the first one, as
differences (0.01-0.1 ps), and the absolute time only where a window check needs it.
Run: dco bench at slow (build/run/h-dco/so_slow_keep) and a 260 ns hand pair of push600
(build/run/h-dco/pl).

### dco_core: vring above the DAC's headroom at the slow corner (attempt 1, open)
What failed: at slow the ring ran at the 600 MHz code on 1.33 mA with vring = 0.865 V,
over the budget vring <= VDD_min - 0.3 V = 0.84 V (where dco_dac's cascode holds
33 kOhm; it needs vring near 0.75 V for 95 kOhm).
Cause: the bias current rises 25% at slow (constant-gm reference: 1.21 mA of base current
against 0.97 mA at tt), and the ring's rail rises with its current (0.78 V at 1.06 mA, tt).
Widening the ring barely helps: 1.5x widths lowered the rail 0.015 V; twice the NMOS width
(16u/32u) lowered it 0.045 V but cost 16% of frequency at a fixed load.
Fix: none yet. Options: NMOS 32 um with the fixed 18 fF load removed (about -0.045 V,
band 15 near 700 MHz at tt), or a bias current that does not rise at slow.
Run: dco bench at slow (build/run/h-dco/so_slow_keep: vring_v = 0.865, i_ring_ma = 1.325)
and ideal-feed hand runs of ring variants at slow.

### dco bench: the static pushing read before the DAC settles (open)
What failed: at slow the bench read 0.095 %/% at the 600 MHz code (from the operating point
plus about 16 ns); the same two supplies run 230 ns gave 0.036 %/%, and the AC admittance of
bias_gen + dco_dac on a fixed vring predicts 0.27 %/%.
Cause: dco_dac's output moves with a tau of 35 ns or more on the running ring (its base
source sits at 0.125 V of drain-source voltage under a slow regulating loop), and at slow its
cascode is out of saturation, so its supply response depends on the rail's ripple and on time.
Fix: none within the bench's time; the figure stands as read at one fixed time after the
operating point and is not trusted to better than a factor of three until the DAC settles
within a few ns.
Run: dco bench at slow (build/run/h-dco/so_slow_keep) and a hand pair of push600 n/p run to
260 ns (build/run/h-dco/pl).

### loop deck: the transistor DCO drifted 0.6% for 100 ns after its start
What failed: in the transistor pre-run the DCO's frequency fell from 600.4 to 593.2 MHz over the
first 90 ns (ring current 1.056 to 1.039 mA), so presets taken there were off by hundreds of
LSB for the runs after them, and a reference placed "in lock" was not.
Cause: the operating point holds the ring still, with its rail at 0.805 V; running, the rail
sits at 0.778 V, and the DAC's current follows that step through a loop that settles with a
time constant of about 35 ns.
Fix: the runs give the rail an initial condition at its running mean (the band sweep's value
for the pre-runs, the pre-runs' own for the runs after them): the frequency then stays within
0.01% from the first period (592.65 MHz over 60 ns on the DCO alone).
Run: hand runs of the DCO alone and of the transistor pre-run at tt (build/run/h-loop/drift).

### loop deck: 50 ps steps moved the behavioural fb edge by up to 15 ps
What failed: the behavioural settling run at tt started 72 ps off fb instead of 100 ps, and
its phase error jumped by +-10 ps from cycle to cycle.
Cause: fb's edge is a B-source ramp (30 ps) behind an RC; the step control sees neither, so a
50 ps step could pass over the whole ramp and the RC (and the transistor BBPD behind it) saw
a step at whatever time point came next.
Fix: 10 ps largest step on every loop run (three points or more on each ramp): initial error
-98.1 ps, a clean limit cycle, hold 14.7 ps.
Run: the loop bench's settling run at tt, 50 ps and 10 ps (build/run/h-loop/bench_tt3).

### dco bench: the static pushing read one time after the operating point (fixed)
What failed: the slow corner's static pushing, 0.095 %/% read about 16 ns after the operating
point, was not a settled figure (0.036 after 230 ns, 0.27 from the DAC's AC admittance).
Cause: each deck started from an operating point taken on a still ring (rail 12-30 mV above its
running level), and dco_dac's output follows the rail through a loop with a tau of 35 ns or more.
Fix: each pushing deck starts the rail at its running mean at the code (the range decks' mean,
interpolated) and times two back-to-back windows of four whole periods; the read counts only when
the two windows' pushing agree within 0.01 %/% (the bench fails otherwise). Settled, the committed
DAC gives 0.164 %/% at tt and 0.180 %/% at slow (windows within 0.0015-0.008 %/%): pushing_slow
is missed by the feed, not by the read. The nominal 600 MHz deck also steps the code by 64 LSB and
by the MSB and times the ring's per-period frequency: 10-90% in 14 ns (64 LSB) and 6.4 ns (MSB,
with a tail) at tt; at slow the 64-LSB step is lost under the drift (-0.01% against +0.17%).
Run: dco bench through signoff sim, tt and slow (build/run/h-bias2/old_tt, old_slow).

### dco_dac: the fine reference's sink in triode at the slow corner
What failed: on a held rail (0.83 V, slow, ideal 20 uA reference) the DAC's current moved
0.15 (code 0) and 0.47 (code 4095) % per % of VDD: the fine array alone moved about 2 %/%.
Cause: the fine reference's sink MNM sat at 0.10 V of drain voltage (node grep): the 32 um-wide
replica MREP has Vsg = 0.52 V at 12.5 uA, 0.14 V more than a 0.15 um-wide unit at the same
current density (the lv PMOS's inverse narrow-width effect), so the sink is in triode and the
fine reference current follows VDD. Sinks with L = 2 um also show only V_A = 2.3 V at slow.
Fix (in the redesign, not committed): the fine cells' sources steered by switches into the base's
regulated node, so no vcr line and no replica; the fine reference's sink cascoded and placed at
the Sooch stack's bf node (0.55 V).
Run: scratch DC/AC sensitivity decks of bias_gen + dco_dac on a held rail (build/run/h-bias2/s).

### dco_dac: the filtered gate lines follow VDD at 1 MHz only through a capacitive divider
What failed: on a held rail the base's current moved 0.02 %/% statically but 0.16 %/% with a
1 MHz supply tone, with the regulation itself unchanged.
Cause: at 1 MHz the filtered gate vbf is held by C1 (to VDD) against every capacitance to vss
(20 fF of wire, the 700 um filter resistor's capacitance to the substrate, the NMOS half of the
fast switch): vbf followed VDD to 0.9916, and with gm/I = 23 /V of the base source in weak
inversion 0.1% of the gate's swing is 2% of its current per volt.
Fix (in the redesign): R1 and R2 drawn over an n-well on VDD (body on VDD), the gate lines routed
between VDD shields (wire load to VDD), the fast switches PMOS only, and MOS capacitors to VDD on
vbf and vff: vbf then follows VDD to 0.9999.
Run: scratch AC decks (build/run/h-bias2/s, sens.py), slow.

### dco_dac: regulated base with a common-gate amplifier (attempt 4, not committed)
What failed: the scratch redesign (a common-gate amplifier from the source's drain xb, NMOS mirror
with a cascoded output, PMOS load, the fine sources switched into xb) held the current to
0.004-0.011 %/% (static) and 0.016-0.085 %/% (1 MHz) of its own value per % of VDD on a held rail
(tt and slow), against 0.15-0.47 and 0.55-0.74 for the committed cell, but: (1) with the en switch
in the amplifier's input path the loop had a second, latched-off state (cascode gate at VDD) at
slow; (2) at start the source's drain and the cascode gate swing 0.16-0.6 V and kick iref and vbf
through gate-drain capacitance, and those lines take 150-300 ns to recover; (3) at slow on
1.3-1.5 mA the ring's rail (0.86-0.92 V) leaves the cascode 0.05-0.1 V, and the loop rails at its
floor; (4) the 1 MHz rejection is set by the loop gain at 1 MHz (1-2% error at xb).
Cause: (1) the switch starved the input device; (2) large gate capacitance on the shared bias
lines iref and vbf; (3) the constant-gm reference's 28% rise at slow; (4) the cascode gate's
capacitance to the rail (near-triode Cgd of about 1.3 pF at 0.15 V).
Fix: (1) the en switch moved to the mirror's sources (done in scratch); (2)-(4) open: a private,
decoupled reference for the amplifier input, a flatter reference current at slow, more amplifier
transconductance. Stopped here for this round.
Run: scratch decks build/run/h-bias2/s (sens.py on a held rail, tr.py into a ring stand-in), tt
and slow.

### loop bench: a long run's checkpoints stopped it at the first one
What failed: the whole transistor loop's settling run ended at 0.12 us of 3.2 us.
Cause: every `stop when time > T` was set before `run`; once the first was met it stayed met,
so each `resume` paused again at once and the control script ran to its end.
Fix: one stop at a time, `delete all` after each write, then the next stop and `resume`.
Run: make loop-full's settling run at tt (hand run), and a behavioural check deck.

### loop bench: step run started 5.5 ps off fb, and about 5 LSB slow
What failed: the transistor step run at tt began with fb - ref = -5.5 ps (target -17 ps) and
fb drifted 7 ps later each cycle (about 100 kHz, 5 LSB, below the reference), more than the
tracking gear's 79 kHz proportional step holds, so its ten cycles ran off lock (every sign
was still right and every period 191 taps).
Cause: the band sweep, taken before the ring rail had an initial condition, read the DCO on
its start drift and put the code near 1288; the pre-runs at 1240 and 1336 then had to be
extrapolated to 1490, for the preset code and for fb's edge time.
Fix (not yet made): give the band sweep the rail's initial condition too (a first estimate of
its running mean), so that the pre-run codes bracket the target.
Run: the loop bench at tt (build/run/h-loop/bench_tt3).

### loop bench: an `alter` of the fine pins before a run made its operating point fail
What failed: the reworked band run (one ngspice process, each search point a new `tran` after
`alter` of the band and fine sources) hung in the transient operating point for over 9 minutes
at its first point, band 8 code 2048, with the bias_gen and dco_dac of the tree at that time.
Cause: with the same values written into the deck the operating point converges by dynamic
gmin stepping; after `alter` of the twelve fine sources (even to the same values, even to
literal numbers) gmin and source stepping fail.  The band pins' alters do not do it.
Fix: each search point is its own small deck with its pins written in (about 12 s a point at
tt); the final point steps its code with PWL fine pins instead of a pause and an alter.
Run: loop bench at tt through signoff (build/run/h-loop3/tt), and scratch decks of that
band point with and without each group of alters.

### loop bench: the ring's operating point failed at some codes
What failed: the band run's point at band 12 code 1552 (tt) failed its operating point: gmin
and source stepping failed, then the transient operating point ran into "timestep too small".
Codes 1457, 1544 and 1576 of the same deck converged.
Cause: the ring at its balance point with a kick (.ic on one tap pair) and the rail forced to
its running mean is a hard operating point for the DAC's regulated cascode; without either
the kick or the forced rail it converges.  rshunt 1 Gohm got through by source stepping, but
into a state 3.1 MHz (0.5 %) below its neighbours; a current kick in place of the .ic ran
1.1 MHz above them.  Neither can stand in.
Fix: a run whose operating point fails is run again one LSB up, then one down, then two up;
every search point and the step run's pre-run part read the frequency of the code they ran at.
Run: loop bench at tt through signoff (build/run/h-loop3/tt), scratch decks band4B-H.

### dco_dac and bias_gen: pushing_slow missed by the current feed (attempt 5, fixed)
What failed: with the earlier feed the settled static pushing was 0.164 %/% at tt and 0.180 %/%
at slow (row pushing_slow <= 0.1), 0.34-0.70 %/% with the 2 mV 1 MHz tone, the cascode's r_out
34 kOhm and vring 0.865 V at slow, and the fast corner's pushing read did not settle (its two
windows differed by 0.015 %/%).
Cause: the four causes of the notes above (the fine reference's sink in triode, gate lines
following VDD only through a capacitive divider, the base source near triode under a slow
regulating loop, and the constant-gm reference rising 28% at slow).
Fix: the scratch design of attempt 4 finished and put in: dco_dac's base regulated by a
common-gate amplifier with the en switch in the mirror's sources, the fine sources switched into
the regulated node, filter resistors over an n-well on VDD and MOS capacitors to VDD on the gate
lines; bias_gen's DCO sink a quarter of the PTAT core plus a Vgs/R branch (20.5/21.1/20.2 uA at
tt/slow/fast). The dco bench's range decks start their first window 25 ns after the kick.
Result (dco bench through signoff sim at the commit that put it in): static pushing 0.016 / 0.029 /
0.027 %/% at tt / slow / fast, with the 1 MHz tone 0.027 / 0.024 / 0.040; r_out 3.9 MOhm / 497
kOhm / 5.1 MOhm; vring at the top 600 MHz band 0.770 / 0.812 / 0.722 V; 64-LSB code step 10-90%
in 3.5 / 6.7 / 2.4 ns; ready 657 / 790 / 523 ns; step when fast opens -0.11 / -0.10 / -0.22 %;
every settle check passed at every corner.
Run: signoff sim dco at tt, slow and fast (its run folders not kept).

### dco bench and dco_core: two open notes closed by the new feed
The notes "dco_core: vring above the DAC's headroom at the slow corner (attempt 1, open)" and
"dco bench: the static pushing read before the DAC settles (open)" are superseded: with the
feed of attempt 5 vring at slow is 0.812 V (within VDD_min - 0.3 V = 0.84 V) without changing
the ring, and every pushing read settles within its two-window check at tt, slow and fast
(signoff sim dco; its run folders not kept).

### divider bench: 130 CPU-minutes a corner, far over the CI budget
What failed: the divider bench took 66 minutes of wall time with two processes at tt (about 130
CPU-minutes: sixteen case decks from reset and a sign deck, 10 ps largest step), against about 15
CPU-minutes a corner.
Cause: every corner of a pulse tap is a breakpoint, after which ngspice cuts the step to a tenth:
eight edge instants a tap period set 80-125 time points a period whatever the largest step (50 ps
and 100 ps gave the same count), each at about 4 Newton iterations of 650 PSP devices; and each
case paid 0.6 of a spare period and two to eight periods.
Fix: smooth taps (tanh of a sine, no breakpoints) with the step held at a whole fraction of T/8,
one period a case, the BBPD's sign in one fb period of its own deck: 820-880 CPU-seconds a corner
with the cases chained in three decks; 760-845 CPU-seconds with each m from its own reset, the
taps' edges at 60 ps and a reset of three t0 cycles (see the notes below).
Run: hand runs at tt (build/run/h-div2/s1, t1-t6), then signoff sim divider at tt, slow and fast
(build/run/h-div2/so_tt, so_slow, so_fast; build/run/h-div3/tt, slow, fast).

### divider bench: smooth taps in reverse order from a brace expression in a B-source
What failed: in the first chained run every period came out (m - n/8) T.
Cause: ngspice copies a {...} expression into a B-source's expression without parentheses, so
time - {t0d + k*per/8} became time - t0d + k*per/8: tap k led t0 by k T/8 instead of lagging it.
Fix: the tap sources name the parameters directly, (time - t0d - k*per/8); a three-tap deck
confirmed the order.
Run: divider bench hand run at tt (build/run/h-div2/t1, tap).

### divider bench: a time grid not locked to the taps left ps in the periods
What failed: with smooth taps, a 20 ps step at 825 MHz left 0.7 ps in a period; T/64 at 400 MHz
0.5-3.3 ps; T/96 with the BBPD in the same deck 1.5-2.8 ps about its decisions.
Cause: with no breakpoints the step stays at its largest value and a 30 ps tap edge spans one or
two steps, so a delay is off by up to a few ps depending on where the edge falls on the grid. The
error cancels in a period only if every tap's edges fall alike: the step must divide T/8, and a
rejected step (the BBPD's regeneration, some internal edges) that shifts the grid puts the
difference into the period that spans it.
Fix: steps of T/80 at 400 MHz and T/40 at the top frequency (a shift of the grid then cost at most
0.27 ps at tt and slow), and the BBPD in a deck of its own whose periods are not judged. Not
enough at the fast corner: see "30 ps tap edges on one time step" below.
Run: hand runs at tt (build/run/h-div2/s1 G1-G6, t1-t6).

### divider bench: chained cases of different m moved the fb edge where the new m starts
What failed: cases run in one deck with d changed half a period before a boundary gave one fb edge
off at the boundary where the new m starts, the periods before and after it exact: (23,7) to
(24,0) -2.4 ps (top frequency, tt), (16,7) to (19,3) -6.6 ps (400 MHz, fast, not at tt); a
divider_error of 6.64 ps at fast.
Cause: two. The -2.4 ps is the divider's own: its first fb edge after reset comes 2.5 ps earlier
for m = 24 than for the other m (tt), so the one period where m changes to or from 24 carries that
difference, once. The -6.6 ps at fast was numerical and not tied to m: the same -6.6 ps came back
in the m = 16 chain alone (next note).
Fix: only the m = 16 cases share a deck (n changes alone); every other case starts from its own
reset. A change of m in the running loop comes only from a register write, never in lock.
Run: signoff sim divider at tt and fast (build/run/h-div2/so_tt, so_fast), hand runs at tt
(build/run/h-div2/t1, t2); a signoff sim divider at fast, its run folder not kept, for the m = 16 chain.

### divider bench: 30 ps tap edges on one time step left 6.6 ps in a period at fast
What failed: at the fast corner the m = 16 chain at 400 MHz gave (16,7) -6.64 ps and (16,1)
-1.04 ps, (23,7) from its own reset 1.16 ps: divider_error 6.64 ps (at most 2); tt and slow at most
0.3 ps.
Cause: numerical. The taps' 30 ps edges spanned one largest step (T/80 = 31 ps): at fast the
simulator cut 441 steps in the chain, each cut shifted the grid, and the taps' edges no longer met
it alike; single mux cycles of the run came out up to 7 ps off. The same deck at T/120 or T/160
gave every period within 0.01 ps and every mux cycle within 0.9 ps, so the divider itself is exact.
Fix: tap edges of 60 ps (about two largest steps) at T/80 and T/40: 40 cuts, periods within
0.01 ps, and 30% less CPU than the 30 ps edges (T/64 on 60 ps edges: 766 cuts, 3 ps, too coarse).
A slower edge adds receiver delay alike on every tap and narrows the select latches' window by
30 ps (the harder case). divider_error 0.28 ps at fast, 0.33 ps at slow.
Run: hand runs of the chain at fast (build/run/h-div3/h1, lowa_80, lowa_120, lowa_160, lowa_e60,
lowa_e60g64); signoff sim divider at fast (build/run/h-div3/fast).

### divider bench: fb rose one t0 cycle early at slow's top frequency
What failed: with rst_n released on a falling edge of t0, every top-frequency deck at slow
(946.6 MHz) had its first fb rise one tap period before E4 + 0.74 ns, and the bench, which looked
for it after E4, counted every period wrong (wrong_periods = 8). A longer reset (t0d = 1 ns, release
after 3.5 periods) changed nothing.
Cause: the bench's timing, not the divider. The modulus counter takes rst_n on its buffered
mux_out (clkc), which at slow rises 0.59 ns after t0 (0.42 ns at tt, 0.30 ns at fast). At
946.6 MHz T/2 is 0.53 ns, so rst_n, rising on t0's falling edge, came 62 ps before the clkc edge of
the t0 rise before it, which took it: that t0 rise was E1, and fb rose after E3 of the bench's
count. The periods after it were exact. The t0 cycle of the first fb edge is not specified (in the
loop rst_n comes from the reference's clock and the BBPD takes the phase as it comes).
Fix: the bench releases rst_n with a rising edge of t0 (clear of the clkc edges by 0.3 ns or more
at every corner and frequency), judges the periods from the first fb rise after the release
wherever it falls, and prints the t0 rise it follows and the delay (first_fb_edge = 4 at every
case and corner; 747-753 ps at slow, 383-387 ps at fast). The divider's comment on its first fb
edge now states the clkc delay.
Run: signoff sim divider at slow (build/run/h-div2/so_slow, and a second run whose folder was not kept); hand run of
the (19,3) deck at slow with the counter's clock saved (build/run/h-div3/h1, top_b); signoff sim
divider at slow after the fix (build/run/h-div3/slow).

### loop bench: the band run's first point read 16 % fast at slow
What failed: at slow the first search point (band 8, code 2048, rail left free) read
519.0 MHz against the dco bench's 446.9 MHz, so the band step seemed below one and the search
went to band 0 at code 4095, where the ring did not run in the read window.  The kick of that
point (p0 low, p4 at VDD/2) had also failed its operating point at slow.
Cause: a 7 ns point reads 3 to 7 ns after the start, while the rail still falls from its
operating-point value (no running mean to force it to yet).
Fix: the first point runs 25 ns and reads its last 8 ns (460.3 MHz at slow, the rail settled);
a failed operating point is retried with the other kick (p4 at VDD), then at a shifted code.
Run: loop bench at slow through signoff (build/run/h-loop3/slow), scratch decks opslow/a-d.

### loop bench: the tt run hit the bench's 40-minute time-out
What failed: the loop bench at tt through signoff was stopped at 40 minutes, in the step run's
closed part (35 CPU-minutes in the step run alone, with the settling run beside it).
Cause: the step run's pre-run part chased a DCO that drifts up after its start (+0.1 MHz over
the first 150 ns at tt: codes 1559, 1557, 1554, 1552, 1551, each read 28 ns to the next fb
edge), so the reference was placed at 170 ns; the closed part (402.5 ns) costs about 3.1 s of
CPU a simulated ns on the machine under load.
Fix: reads after a code change wait four DAC time constants (band run) and read 10 ns, and only
the last one runs on to an fb edge; the settling run follows the step run (one ngspice process
a bench, so three corners side by side make three); the bench's minutes raised to 110.
Run: loop bench at tt through signoff (build/run/h-loop3/tt, first attempt).

### loop bench: the step run's operating point failed at every kick and code tried
What failed: at tt the step run (the whole analog top) failed its operating point at codes
1557, 1558 and 1559 with both tap kicks (p0 low and p4 at VDD/2 or at VDD), after the divider
cells changed; the same deck had converged at 1559 an hour before.
Cause: the taps' initial condition beside the rail's makes the hard operating point; with the
rail's alone it converges by dynamic gmin stepping (scratch deck optt/v1).
Fix: a third kick: no initial condition on the taps, 300 uA for 40 ps drawn out of p0 at 5 ps
(the ring at its balance point starts within about 2 ns); it comes second in the retries.
Run: loop bench at tt through signoff (build/run/h-loop3/tt, second attempt), scratch optt.

### loop bench: the step run's pre-run part chased a drifting DCO at slow
What failed: at slow the pre-run part read six codes (1643 to 1637) over 170 ns and was still
1.1 LSB fast: the DCO drifted up about 24 kHz (1 LSB) between reads, as fast as each read moved
the code, and the reference would have been placed after the run's tstop.
Cause: after its start the DCO drifts up (about 0.9 kHz a ns at slow over the first 170 ns),
and each new code was aimed at the last read's frequency.
Fix: the next code also takes the drift rate of the last two reads (their change less the
gain's part), carried to the middle of the next read (at most 5 LSB); up to eight reads; the
run's tstop leaves 600 ns for the pre-run part (it costs nothing: the stage ends the run).
Run: loop bench at slow through signoff (build/run/h-loop3/slow, third attempt).

### loop bench: the band run's search did not settle at slow
What failed: at slow the search read band 13 nine times without two estimates within 3 LSB
(the 7 ns points scatter by about 20 LSB there), and the bench stopped; in the next attempt
the final run, started with the current kick after a failed operating point, read
-9.9 kHz per LSB and a target code far outside its two codes.
Cause: short points at slow read the DCO while its rail and the DAC still settle from the
forced start, a little differently each run.
Fix: after five points in one band (or nine in all) the final run takes the last estimate;
a final gain outside 0.5 to 2.5 times the first guess (or a DAC tau under 0.2 ns) is replaced
by the first guess, said in the bench's text line; the step run's pre-run part reads on.
Run: loop bench at slow through signoff (build/run/h-loop3/slow, fourth and fifth attempts).

### loop bench: the step run at fast started 400 ps off fb, and counted one 193-tap period
What failed: at fast the step run's first fb - ref was +400.1 ps (asked -17.5 ps), and
count_errors was 1: the divider's first period after its reset had 193 tap edges, every later
one 191.
Cause: the reference was placed at 48 ns from fb's only edge so far, the first after the
divider's reset, which is two taps (419 ps) long; the count took that start-up period as a
period of the running divider.
Fix: the reference is placed from fb's second edge on (a longer read while waiting); the first
period after the reset is counted apart and printed, not judged (the divider bench states the
first fb edge after reset).
Run: loop bench at fast through signoff (build/run/h-loop3/fast_attempt1).

### loop bench: fb's prediction failed when fb's last edge came after a tap's last edge
What failed: the step run at slow stopped in its pre-run part with an IndexError.
Cause: a pause fell between fb's edge and the next edge of one tap; the prediction looked for
that tap's edge after fb, which the run had not reached.
Fix: such a tap is left out of the prediction (the others carry it).
Run: loop bench at slow through signoff (build/run/h-loop3/slow, sixth attempt).

### loop bench: fb ran 77 ps early over the step run's ten cycles at tt (open)
What failed: the tt step run started in lock (fb - ref -17.3 ps at the first reference edge,
+4.9 ps of open-loop drift over ten cycles from the preset read), but fb - ref went -17.3,
-20.5, -20.7, -26.4, -30.5, -37.3, -44.9, -56.1, -66.3, -76.8 ps while the code fell only from
1585 to 1579 (every correction of the right sign, every period 191 taps).
Cause: after its start the DCO keeps drifting up (the pre-run part read about +1 kHz a ns over
its first 90 ns), about 4 to 6 LSB over the ten cycles, faster than the tracking gear's
integral (KI 1/8 LSB a cycle) follows.  The bench's drift check uses the open-loop estimate
at the preset read, which passed.
Fix: not made.  The DCO's start drift (bias_gen and dco_dac of commit 8275396) wants a cause
in the DCO bench; the step run could also start later (a longer free-running part) or check
the closed part's slope.
Run: loop bench at tt through signoff (build/run/h-loop3/tt, the run that finished).

### loop bench: the DCO's start drift came from the off band loads' floating plates
What failed: the note "fb ran 77 ps early over the step run's ten cycles at tt (open)": after
its start the transistor DCO drifted up by about 1 kHz a ns, faster than the tracking integral
follows, so the step run's ten cycles did not show lock held on transistors (review R15).
Cause: not bias_gen or dco_dac. A 1.2 us run of the DCO alone with bias_gen, started from the
loop deck's operating point (tt, band 12, code 1558, the rail at its running mean), held every
node of bias_gen and dco_dac (the gate lines vb, vbf, vf, vff, the regulated base's gc and xb,
the amplifier, mirror and dump nodes, bias_gen's core, cascode, start-up and follower nodes) and
the rail within 10 uV of their operating point (means over 20 ns windows), while the frequency
rose from 596.863 to 597.008 MHz over the first 200 ns (time constant near 60 ns) and then
fell about 0.27 kHz a ns, to 596.74 MHz at 1.2 us. Saving every node for 160 ns showed what
moves: the bottom plates of the off band loads (12 a ring node at band 12). An off load's plate
has no DC path but its switch's leakage and rshunt, so the operating point leaves it where
those and the kick's ring node put it (0.345 V on p0..p3, 0.06 V on p4..p7); running, the ring
node swings it through the cap, each dip below about -0.2 V turns the off switch on backwards
and forward-biases its drain junction, which pumps the plate up (about 60 ns), and only rshunt
(100 Mohm on about 17 fF, 1.7 us) and leakage bring it down. The plate's level sets the
switch's junction capacitance in series with the load, so the frequency. The bias and DAC's
ready time (657 ns from enable, dco bench) plays no part here: the loop decks start them at
their operating point, which is the state the sequencer's BIAS and DCO states reach.
Fix: initial conditions on the plates at their running charge. The plate run (the DCO alone,
the target's band and code, the current kick) starts each ring node's off plates at one of eight
levels and reads each one's rate of change; the offset from the ring node's operating-point
value where the rate crosses zero (-228 mV from 0.374 V at tt) is then given to every off plate
in the band run's final run and in the step run (and make loop-full). So started, the DCO alone
held 596.55 MHz within +-0.03 MHz (the read's scatter) from 20 to 380 ns with no trend (plates
at 0.16 V), and in the tt step run fb - ref stayed within 24 ps over all ten cycles.
On silicon the same pumping holds: a plate left above its running level when its load switches
off (during band search) comes down only by leakage (microseconds to milliseconds); a DC path
for the off plates (a weak keeper) would remove that. It is a finding on dco_core, not edited
here.
Run: hand runs build/run/loop/drift_tt (drift.sp 1.2 us, all.sp every node 160 ns, eq4.sp
levels, eq5.sp plates at 0.16 V, 400 ns), cells of commit a05ad3b; loop bench at tt through
signoff (build/run/loop/tt1, commit 0109686).

### loop bench: plates pulled to one level through switches (attempt 1)
What failed: the off plates pulled to 0.181 V through 100 kOhm switches for the first 20 ns and
then released: each node's plates jumped by up to 30 mV at the release and kept moving (n4 of
p0 -36 mV, n9 of p5 +18 mV over 340 ns), and the DCO drifted -0.3 kHz a ns, about four times
what the tracking integral (KI 1/8 LSB a reference cycle, about 0.08 kHz a ns) follows.
Cause: a pulled plate carries the pump's current through the pull, so its mean while pulled is
not its free running level; the pulls also loaded the ring (561 MHz while pulled).
Fix: initial conditions on the plates (their charge) in place of a pull (the note above).
Run: hand runs eq2.sp and eq3.sp in build/run/loop/drift_tt.

### loop bench: the band run's gain read 25.0 kHz per LSB on the drifting DCO
What failed: the band run's final run read 25.02 kHz per LSB at tt (band 12, codes 1552 and
1616), while the settling run took 28.6 kHz per LSB from a secant of two pre-run reads: two
gains for one DCO, and KP 4 against 2 LSB (review R19).
Cause: both read the DCO while its off plates settled (the note above): the final run's held
code 4 to 12 ns after the operating point and its stepped code 26 to 38 ns, so the drift of
those first tens of ns (several kHz a ns) added about 0.3 MHz to a 64-LSB step.
Fix: the final run starts with the plates at their running charge and reads the held code from
14 ns (the next note): 23.72 kHz per LSB at tt (20.08 while it still read from 4 ns after the
current kick), and that one measured gain sets the step run's preset moves, the behavioural
DCO's gain and both runs' tracking gains (KP 4 LSB, KI 1/8 LSB at every corner).
Run: loop bench's band run at tt before and after (build/run/loop/sweep_tt, sweep_tt2, and the
bench through signoff, build/run/loop/tt2).

### loop bench: reads started by the current kick ran fast for 10 ns
What failed: with the current kick first (it keeps every ring node at the balance point, so the
plates' offset is known), the tt step run's first read over 3-30 ns had halves 550 ppm apart and
sent the preset code the wrong way; at slow the final run read -15.9 kHz per LSB and two search
points so started read 3 MHz fast.
Cause: from the balance point the ring's swing grows over about 10 ns (at slow its periods ran
600.4 to 593.5 MHz over the first 10 ns at a held code), and those reads began at 3 to 4 ns.
Fix: the first pre-run read from 12 ns, the final run's held code read from 14 to 24 ns, search
points started by the current kick 12 ns longer, the plate run's windows from 12 ns.
Run: loop bench at tt and slow through signoff (build/run/loop/tt1, slow1), a hand run of the
slow final run (build/run/loop/slowdbg).
### out_buf: pulses with oe = 0 from the worst power-up state (design review, second turn, R21)
What failed: the cell before the clear (as at commit a05ad3b), on the cold-start outbuf bench at
tt, whose second copy starts with each oe flop holding 1 and the latch set (forced by .ic):
pulses_oe_low = 5 (three at 400 MHz, two at 600 MHz) and runt_pulses = 3; the copy started from
the simulator's operating point made none.
Cause: the three oe flops have no clear, so a stale 1 lets set pulses through until two t0 falling
edges flush it, and the latch's set state reaches clk_out from t = 0.
Fix: a clear, attempt 1 below, then the gate in the driver chain.
Run: hand run of the outbuf bench of commit e46557d on that cell (wrapped with an open clear
input), tt, build/run/outbuf/h1 (oldbench.sp).

### out_buf: the flops' clear alone leaves the latch's power-up state on clk_out (attempt 1)
What failed: RESET_B of the three oe flops on the new clear rst_n, the rest of the cell unchanged:
pulses_oe_low = 2 and runt_pulses = 2 at tt, one pulse a frequency in the copy started with the
latch set: clk_out high from t = 0 to the first t4 rise (about 3.9 ns at 600 MHz).
Cause: the latch's forced reset is a 1 um PMOS on qb (MPF) against the nand2_2's stacked
pull-down: with the flops cleared it lifts qb only to 0.27 V and cannot flip a set latch, which
only the first reset pulse from t4 clears. The simulator's own operating point also leaves the
latch set (tt), so the state is not a contrived one.
Fix: the driver chain's first stage is a NOR of qb and off = NAND(rel, rst_n) (series PMOS
4u + 4u, as strong as the inverter's 2u; NMOS 1u each; the dummy on q widened to 4u/1u to match):
clk_out is held low while rst_n is low or the flops read 0, whatever the latch holds. off moves
with rel only while the latch is reset, and with rst_n only while the flops read 0, so the gate
adds no runt. pulses_oe_low = 0 and runt_pulses = 0 at tt, slow and fast; duty 49.1-49.4 % at tt
(49.6-49.7 % before: the stacked PMOS slows the rising edge by a few ps).
Run: hand run at tt, build/run/outbuf/h1 (clronly.sp, clr1.sp); signoff sim outbuf at tt, slow
and fast, commit ae40c54 (build/run/outbuf/tt, slow, fast).
### logic: the tracking gear never qualified lock after the gear shift taken at once
What failed: in the unit bench the loop reached TRACK at 600 MHz but every tracking window failed
its run test (decisions stuck late for 31 cycles and more), three windows dropped it, and the
search restarted for ever: no lock in any case that needed one.
Cause: the acquisition gear (KP 64, KI 8 LSB) holds phase in a limit cycle of about +-80 LSB
of code; switched at once, the tracking gear starts from wherever the integrator was in that
cycle, up to about 10 LSB off the DCO's target, and its 1/32 LSB integral needs hundreds of
cycles of long runs to pull that in (doc/calc/gear_shift.py: longest run 553).
Fix: a SHIFT state that steps KP and KI one exponent every 4 cycles from the acquisition
values to the tracking values (within 1.1 LSB, longest run 13; 2 or 3 cycles a step still
leave runs over 20). The steps go to the dlf's acquisition-gain inputs, so rtl/dlf.sv and its
d_cosim build are unchanged.
Run: the unit bench's first version (not committed) on commit 0a9b7fe's RTL; the shift's calculation.

### logic unit bench: the DCO's phase taken from the code at each fb period's start (attempt 1)
What failed: after the stepped shift the tracking gear still started about 8 LSB off in the
unit bench, though the shift's calculation lands within about one LSB.
Cause: the bench's divider computed each fb period from the code at the period's start; an fb
edge just before a reference edge then saw the dlf's new code one period late, an fb edge just
after it at once: a latency that depends on the decision's sign, which biased the acquisition
limit cycle. A circuit's DCO changes frequency at the reference edge, mid-period.
Fix: the bench integrates the DCO's phase across every code, band and divider change (an event
each reference edge); the loop then locks as the calculation says.
Run: unit bench before commit 6280118 (no lock at 600 MHz) and at it (every case passes).

### logic: lock 8.8 us from en with the qualifying window after the shift
What failed: the unit bench locked 600 MHz in 8.82 us from en, against the architecture's
6.9 us budget and the 10 us limit, leaving about 1 us, less than one band move costs.
Cause: the stepped gear shift added 33 cycles before the tracking gear's qualifying window.
Fix: the qualifying window runs through the shift by the tracking gear's rules (run limit 20,
windows back to back, three failed windows a loss); lock and oe rise as TRACK begins if it
passed: 7.82 us. One window still qualifies lock.
Run: unit bench at commits 6280118 (8.82 us) and 09fb3bd (7.82 us).

### logic: the frequency step's arithmetic as one combinational block (attempt 1)
What failed: the first synthesis gave 6533 generic cells, 4158 of them in freq_calc.
Cause: two 11 x 12 multipliers, a 10 x 12 multiplier and a 22/10 combinational divider, for a
result needed once a calibration.
Fix: one shared 10 x 12 magnitude multiplier and a restoring divider that makes two quotient
bits a cycle (7 cycles, only when the measured gain is used): 4110 mapped cells in all, about
1900 of them in freq_calc.
Run: Yosys (read_slang) at commits 0a9b7fe and 09fb3bd.

### logic: the divider's variable shifts taken for the cost of freq_calc (attempt 2)
What failed: holding the divisor pre-shifted in a register, in place of shifting it by the step
each cycle, left freq_calc at about 1900 cells (1859 before, 1917 after).
Cause: the shifters were not the cost; the multiplier (about 700 cells), the 24-bit compare and
subtract pair and the code arithmetic are.
Fix: kept (no shifter in the datapath, same cycles); freq_calc left at that size.
Run: Yosys with the hierarchy kept, scratch copies of rtl/freq_calc.sv (build/run/logic).

### logic unit bench: the lock count's sampling edge not tested without jitter
What failed: the slip "fb count sampled on ref rising" (the design review, second turn, case 5)
passed every case of the unit bench once the loop held lock cleanly.
Cause: with no noise, the tracking gear's limit cycle has period 2, so both ends of a 32-cycle
window see fb on the same side of the reference edge and the count is always 32.
Fix: each fb edge in the bench carries a seeded 8.5 ps rms jitter (the architecture's jitter
budget); the slip then loses lock in three cases, and it is the logic's planted fault
(tests/faults/lock_count_rising.patch).
Run: unit bench on scratch copies of the RTL at commit 09fb3bd (build/run/logic/mut).

### logic: the fb domain's outputs unknown when rst_n starts at 0 with no edge
What failed: in the first unit bench run lol was unknown from reset on (lock and oe would be with
it), and the model's top starts its rst_n at 0 the same way.
Cause: the fb domain's flops were reset by rst_n & dco_en; a variable's initial value makes no
event, so no negedge reached them, and fb (their clock) is quiet until the ring runs.
Fix: the fb domain is reset by the sequencer's div_rst_n and dco_en alone: flops that rst_n
clears at once and that make their edge on the first reference edge. The reset test has a phase
for it (a second instance, rst_n 0 from the first instant), which the old RTL fails.
Run: reset test (tests/ctrl_reset_tb.sv) at commit 690c87a, and the same test on commit cb253e3's RTL.
### noise budget: the ISF deck's operating point did not converge at band 15
What failed: the code deck of model/noise_budget.py (the DCO with bias_gen, en high and fast low
from the operating point, band 15 first) failed dynamic gmin, true gmin and source stepping and
then sat in the transient operating point for 17 minutes (killed).
Cause: with only p0 and p4 held by .ic, the crossed four-stage ring's balance point and the
regulated DAC had to be found together; at band 12 the same deck had converged by gmin stepping.
Fix: .ic holds every ring node and the rail at a snapshot of the running ring (shares of the rail,
from a tt run); the operating point then solves only the bias and DAC. Converged at tt, slow and
fast at once.
Run: build/run/noise/tt1 (hand run at tt).

### noise budget: attempt 1, the DCO's drift read as kick shifts in a single run
What failed: impulse sensitivity from one kicked transient, every crossing fitted with one common
period and an offset for each kick-free segment: crossing fit residual 188 fs rms, and double
kicks gave -229% to +249% of twice a single kick's shift.
Cause: started from its operating point the DCO's period drifts by about 0.7 ps over the 190 ns
run (1665.7 to 1665.0 ps at tt); over a kick spacing that moved each segment's offset by up to
0.8 ps, as much as a kick.
Fix: not this one (attempt 2 below).
Run: build/run/noise/tt1 (tt).

### noise budget: attempt 2, a polynomial drift in the single run
What failed: the same fit with a drift polynomial of degree 2 to 6 over the run: residual 22-50 fs
rms; against a kick-free twin run the shifts were off by up to 0.33 ps (kicks of 0.05-3.4 ps).
Cause: the drift and each kick's slow tail (the rail's part, a few percent of the shift over
several periods) cannot be told apart within one run.
Fix: a kick-free twin deck with the same sources and breakpoints at zero charge (so both take the
same time steps): the twin and the kicked run agree to 0.00 fs before the first kick, and double
kicks give twice a single kick's shift within +-1% at tt (-3.3% to +5.9% at slow, -1.0% to
+2.4% at fast). Costs a second transient: about 3.3 CPU-minutes a corner in all.
Run: build/run/noise/tt2 (twin by hand), then tt3, slow1, fast1 (the script, commit dfc4149).

### dco_dac and bias_gen: the rail current's noise is about eight times its jitter budget
What failed: the noise budget puts the bias and DAC current noise at L(1 MHz) -86.5 / -87.0 /
-86.2 dBc/Hz at 600 MHz (tt / slow / fast), 22-24 ps rms from 10 kHz to 12.5 MHz inside the
linearised tracking loop (KP 2 LSB, KI 1/32 LSB, 24 kHz per LSB, BBPD input 6 ps rms), against
the architecture's 3 ps for this line (section 5) and the specification's 18 ps for all of the
jitter. The ring's own thermal and flicker noise is 2.2-2.7 ps there (budget 4 ps).
Cause: 115-123 pA/rtHz of current noise into the rail at 1 MHz, flat from about 1 to 10 MHz
(df/dI of the rail 0.42-0.46 MHz per uA). Largest shares at 1 MHz (tt): the thermal noise of the
gate filter's own resistor xdac.xr1, 21% (the filter's kT/C sits on the gate of the 1 mA base
source), bias_gen's xm2, xm1 and xm1n, 31%, and the DAC's reference branch xmk0 and xmld, 14%:
the design review's R12 case (about -88 dBc/Hz unfiltered) is still there with the filter in.
Fix: not made here (the DAC's and bias's cells); the noise budget prints the largest shares at
1 MHz and keeps every device's at 10 kHz, 100 kHz, 1 MHz and 10 MHz in its isf.json.
Run: model/noise_budget.py at commit 01aedf6 (tt, build/run/noise/tt3) and dfc4149 (slow1, fast1).
### dco_dac: the binary fine DAC was not monotonic at its MSB carry
What failed: with no mismatch, the DNL at 2047 -> 2048 was -2.52 / -6.06 / -1.49 LSB at tt / slow /
fast (the current fell by a step), -1.10 / -2.41 LSB at the bit-10 carry and -0.22 / -0.43 at bit 9
(design review, second turn, R18).
Cause: the switches, not the cascode or the base cell (xb moves 0.1 mV over the whole code). Each
bit's switch was one finger 2^k x 0.047 um wide (bits 0 and 1 at 0.15 um). In the kit's lv PMOS the
on-resistance per width of one finger depends on its width: 1340 Ohm um at 0.15 um, 2100-2440 from
0.3 to 12 um, 3340 / 5040 / 6330 at 24 / 48 / 96 um (tt, Vsg 1.05 V). The MSB's switch dropped 8 mV,
the middle bits' 2.7 mV, bit 0's 0.5 mV; the MSB's 2048 units worked at 5 mV less of their 0.15 V
drain-source voltage and, weakly saturated at L = 0.5 um, ran 0.2% weak: 4 LSB against the rest.
With the on-switches 50 times wider, or one 0.15 um switch per unit, every carry came within
0.002 LSB (tt, slow).
Fix: every switch built from 0.3u/0.13u fingers, one per 8 source units (at least one), so every
finger carries the same current; the top 4 bits segmented into 15 unary segments.
Run: scratch DC decks of bias_gen + dco_dac on a held rail (build/run/dac/s1, probe.py), tt and slow.

### dco_dac: segmented DAC, attempt 1: glitches at the segment boundaries
What failed: the first segmented cell (unit fingers, decoder and drivers at minimum size, MD's gate
on gc) had DNL -0.005 LSB (tt), but the output's excursion at a boundary carried 6-10 fC at mid-code
and 18-32 fC at 3071 -> 3072 and 3839 -> 3840 (held rail, tt; the binary cell 26-96 fC), and near
the top a step was still 0.4-0.8 uA off 40 ns later.
Cause: (1) the binary bits switched 250-300 ps before the segment (the decoder's v lines drive seven
gates, and a segment's 32-finger switch hung on a minimum inverter); (2) the dump node doff sat at
gc + Vsg(MD, I_off): 5 mV above xb at code 0, 41 mV below it at 2047, 126 mV below at 3839, so a
switched cell's drain moved by that much and its drain node's charge came out of the output (with
doff forced to xb by an ideal source every boundary carried 7 fC).
Fix: drivers sized to their switches, the binary path's first inverter at L = 0.26 um (skew about
50 ps or less at tt), and doff regulated to xb's level (next note): 1-5 fC at every boundary, tt,
slow and fast.
Run: scratch transients on a held rail (build/run/dac/s1, glitch.py, delays.py, tail.py).

### dco_dac: dump regulation, attempts 1 and 2
What failed: attempt 1, a common-gate amplifier MA2 from doff (gate on iref) with a mirror into
MD's gate: near full scale (code 4032) the off current, 3.3 uA, is less than MA2's 7.5 uA; the loop
railed, doff fell, and the output was 3 uA off for tens of ns. Attempt 2, with a dummy segment: a
segment switched off at 4095 -> 3840 swung doff by 26 mV for a few ns; MA2's gate capacitance passed
it to iref (0.7 mV) and the main amplifier to xb (0.9 mV), and the output missed by 60 LSB for
10 ns; with gd's 1.6 pF cap drawn in (the scratch version had that MOS cap's gate on VDD, so no
cap), doff was still 18 mV off after 10 ns.
Cause: attempt 1, MA2 needs its current from doff at every code; attempt 2, a bias line shared with
the main loop, and a slow dump loop.
Fix: a 16th dummy segment (256 units, always into doff), MA2's gate on its own line irf (iref
through 50 kOhm, 0.4 pF to VDD), gd's cap 0.4 pF. 4095 -> 3840 now comes within 2 LSB after 15 ns
with no ringing (tt); the binary cell left 26 LSB there that the gate filter held for microseconds.
Run: scratch transients, fast = 0, held rail (build/run/dac/s1, tail.py), tt.

### dco bench DAC part: a DC sweep through half-level pins converged to a false state
What failed: with the segmented cell the DAC part printed dnl_msb_lsb = 4597 and no ready time (tt).
Cause: its DC sweep stepped the code pins through 0.6 V; from there the point at code 2047 failed
gmin and source stepping, and ngspice went on with the pins at 0 V; nothing in the deck saw it.
Fix: the DAC part takes one operating point a code, each checked to carry its code on f0 and f11;
the new linearity part (dnl.sp) sweeps an index whose every point sets full-level pins and checks
that each point carries the code asked for (else its figures print "failed").
Run: the DAC part by hand at tt (build/run/dac/s1/trs_tt).

### dco bench: a static-pushing deck's operating point failed with the segmented DAC
What failed: the first tt run of the dco bench on the segmented DAC stopped in wave 2: push400_m
(band 5, fine 1615, VDD - 1%) failed both gmin steppings and source stepping ("timestep too small"
at the transient operating point), so no figure came out.
Cause: the kicked ring's operating point (taps' and rail's initial conditions) was already a hard
one (the loop bench's notes); the DAC's decoder and dump loop add high-gain nodes to it.
Fix: every static-pushing deck carries rshunt = 1 TOhm (1 pA at 1 V); by hand push400_m then
converged (so did another kick without it); the three decks of a code carry it alike.
Run: dco bench at tt through signoff sim (build/run/dac/dco_tt, commit e0bb791); hand runs in
build/run/dac/op_try.

### loop bench: the step run's BBPD said "late" with fb up to 14.5 ps early (open)
What failed: with the DCO steady, the step runs hold near zero, and there the transistor BBPD
decided "late" (early = 0) while fb led the reference: at tt three times (fb - ref -0.24, -8.31,
-14.51 ps), at slow twice (-8.52, -8.66 ps), at fast never, so loop_sign is missed at tt and
slow. At slow the loop's lock point sat near -10 ps and, after the one correction of +8 LSB
(KP 4 LSB at 26.86 kHz per LSB, about 14 ps of fb a cycle), fb - ref reached -31.4 ps in the
tenth cycle: step_hold_ps 31.41, over its 25 ps (tt 24.24, fast 23.09).
Cause: not settled here. The wrong decisions all fall on the side where fb leads by up to about
15 ps, as the -9 ps offset seen at fast before (design review, second turn, R17), whose cause
(edge thresholds, the reference's 40 ps edge against the VDD/2 crossing that the bench calls
the edge, fb's load) the divider work separates. The earlier step runs never held near zero
(the DCO walked off), so the offset showed only at fast.
Fix: none in the loop bench: the rows stand as measured, and the BBPD's offset goes to the
divider work (R17).
Run: loop bench through signoff at commit 227cc96: tt (build/run/loop/tt2), slow
(build/run/loop/slow3); fast at commit c05e372 with the same loop.py (build/run/loop/fast1).

### model: attempt 1, cancellable waits made every edge twice as costly
What failed: each view that makes an edge from the ring's phase waited in a fork (the edge's
time, or a move of the ring bus) with join_any and disable fork; Icarus took 5 us an edge, about
90 s for the 2^16 reference cycles of one jitter run, beside a budget of about 10 CPU-minutes for
the whole bench.
Cause: a fork, its join and its disable cost about as much as all the edge's arithmetic.
Fix: plan the edge from the bus, wait plainly, and on waking fire only if the edge is still due
under the bus as it is then (else wait the remainder); an edge whose ring sped up meanwhile comes
late by at most |df/f| of the half cycle waited (under 0.1 ps for the tracking gear's steps).
With a 10 ns model step (white frequency noise to 50 MHz) a jitter run takes 40 s.
Run: hand runs of model/phase_sel.sv on a fixed bus (0.57 s to 0.31 s for 120,000 edges).

### model: $isunknown on ports read unknown while they were 0 and 1
What failed: the pointer's check of n and frac_en at fb's rise fired once in 15 us with every
bit known (Icarus 13).
Cause: not found; $isunknown of a concatenation of input ports misread in that event.
Fix: every known-value check is a reduction XOR compared with x (^v === 1'bx).
Run: hand run of the model with a stand-in for the logic, (23, 7), tt hand parameters.

### model: the logic's asynchronous resets never fired
What failed: closed around mudlark_ctrl the model hung at 3.84 us: the band code went unknown in
the band search, and the ring's frequency with it.
Cause: the top declared rst_n with the value 0, which gives no falling edge in Icarus, so the
fb edge counter (reset only by a falling edge of rst_n & div_rst_n) stayed unknown.
Fix: rst_n is 1 at time 0 and falls at 1 ps, so every asynchronous reset sees an edge; the
register writes wait four reference cycles for the logic's reset synchroniser, and the DIV write
is read back (a write in the synchroniser's cycles was lost without an error).
Run: hand runs of benches/model/cases.sv at tt (hand and fitted parameters).

### model bench: attempt 1, the supply step read in a running deck was not the static pushing
What failed: a +1 % supply step on the running DCO (band 12, code 2048, fast = 1) read
0.132 %/% 8 ns after the step and 0.110 %/% 24 ns after it, against 0.0166 %/% from operating
points taken at each supply (and the dco bench's settled 0.016 %/% at tt).
Cause: the step's response was still moving (the bias and the DAC's gate lines settle over
microseconds; the cap to VDD holds the gates for the fast part), so the read was neither static
nor the 1 MHz value.
Fix: static pushing from two short decks with the operating point at VDD and VDD + 1 %
(push_n, push_p, 20 CPU-s); the DAC's part at 1 MHz from its .ac admittance, as the dco bench
does. Tone pushing 0.0174 %/% at tt.
Run: build/run/model/hand_tt (tt, by hand).

### model bench: decks that did not converge or cost too much
What failed: (1) ring_mid started on band 11 failed its operating point (gmin and source
stepping) and sat in the transient operating point for minutes; (2) the bbpd deck's bisection
lost its bracket (vectors made before a transient are not seen after it) and took 108 s; (3) the
divider's release deck took 620 s with 5 ps steps over three fb periods.
Cause: (1) the ring's operating point converges from band 0 only; (2) each transient is a plot
of its own; 41 ns runs at 5 ps; (3) eight pulse sources' breakpoints and a long run.
Fix: (1) every ring deck holds band 0 until its first window; (2) the bracket in ngspice
variables, 8 ns runs (ref falls 4 ns after it rises), 12 steps: 6 s; (3) 20 ps steps, one fb
period: 95 s (still the bench's largest deck).
Run: build/run/model/hand_tt and build/run/model/tt1 (tt).

### loop (model): lock over 10 us, and loss of lock in the tracking gear
What failed: the model around mudlark_ctrl (commit e7e3d38 with the logic of 41fce27, hand noise
estimate) locked (23, 7) at tt in 13.9-19.2 us from two reference phases and not at all by
en + 20 us from the other two, nor integer 24 and 16, (16, 2) or the top of band 10; once
locked in the tracking gear it lost lock every 20-25 us (98 lol rises in a jitter run) with
|fb - ref| under 60 ps and the code 4 LSB wide.
Cause (seen in the runs, not settled): the divider's first fb edge 24 taps after its release
(5.6 ns, not N T) biases the band search's edge count by one, so the search ends a band low and
the frequency step saturates and moves a band (about 2 us); the acquisition gear (KP 64, KI 8 LSB
at 23.6 kHz per LSB) swings +-4 ns and +-0.6 % for 4-6 us before its lock test passes; in the
tracking gear the DCO's flicker wander gives runs of equal decisions over the run limit, and
three failed windows drop lock (the second review's case 2).
Fix: not in the model: the divider's reset state (N T to the first edge), the acquisition gains
and the lock detector's limits against the measured noise; the model bench shows each.
Run: model bench at tt through signoff, build/run/model/tt1 (commit e7e3d38).

### model bench: the ready-time read failed at slow
What failed: the dac deck's ready time, the last crossing of +0.1 % and of -0.1 % of the
operating point, found no +0.1 % crossing at slow (the output approaches from below), and the
bench stopped on ngspice's error (build/run/model/slow3, commit 0c99034).
Cause: a two-sided read assumed an overshoot.
Fix: the last time |I/I_op - 1| is 1e-3 or more, one crossing at every corner.
Run: the model bench at slow through signoff (build/run/model/slow3).

### model bench: the four reference phases gave one start
What failed: the lock cases of (23, 7) from reference phases 0, 1/4, 1/2 and 3/4 of T_ref gave the
same lock time to the nanosecond with no noise (14.241 us, tt, build/run/model/tt3).
Cause: everything the logic does runs on the reference, and the ring starts a fixed time after
dco_en, so shifting the reference shifts the whole start alike; fb's phase at ACQUIRE does not move.
Fix: not yet made: vary the ring's phase at its start (a fraction of a DCO period, where the
divider's release on a reference edge leaves fb) in place of the reference's phase.
Run: model bench at tt, commit 0c99034.

### logic: the acquisition gear swung for microseconds (KP 64 beside KI 8 LSB)
What failed: in the model around the logic, with no noise, the acquisition gear swung about
+-4 ns and +-0.6 % for 4-6 us before its test passed; lock took 11-15.9 us at tt or none by
en + 20 us (model bench, build/run/model/tt3 of the model work, commit 0c99034; hand runs of
(23,7) at tt, build/run/logic2/it0).
Cause: the acquisition gear's KP (64 LSB) lay below what ACQUIRE starts with: the frequency
step's residual (about one count, 67-100 LSB) and, with the divider on main, fb about 7 ns late.
The integral (KI 8 LSB, KP/KI = 8) then slewed the phase, overshot, and each half swing cut the
frequency error at the crossing by only 2 KP.
Fix: KP 128 LSB with KI 8 LSB (KP above the residual: capture at the first crossing, then a
sliding loop with a 16-cycle time constant); noise-off lock of (23,7) at tt 9.4-11.6 us with the
present divider (its band move and 7 ns start included) and 7.8 us with the divider's reset
state put into the model's parameters by hand (hand runs, build/run/logic2/it0).

### logic: gear shift every 4 cycles left the integrator off the target (attempt 1)
What failed: with KP 128 / KI 8 acquiring and the shift stepping KP and KI every 4 cycles to the
tracking gear's KP 2 / KI 1/32 LSB, (20,0) at tt from one of eight start phases, with the noise
scaled to the jitter budget, lost lock 95 cycles after lock rose (hand run, build/run/logic2/it0).
Cause: the shift left the integrator 2.1 LSB below the target, about the tracking KP: the
proportional step could not reverse the phase, and the 1/32 LSB integral needed 64 cycles: one
run of 64 decisions, three failed windows, lol. Stepping both gains keeps KP/KI = 16 (a 16-cycle
time constant), while the error has to halve with each step of KP.
Fix: a step every 5 cycles, KI set to its tracking value once KP is there, and the tracking
gear at KP 4 / KI 1/8 LSB (next note); no loss of lock in the 56 lock runs at tt and 112 at slow and fast
(hand runs).

### logic: the tracking gear at KP 2 LSB could not follow the budgeted noise
What failed: a 2^16-cycle run in lock at tt, (23,7), the DCO noise scaled to the architecture's
jitter budget and 2 mV of 1 MHz on the supply: runs over 20 in 137 of 2048 windows, three in a
row five times, lol after about 1200 us (hand run, build/run/logic2/it0).
Cause: the budgeted noise walks the phase about 2 ps rms a reference cycle (white frequency noise
of about 80 Hz^2/Hz at 600 MHz, with flicker beside it); KP 2 LSB moves fb 3.1 ps a cycle
(23.6 kHz per LSB), too close to follow it.
Fix: tracking KP 4 LSB, KI 1/8 LSB (the loop bench's rule: the power of two nearest 80 kHz,
KI = KP/32): 7.35 ps rms, longest run 16, no failed window; with the full budgeted noise of the
logic bench's parameter file 8.0 ps rms, 1-2 failed windows of 2048, no lol.

### logic: a target near the top of a band ran the acquisition gear into the rail
What failed: (23,1), 578 MHz, just under the top of band 10 at tt, with the divider on main:
cal_fail after three failed acquisitions (hand runs with the model bench's tt parameters).
Cause: the frequency step ended at code 3885, inside its guard (4 margin = 128 LSB from the
rail), but the acquisition gear's limit cycle (KP 128 LSB) and its slew from fb's 7 ns start
held the code at 4095 for 16 cycles each time: a failed acquisition, a search that ended the
same way, and FAIL.
Fix: the guard is KP_acq + 4 margin (256 LSB at reset): such a code is a saturation, and the
frequency step moves a band (locked in 11.2-11.4 us with the present divider).

### logic: the frequency step's last move fell short of a target out of the band's reach
What failed: (16,0) at slow with the divider on main, from one of eight start phases: no lock by
en + 20 us (hand runs with the model's slow parameters, build/run/model/slow4 of the model work).
Cause: the search ended a band low (the divider's release latency); the measured gain of a
2136-LSB first move, extrapolated to the top of band 5 where the tuning compresses, put the last
code at 3711; the target lay beyond 4095, and each acquisition ran into the rail: three failed
acquisitions.
Fix: a code held at a rail for 16 cycles in ACQUIRE moves one band that way and repeats FREQ, as
a saturated step does (within the two band moves): every case of the eight start phases then
locked at slow (11.8-14.2 us with the present divider).

### logic: a retune changed m and n inside a running divider period
What failed: the logic bench's retune from (23,4) to (17,0): the model's divider assertion "period
of 184 taps, 136 expected" (build/run/logic2/lb0).
Cause: HOLD to FREQ changed d and n with the divider running; the modulus counter takes m at its
launching mux edge and the pointer takes n at fb's rise about 0.5 ns later, so a change between
them gave one period of the old m with the new n.
Fix: attempt 1 held the divider through HOLD; its reset then fell on the edge that dropped oe,
which the rule "oe low a whole cycle before any pin moves" forbids (the unit bench missed five
cases). Attempt 2: the divider is held from the edge entering FREQ, the new m and n reach the
pins on the next edge, and it runs again as the first count's gate opens (the unit bench waits
one more cycle for the pins).

### logic bench: string case labels ran the wrong case in Icarus
What failed: the first logic bench chose its case with a case statement on a string; every case
from the fourth on ran the R1 case (Icarus 13 printed an operand-width error and went on).
Cause: Icarus does not compare strings in a case statement (nor in a string comparison passed
straight as a task argument).
Fix: the case name is turned into a number by if statements and the case statement uses the
numbers.

### model bench: the four reference phases gave one start (fixed)
What failed: see the note "the four reference phases gave one start" above.
Fix: a model hook, ring_delay_ps: the ring's enable follows dco_en that much later, so the ring's
phase against the reference moves by ring_delay_ps times its start frequency; (23,7) runs from
eight start phases, 0 to 7/8 of the ring's period at band 8 and the search code, and the other
lock cases one phase each, spread over the period. At tt the eight phases give 9.5-11.6 us with
the divider on main and 7.8 us with its reset state put in by hand (hand runs).
### divider: the first period after a short reset ran 193 taps (design review, second turn, R20)
What failed: in the loop bench's step run (tt, fast) the divider's first period after its reset ran
193 tap edges, every later one 191 ((23,7)); the divider bench, which released rst_n on a rise of t0
after three tap periods of reset, saw none.
Cause: not the release's phase: eight releases spread over one DCO period on ideal taps, after three
tap periods of reset, gave 191.00 taps in every first period (tt, 596.875 MHz). It was the reset's
length against the two cells' reset paths. The pointer took rst_n directly (the hop counter's clear,
synchronous on mux_out, and the hop and hold gates), the modulus counter through two flops on clkc.
The loop bench releases rst_n at 4 ns, two mux edges after the ring starts: the pointer was reset and
released within them, while the counter's reset arrived only after the release. So the counter's
power-up count raised fb just after the pointer's release; the pointer took it for a period boundary,
loaded n = 7 and hopped; the counter's late reset pulled fb low again, and its first real fb edge
reloaded the hop counter with hops still left: nine hops in the first period. Reproduced with the
whole analog top and the loop bench's start (fb rises 10.0, 50.5, 90.5 ns: 193.0, 191.0 taps).
Fix: every reset path taken on a mux_out edge and fb held low from a reset to the first period
boundary (the restart of the next note): the same start gives fb at 44.6, 84.7, 124.7 ns, 191.0 and
191.0 taps. A reset of fewer than two mux edges can still leave the counter's power-up state
(spice/divider.sp says so); the logic's resets last a reference cycle.
Run: hand runs at tt (build/run/divider/r20 a1, b1; build/run/divider/r20loop c1, c2).

### divider: fb's first edge came 3.5 DCO periods after a release, not one divider period (second review, case 3)
What failed: released on a reference edge, the divider's first fb edge followed the fourth t0 rise
after the release by 0.53 / 0.75 / 0.38 ns (tt / slow / fast), so at ACQUIRE fb started anywhere in
+-20 ns of the reference, and the first period after the release depended on its phase.
Cause: the counter's reset state was the end of a period (i = 7, q1 held low) behind a two-flop
synchroniser on clkc, so its release latency (about three mux cycles) started a fresh period.
Attempt 1 (worked out, not built): hold i = 0 and q1q2 = 00 (cycle 0 skipped) and keep the two-flop
synchroniser: the first boundary comes m - 2 mux cycles after the count's release for m = 16-23 but
m - 3 for m = 24, whose cycle 0 divides by 3; and the rising-edge capture leaves the first edge's
error in [-T + 0.16 ns, +0.16 ns), up to 0.9 T at the top frequency.
Fix: the reset state is cycle 0 after its first mux edge for every m: i = 0, q1 low, and FF2 holds
q2 = dl3 (cycle 0 divides by 3 exactly when d = 8), so the state is 00 or 01 as that cycle's own;
rst_n is taken by one TSPC flop on the falling edge of mux_out (ck1), half a cycle before the count's
first edge, so the first boundary is the (m-1)th rising edge after it and fb rises N T after the
release within about +-T/2 (centred near +0.25 ns at tt). fen (an SR latch cleared in reset, set in
cycle 7) holds fb low until that boundary. The pointer's hop counter is loaded with n through the
reset and makes the first period's hops just after its own release. Divider bench, 13 releases a
corner: first_edge_error_tdco 0.647 at tt (the rest: the report of this work), every first period
exact.
Run: signoff sim divider at tt, slow, fast (build/run/divider/b1_tt, b1_slow, b1_fast).

### bbpd: the decision threshold with the real fb sat at -4.7 / -4.5 / -3.6 ps, and at -10.6 ps with the loop's step (R17)
What failed: in the transistor loop at fast, 4 of 10 cycles were decided late at fb - ref of -3 to
-9 ps; the bbpd's own scratch bench had given +0.4 ps.
Cause: two parts, separated on one deck: the real divider at (23,7) and 596.875 MHz, fb loaded as in
the analog top, references made as the loop bench makes its own (40 ps linear edge), fb - ref taken
at VDD/2 as the loop bench takes it. (1) The time step: with the loop's 25 ps largest step the
threshold sat at -10.6 ps at fast; with 5 ps everywhere at -3.8 ps; with a 2 ps or 1 ps step near
fb's edges at -3.6 ps. The coarse step delays fb's simulated edge (by 18 ps at a 42 ps step, fast)
and the decision by different amounts: about 7 ps of the loop's offset are the simulator's. Besides,
a pulse source altered during a run, as the loop bench places its reference, gets no breakpoints
(ngspice registers a pulse's next corner only at a time point on one of its own corners), so its
40 ps edge is stepped over. (2) The circuit: at a converged step the threshold sat at -4.7 / -4.5 /
-3.6 ps (tt / slow / fast). The fb receiver's delay grows with fb's edge time (an ideal linear fb at
tt: +2.6 ps with a 30 ps edge, -10.4 ps with 80 ps); the real fb's 10-90 % edge is 50 / 70 / 37 ps,
and the cell had been trimmed on a fast ideal fb.
Fix: (2) in the cell: the fb delay stage 3.44u/1.72u -> 3.2u/1.6u (about +18 ps per um of its P):
bbpd_offset_ps -0.98 at tt (the divider bench's pd deck; slow and fast in the report of this work).
(1) lies in the loop bench's measurement, which this work does not edit: its step run needs a step of
2 to 5 ps near each reference edge, and a reference that gets breakpoints.
Run: hand runs at tt, slow, fast (build/run/divider/r17: f25, f05, h2c, h1f, h2t, h2s; ideal-fb decks
i30l, i80l; trim decks v3.44, v3.0, v2.6, v3.2).

### divider bench: references placed by altering pulses got no time points; B-sources on a node failed the first time point
What failed: in the pd deck's first form the offset references were pulse sources placed in a pause
(alter), and a pulse train of breakpoints altered the same way was to hold a 2 ps step near fb's edge:
the time points near the edge stayed 25 ps apart. B-source references timed from an altered DC source
then stopped the run at its first time point (timestep too small).
Cause: ngspice registers a pulse's next breakpoint only at a time point on one of its own corners, so
an altered pulse gets none; under uic the node of the timing source starts at 0 V at the first time
point, so every B-source ramp started at once.
Fix: the references are B-sources timed from one DC source (altered in the pause), with .ic v(tb)=1;
the fine step comes from a PWL source of breakpoints written into the deck around the predicted edges.
Run: hand runs at fast (build/run/divider/r17 g2, h2, t1-t6).

### divider bench: a 42 or 50 ps step at 500 MHz left 6 to 12 ps in a period
What failed: the mid deck (500 MHz) with T/40 (50 ps) and T/48 (42 ps) steps and 100 / 83 ps tap edges
gave period errors of 1 to 12 ps and 6 to 8 ps (divider_error missed), while the top deck at 29.5 ps
and the pd deck at 42 ps with a 2 ps step near fb's edges were within 0.05 ps.
Cause: numerical, as in the earlier notes: a coarse step delays the divider's internal edges unalike;
with T/80 (25 ps) the same deck gave 0.01 to 0.05 ps.
Fix: T/64 (31 ps) and 62 ps tap edges at 500 MHz: 0.01 to 0.03 ps.
Run: signoff sim divider at tt (build/run/divider/bench_tt, two attempts); hand run build/run/divider/midtest.

### model bench: the first runs after the divider's merge read the old divider
What failed: the model bench at tt and slow right after main's divider work was merged
(build/run/logic2/m2_tt, m2_slow, commit 3c7dbcf) fitted a first fb rise 5.6 ns after the
release (24 taps), the old cell's latency, and gave the same figures as before the merge.
Cause: the cells' netlists in build/xschem, which the runs read, were older than the merge;
`make netlists` had not been run again.
Fix: `make netlists rtl` before each model bench run after a merge; the next runs (m3_tt,
m3_fast) fitted 191 taps, one period N T (40.28 ns after the release at tt).

### model: the divider's first period after a release was the fit's 191 taps for every (m, n)
What failed: with the divider's reset state fitted (191 taps, one period N T at the div deck's
(23,7)), the noise-off lock cases at (23,7) took 7.4-8.4 us, but (16,0) took 15.8 us at tt and
17.3 us at fast, (16,2) 14.0 / 13.7 us and (19,6) 12.0 us at fast (model bench,
build/run/logic2/m3_tt, m3_fast, commit 3c7dbcf): ACQUIRE began with fb about 18-20 ns off the
reference, a rail in ACQUIRE moved a band, and the acquisition gear's integral slewed the rest.
Cause: the model's divider (model/mod_counter.sv, model/pointer.sv) took the release's latency as
a fixed count of mux_out rises and hops, as measured at (23,7): right for the old cell, whose
latency was fixed, but the present cell counts its release as a period boundary, so its first
period is 8m + n taps for every setting (spice/divider.sp; the divider bench's restart decks).
At (16,0) the model's first period ran 191 taps instead of 128, fb 63 taps (19.7 ns) late.
Fix: fit.py records the div deck's setting (div_first_m 23, div_first_n 7) and the model moves the
first period's count by m - 23 mux cycles and its hops by n - 7 (no keys: a fixed latency, as
before). Noise-off, the fourteen lock cases then took 7.4-8.6 us at tt and fast (hand runs with
the m3 fits, build/run/logic2/it1).
### dco_dac and bias_gen: where the rail current's noise came from (measured)
What failed: 114.7 pA/rtHz into the ring rail at 1 MHz from bias_gen and dco_dac (tt), 23.0 ps rms
inside the tracking loop (noise budget, BBPD input 6 ps), against 3 ps for this line.
Cause: a .noise of bias_gen + dco_dac at the 600 MHz code on a held rail, read by device and by
noise part, at 10 kHz, 100 kHz, 1 MHz and 10 MHz (weighted by the linearised loop, every band from
30 kHz to 10 MHz carried 13-27% of the in-loop jitter, so no band could be left unfiltered):
- the gate line vbf: R1's thermal noise, 52 pA at 1 MHz and 1.1 nA at 10 kHz, through its RC
  (about 9.5 pF, corner 45 kHz) times MB's gm, 14.9 mS at 0.91 mA (gm/I 16.3 /V; moderate
  inversion, not the 26 mS first estimated; the mechanism holds);
- MCB, the MOS cap on vbf: 24 pA flat, all of it PSP's induced gate noise (part igig): a MOS cap
  at Vsg 0.42 V is near threshold, a lossy cap whose channel noise reaches its gate. Not the
  tunnelling shot noise (its gate current, 0.08 nA, makes 0.005 pA/rtHz) and not an artefact of
  the model: a real cost of MOS caps near threshold (MCF on vff the same);
- bias_gen's core (M2, M1, M1N, R0: 43, 37, 27, 22 pA) by two paths: vb through R1's RC (at
  10-100 kHz) and the cascode line iref, which is MA's gate: xb follows it, and MB's output
  conductance (0.6 mS) turns it into current (rising with frequency; at 1 MHz the larger path);
- the nb line (MK0, MND, MLN) and MLD: the amplifier's load ML is a 16-fold mirror of mlg, and its
  current reaches the output through the 1 : 8 mirror, so mlg's noise appears twice over;
- MB's own noise, 22 pA (channel 16, flicker 13, induced gate 6): what a 0.9 mA source with 0.16 V
  across it cannot go far below (its channel noise stays 13-16 pA for any geometry at that Vds).
rppd lists its noise twice (device and body part), one source: the total agrees.
Fix: the redesign below.
Run: hand .noise probes of the cells of commit 79937a8 (build/run/dacnoise/probe/base), and
model/noise_budget.py at tt (build/run/dacnoise/nb_tt0).

### dco_dac: gate leakage through the filter resistors moves the DCO after fast opens (a find)
What failed: with fast = 0 the operating point puts vbf 0.31 mV above vb and vff 0.17 mV above vf
(tt): the current settles 0.51 / 0.66 / 0.99 % lower than with fast = 1 (tt / slow / fast). The
dco bench's fast step (-0.11 % at tt) reads it 0.35 us after opening, when a tenth has come; the
rest comes with R1 C1 = 3.5 us, about 0.04 % a us when the tracking gear starts (about 4.5 us
later): 0.4 LSB a reference cycle at 600 MHz, more than the tracking integral (1/32 LSB a cycle)
follows. Likely a part of the loop's start drift (pending loop_start_drift), not shown there.
Cause: gate tunnelling current of the thin-oxide PMOS in the kit's model, 1.1e-12 A/um2 at
Vsg 0.43 V (MB 0.8 nA at tt, 1.7 nA at fast for 720 um2), and at 125 C the fast switches' junction
leakage, all carried by R1 and R2. The drop is I_g R, so a filter resistor large enough for noise
moves the DCO; the slope is I_g (gm/I) / C whatever R is.
Fix: partly. The redesign leaves -0.35 / -0.55 / -0.57 % with R1 C1 = 18 us (about 0.015 % a us
at the tracking gear's start, tt). Not made: supplying the leakage without the filter resistor.
Run: op pairs fast = 1 / fast = 0 at tt, slow, fast (build/run/dacnoise/probe/st_base, st_S1).

### dco_dac: leakage compensation by an NMOS gate on vbf (attempt 1)
What failed: an NMOS 7u x 7u with its gate on vbf and its channel on vss, whose tunnelling current
flows out of vbf, cancelled MB's leakage at tt (step -0.14 %) but not at slow (-0.55 %) and
overcompensated at fast (+0.40 %).
Cause: the NMOS at Vgs 0.7 V and the PMOS at Vsg 0.5 V tunnel at ratios that move by about two
over the corners, and the NMOS's current follows VDD (vbf does).
Fix: not used.
Run: build/run/dacnoise/probe/st_v6.

### dco_dac: low-noise feed, MB in moderate inversion with the first cut's Sooch offset (attempt 1)
What failed: MB 360 x 2u/1u (gm/I 9.8 /V) left RA's offset too large: at slow MB took 0.26 V and
MBC 0.07 V (triode), r_out 14 kOhm. With RA at 10 um MB fell into triode at tt (Vds 0.14 V,
vdss 0.18 V, gds 1.7 mS) and the amplifier's noise on xb came through: 6.4 ps.
Cause: MB's saturation voltage rises from 0.18 V at tt to 0.23 V at slow while the rail leaves
0.33 V at slow for MB and MBC.
Fix: RA 16 um and MBC twice as wide (its saturation voltage 20 mV lower): MB saturated at tt
(0.20 V), mild triode at slow with r_out 274 kOhm at code 4095 (DAC part).
Run: hand probes, build/run/dacnoise/probe/ra10, rb14, rb16, rc16, rc18.

### dco_dac: an RC filter on the amplifier load's line mlg (attempt 2)
What failed: 1 MOhm and 3 pF between mlg and ML's gate removed the nb line's noise but its own
resistor noise (129 nV below its 53 kHz corner, times ML's gm over 8) cost about as much.
Fix: ML's gate on vbf, 98 units of MB's 2u/1u (240 uA that track MB's density): the load's line
is the already-filtered base line; its leakage adds to MB's on R1.
Run: build/run/dacnoise/probe/v5, v10.

### dco_dac: 59 pF on the base line charged from bias_gen (attempts 3-7, the ready time)
What failed, in turn, against ready <= 1 us (review R12), code-step times and glitch (R4):
- attempt 3, MA on an RC-filtered cascode line with no fast switch: the DAC had not started
  at 1 us (the line's 10 us);
- attempt 4, bias_gen's DCO sink ten times larger (200 uA) and the Sooch diode with it: at tt
  vbf was still 2.4 mV behind at 1 us (a 4 um PMOS switch at Vsg 0.68 V); with a 16 um switch
  tt passed (919 ns) but at slow bias_gen's core started 0.3 us later (the larger sink's gates on
  its d line), ready failed and the step when fast opened was +0.65 %;
- attempt 5, the twelvefold second reference stage inside dco_dac with a PMOS switch: at slow
  vbf was 38 mV behind vb2 at 1 us (vb2 at 0.61 V: a PMOS switch with its gate on vss is barely
  on);
- attempt 6, transmission-gate switch: at slow the first stage settled late, loaded by the
  second stage's cascode gates on iref (M2A's 4u/2u unit, 1500 um2);
- attempt 7, the filtered cascode line ira at 3 pF with a 1 um PMOS switch: ira was not settled
  when fast opened and relaxed over 6 us, xb with it: the 4-LSB code step read 28 ns and the
  boundary glitch -13 fC; with MK/M2 at L = 2 um the MSB step took 23 ns to 1 % (mirror pole).
Cause: a 20 uA diode (0.2 mS) needs about 3 us to settle 59 pF to 0.01 %, and every switch and
line in the start path must be settled too.
Fix: the second reference stage (MX, ND/NDC, NS/NSC, M1B/M2B/RB: 240 uA, 0.58 mW at tt) with
4u/0.5u and 4u/1u cascode units, transmission-gate switches on vbf and ira, ira at 6 pF, MK/M2
kept at L = 1 um: ready 731 / 954 / 522 ns, 4-LSB step 1.8 / 1.7 / 1.3 ns, glitch -2.3 / -1.2 /
-2.4 fC (tt / slow / fast), bias_gen unchanged.
Run: the dco bench's DAC part by hand (build/run/dacnoise/probe/dac_k10, dac_A_slow, dac_W5_*,
dac_W8_*, dac_T8_*, dac_U*_*, dac_S1_*).

### bias_gen: filters on its core's lines to the DCO sink (attempt 8, not made)
What failed: RC filters on the gate lines of M5N (d) and MQP (t) took 0.9 ps off with 10 MOhm and
5 pF (ideal), but with rppd-sized 2 MOhm and 2 pF they added noise (the resistors' own noise
below a 40 kHz corner), and 10 MOhm of rppd is about 19000 um2.
Fix: bias_gen left as it was; its noise now reaches the rail only through the filtered lines.
Run: build/run/dacnoise/probe/v8, bg_none, bg_df, bg_both.

### dco bench: the static-pushing read at fast, 500 MHz, not settled (the bench's accuracy)
What failed: at the fast corner the dco bench stopped with "pushing read not settled at 500 MHz
(windows differ by 0.0265 %/%)", so every dco row read "not measured" there (the settle check
asks 0.01 %/%, about 0.2 ps of the 2 ns period).
Cause: not the DAC. The low-noise feed lowered the base current at fast (811 against 872 uA), so
the 500 MHz code moved from band 7 fine 1722 to band 8 fine 1645. There, at the decks' default
reltol of 1e-3, the ring's period wanders by 0.3-0.6 ps over tens of ns; the wander stays with an
ideal 896 uA source in place of the DAC, while vbf and vff hold to 1 uV and gc and xb settle in
about 20 ns. At reltol 1e-5 the period settles smoothly (0.27 ps over 36 ns, the rail's tail);
at 1e-4 the two windows of the three decks drift alike (-0.06 to -0.09 ps) and the read agrees
to 0.001 %/%.
Fix: the static-pushing decks run at reltol 1e-4 (about 3.4 times their CPU time).
Run: dco bench at fast through signoff sim (build/run/dacnoise/dco2_fast, commit 2cf4c33);
hand runs of push500_n/p/m at 1e-3, 1e-4, 1e-5 and with an ideal source
(build/run/dacnoise/probe2/p500f).

### dco_dac: the bias and DAC line still over its 3 ps (the low-noise feed's result)
What failed: the redesigned feed brings the rail current noise to 21.7 / 24.0 / 22.1 pA/rtHz at
1 MHz (tt / slow / fast) from 115 before, but inside the loop it is still 4.67 / 4.08 / 5.08 ps
rms (noise budget, BBPD input 6 ps), against the architecture's 3 ps line (section 5); the ring's
own lines read 2.68 / 2.62 / 2.12 ps in the same runs, which leaves 4.22 / 4.26 / 4.53 ps for this
line inside the 8.5 ps total (ring and this line together within 5 ps): met at slow only.
Cause: MB itself carries 53-62 % at 1 MHz (its channel noise: 0.9 mA with about 0.2 V across,
the headroom the rail leaves at slow), then the amplifier's mirror MK (11 %) and MA (5-6 %);
the filtered lines (R1 3-6 %, R2 3 % at fast) are no longer the cause.
Fix: not made in this part. Left: a lower ring current at 600 MHz (the ring's design), or
source degeneration of MB where the slow corner's headroom is re-planned.
Run: model/noise_budget.py at tt, slow, fast (build/run/dacnoise/nb2_tt, nb2_slow at commit
2cf4c33, nb2_fast at 82fffed; the cells are the same).

### model bench: the fit crashed on a line of ngspice's own text (fault run)
What failed: on a copy with tests/faults/dac_cap_to_vss.patch applied, the model bench stopped
in model/fit.py with "not enough values to unpack" and gave no figure (a bench crash, not a
catch).
Cause: ngspice's "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000" was cut by gmin
stepping notes from the other stream into "... and TNO" and "M = 27.000000"; fit.py and
benches/model/decks.py took every line starting "M " with " = " as a figure line.
Fix: both read only "M name = value" lines (a name is required); a figure line that does not
parse still gives None and the fit stops on it. With the fix the fault's run finished: tone
pushing 6.70 %/% against 0.04 clean, the supply runs not locked by en + 20 us, supply_jitter far
over its limit.
Run: signoff sim ... model --corner tt on a patched clone (build/run/fault_tt in that clone, commit
bb45f36 plus the patch).
### loop bench: the fine step near the reference edges, attempt 1: breakpoints moved the DCO by 47 ppm
What failed: the first form of the fine step (design review, second turn, R17) made the reference a PWL
source, altered in the placement's pause, with a breakpoint every 12.5 ps from fb's launching tap edge
to 0.25 ns past each reference edge, and keep-alive breakpoints every 2 ns only until the placement
(ngspice-45 registers an altered PWL's next point only at a breakpoint; a pulse source altered in a pause
gets none, as the divider notes say). The pre-run read at code 1535 ran 596.90821 MHz against 596.88038 MHz
without the keep-alive points (+47 ppm, about 2 LSB), so the preset was off for the closed cycles, which
had none; the step run needed one more code read; and the 0.65 to 0.87 ns windows cost about a quarter
more time points in the closed part.
Cause: at each breakpoint ngspice cuts the step to a tenth and takes one backward-Euler step, and each such
restart advances the ring's phase a little; the frequency read by the pre-run then differs from the one
the closed cycles run at. A window that opens at the launching tap edge fine-steps the selector path, whose
step error only moves fb's edge (e_k reads the same waveform as the BBPD decides on).
Fix: keep-alive breakpoints through the whole run (and in the band decks), every 4 ns, so the band run,
the pre-run reads and the closed cycles see the same ones; windows from 0.2 ns before to 0.25 ns after each
reference edge (fb's whole edge for |fb - ref| up to 100 ps, and the BBPD's sampling). A 12.5 ps grid gave
steps up to 6.4 ps (after each breakpoint ngspice starts at a tenth of the smaller of the interval and the
last step, then doubles): 10 ps gives 0.4 to 5 ps.
Run: loop bench at tt through signoff, stopped in its step run (build/run/loopmodel/L2_tt, first of two
runs in that folder, commit a9e7e21); breakpoint decks build/run/loopmodel/bp (a, b, c, d, e1-e4);
dry run build/run/loopmodel/dry1.

### loop bench: the fine step, attempt 2: the step came out 20.2 and 21.4 ps
What failed: with the windows and the keep-alive points through the run (commit 2d6bf51) the step run
started at fb - ref -20.22 ps at tt and -21.41 ps at fast (asked -17.5, checked within 15 to 20 ps), and
the bench stopped on its check; slow started at -18.37 ps.
Cause: the fine window itself moves fb's simulated edge earlier (2.7 / 0.9 / 3.9 ps at tt / slow / fast)
against an edge predicted from coarse-stepped edges.
Fix: before the reference is placed, one fb edge is rehearsed with a fine window (the reference held low),
and the placement predicts from that edge: -17.30 / -18.12 / -18.81 ps (build/run/loopmodel/L3_*).
Run: loop bench at tt, slow, fast through signoff (build/run/loopmodel/L2_tt, L2_slow, L2_fast).

### loop bench (model): the BBPD's threshold on an ideal fb edge stood 7 ps off the loop's
What failed: model_error_pct 85 % at tt and 122 % at slow at the 25 ps step (commit d469ff8, build/run/
loopmodel/tt1, slow1), and 43 % / 99 % / 29 % at tt / slow / fast with the fine step (L2_*). The
transistors' decisions turned at fb - ref of about -3 ps while the model's BBPD, fitted on ideal 40 ps
edges, turned at -0.28 ps at the coarse step and at +4.58 / +10.31 ps (tt / slow) at the fine step, so
the model turned one cycle later and the trajectories parted after the first zero crossing.
Cause: the BBPD's fb delay chain follows fb's edge rate (the divider notes on R17); the real fb's edge is
slower than the ideal one (20-80 % over 0.6: 53.5 / 75.7 / 40.2 ps at tt / slow / fast).
Fix: the bbpd run takes fb's own edge from the step run (the rehearsed edge, loop open, copied every 2 ps)
against the reference's 40 ps edge, with the loop's fine step: -2.65 / -3.75 / +0.94 ps; model_error_pct
20.85 / 51.13 / 25.65 % (L3_*, commit 1e360fb). Still missed: the transistor run keeps one wrong decision
at every corner (-4.18, -3.87, -0.29 ps), so its trajectory turns once more where the model's does not.
Run: loop bench at tt, slow, fast through signoff (build/run/loopmodel/L2_*, L3_*); hand bbpd runs
(build/run/loopmodel/bbpdtest).

### loop bench: the settling run at slow limit-cycled about +10 ps with the fine step
What failed: settle_us 4.28 (at most 3) and hold_error_ps 25.425 (at most 25) at slow (L3_slow): the
behavioural loop settled into a cycle from -6 to +28 ps.
Cause: the settling run's behavioural divider drives fb with its default 30 ps edge, on which the
transistor BBPD's threshold sits near +10 ps at slow once the decision is fine-stepped.
Fix: the behavioural fb edge from the step run's real fb (tedge = its 20-80 % time over 0.6); see the
bench's runs of commit 64f0740.
Run: loop bench at slow through signoff (build/run/loopmodel/L3_slow).

### loop bench: with the low-noise dco_dac the pre-run's reads wander and the bench runs 25-29 CPU-minutes (open)
What failed: after the low-noise dco_dac was merged (commit 64f0740), the step run's pre-run reads moved
by 1-2 LSB between reads at one code and kept stepping the code (slow: 1846, 1845, 1842, 1841, 1840,
1839), so the reference was placed at 164.6 / 284.8 / 244.5 ns (tt / slow / fast) against 124.6 ns
before; the bench took 25.1 / 26.3 / 29.2 CPU-minutes (at most 25). model_error_pct rose to 27.52 /
65.32 / 65.27 % (20.85 / 51.13 / 25.65 % with the earlier DAC): at slow the transistors pulled in 1.7
cycles later than the model, at fast the transistors' code stayed up two cycles longer.
Cause: not settled here. The reads suggest a code step that settles more slowly than the band run's
one time constant (1.40 / 2.23 / 1.95 ns), which both the pre-run's read wait and the model's dac_tau
take from the band run; a slow tail of the DAC's step would also slow the transistors' corrections
against the model's.
Fix: none yet; the next step is to read the DAC's step response over tens of ns in the band run and
give the model and the read wait its slow part.
Run: loop bench at tt, slow, fast through signoff (build/run/loopmodel/L4_tt, L4_slow, L4_fast).

### loop bench (model): the DCO's drift from the pre-run reads, attempt 1 (model_match)
What failed: the DCO's drift at a held code, a least-squares line in time through the step run's
pre-run reads (each read less the band run's gain times its code's distance from the preset),
applied to the model from the first judged edge on (a tuning offset set every nanosecond), moved
model_error_pct from 27.52 / 65.32 / 65.27 % to 19.41 / 85.48 / 55.64 % at tt / slow / fast (slopes
+32.7 / +614.9 / -16.3 Hz per ns): better at two corners, worse at slow.
Cause: the reads do not measure a drift. Between reads the frequency departs from the band run's gain
by 20-80 kHz a code step (1-3 LSB), as large as any drift over the pre-run; at slow the first read
(28 ns) alone sets most of the slope, three times the 0.1-0.2 kHz per ns that the same code shows
later in the run.
Fix: none; the drift was not committed.
Run: `loop.py model` on the loop bench runs of commit 64f0740 (build/run/loopmodel/L4_tt, L4_slow,
L4_fast), output in build/run/loopmodel/redo1; model mode of commit 5d84ec1.

### loop bench (model): the code step's gain from the pre-run reads, attempt 2 (model_match)
What failed: the model's tuning from the gain of the step run's own pre-run code steps (least squares
of frequency step against code step over the reads) in place of the band run's 64-LSB gain:
35.4 / 11.3 / 46.4 kHz per LSB against 26.3 / 27.3 / 25.2; model_error_pct 80.04 / 61.59 / 109.06 %.
Cause: the pre-run's steps are 1-3 LSB, so the fixed 20-80 kHz departure of each step sets the fit;
in the closed cycles the 8-LSB up steps follow the band run's gain (26.9 / 24.4 kHz per LSB at slow /
fast, 22.5 at tt) and the first 5-LSB down steps do not (15 / 31 / 21 kHz per LSB).
Fix: none; not committed.
Run: as attempt 1, output in build/run/loopmodel/redo2.

### loop bench (model): what the transistor DCO does that the model does not (open)
What failed: model_error_pct stays 27.52 / 65.32 / 65.27 % (L4_*, redone by `loop.py model` at commit
5d84ec1, build/run/loopmodel/redo0, identical P.json and model.csv).
Cause, as far as the step run's data (L4_*) locate it: the fine code's steps move the ring's rail
evenly (slow: 10.6 uV per LSB, 1839 to 1835 to 1834 to 1842 and in the pre-run), and the DAC's
weights at DC are binary within 0.6 % (the model bench's params at each corner); but the ring's
frequency at one rail voltage and one cascode gate (gc) is not one: at slow, code 1842 runs at
596.91 MHz at 90 ns and at 597.01 MHz at 550 ns with the rail within 10 uV of itself, and the first
down step (1839 to 1834) moved the frequency 77 kHz where the band run's gain gives 136. Between
steps a held code holds within about 0.1 kHz per ns. So the ring's load depends on its history, with a
response that differs between up and down steps; the off band loads' floating plates (their charge
pumped by the ring nodes' swing) fit this, and the model's DCO has no such state.
Fix: none here. Next: save the off loads' plate nodes in the step run and read their charge against
the rail's steps; if the plates move, the circuit needs their potential held (design review, R15),
not a model of the drift.
Run: step run data of L4_tt, L4_slow, L4_fast read again (frequency over 10 and 20 ns windows from
tap t0, rail and cascode-gate means, codes from the fine pins).

### taps bench: dco_en right after the supply ramp left the ring still for 95 ns (attempt 1)
What failed: the first start run enabled dco_dac 5 ns after a 20 ns supply ramp, with bias_gen
enabled by the same ramp; at tt (sample 1) no tap had crossed VDD/2 a second time by 120 ns, and all
eight restored taps sat high (the rail at 0 V: both inputs of every tap_buf equal).
Cause: from a cold ramp bias_gen delivers next to no current for about 250 ns (bias_gen + dco_dac on
a 0.77 V rail, dco_dac enabled at 25 ns: 0.2 uA at 200 ns, 0.37 mA at 300 ns, 0.94 mA at 1.5 us), so
the start measured from such an enable is bias_gen's start, which the sequencer keeps out of the DCO's
by its BIAS state (25 reference cycles before dco_en, the architecture, section 4).
Fix: the start run follows the sequencer: bias_en with the supplies' ramp, dco_en 1 us later; the
start is timed from dco_en, as the row says. That microsecond runs at a 200 ps largest step (the ring
still), so the start run has its own step, apart from the search and measure runs.
Run: build/run/taps/try1 (signoff sim, tt, samples 1 and 2, stopped) and build/run/taps/probe/b1.sp
(by hand).

### taps bench: the search run's operating point failed with everything enabled (attempt 2)
What failed: the first search run (supplies, bias, dco_dac and the code on from the operating point,
the ring to be kicked by a current pulse) stopped at its operating point: gmin and source stepping
failed with a singular matrix at dco_dac's R1 (tt, sample 1), so no search read was made; the
deck's loop then ran the same search again on the answer left from before.
Cause: the deck carried rshunt = 1 Tohm (the dco bench's range decks' value); the analog top with
the divider, counter and out_buf enabled needs the loop bench's 100 Mohm to converge. And a stage
that failed left its last answer in place.
Fix: rshunt = 1e8, as the loop bench's runs of the same analog top (operating point then found at
vring 1.019 V, the ring's static point); each stage removes its answer file first and writes the
loop's end, with the error, on any failure, so the bench stops and exits non-zero.
Run: build/run/taps/try2 (signoff sim, tt, sample 1), build/run/taps/op/o1-o3 (operating points by
hand at 1e8 and 1e12, with and without a nodeset on the rail).

### taps bench: a 1 ns largest step failed during bias_gen's wake-up (attempt 3)
What failed: with the run's largest step at 1 ns outside the timing window, two tt samples stopped
with "timestep too small" while bias_gen woke up from the ramp and before dco_en (at 66 ns, node
xan.xdiv.xsel.tb0, try3 sample 2 with rshunt 1e8; at 540 ns, node xan.xcnt.t0b, try4 sample 2): no
figure from those samples.
Cause: not settled; both nodes are first inverters on a restored tap, which sits near mid-rail while
the ring's rail is still at 0 V, so a large step lands on a steep, barely stable point of a
receiver. The same samples ran through at a 200 ps largest step (build/run/taps/op/s2a, to 120 ns).
Fix: largest step 200 ps outside the window (about 150 CPU-seconds more a sample for the quiet
microsecond).
Run: build/run/taps/try3, try4 (signoff sim, tt), build/run/taps/op/s2a, s2b (by hand).
### dco_core layout: the decoder's pins open in the first extraction
What failed: `signoff extract signoff/dco_core.toml dco_core` on the first layout: 193 nets in the
layout against 186; ports b0..b3 lacked gates, eight decoder nets unmatched.
Cause: a via centre off the 5 nm grid (a pin centre such as 4.1025 um) had each edge of its 0.2 um
region rounded apart, leaving 0.195 um, under the cut size: Magic wrote no Via1 there.
Fix: layout/dco_core.tcl rounds a via's centre to the grid before its edges (paint_vias).

### dco_core layout: DRC attempt 1 (365 errors in the kit's KLayout deck)
What failed: pSD.i and pSD.j (25), M2.d (172), M2.c1 (68), V2.c1 (100); run build/run/drc1.
Cause: with the bottom gate contact left out (botc 0) the kit's generator draws the guard ring 0.22
um from the gate (pSD); the generator's lone gate pads and the 0.8-0.95 um switch strips are under
Metal2's 0.144 um2; Metal2 lines ended 0.1 um past a 0.19 um cut's centre (0.005 um end cap).
Fix: gate contacts at both ends (the device offsets redone for the centred device), Metal2 bars over
the gate pads and the strips widened away from the gate, line ends 0.15 um past a cut's centre.

### dco_core layout: DRC attempt 2 (LVS short of vring, the ring nodes and the substrate)
What failed: after attempt 1's changes the extraction found vring and p0..p7 shorted to vss.
Cause: the latch's bottom gate Metal2 bar was placed with the top bar's 1 um offset, across its
drain and source strips.
Fix: the latch's bars at its own gate contacts (y + 3.22 and y - 2.22 of the row centre).

### dco_core layout: DRC attempt 3 (M1.b, then M1.e)
What failed: conn_gates 0 (to get rid of an M1.e at the four-finger devices' bottom gate bar) gave 12
M1.b: the generator's separate gate pads sit 0.08 um apart at a 0.51 um finger pitch (build/run/drc3).
Back on conn_gates 1, M1.e stayed (build/run/drc4).
Cause: the device alone is clean; the ring rail of Metal1 laid 0.35 um over the rings' bottom band
widened it past 0.3 um, and a line that wide needs 0.22 um to the gate bar 0.185 um inside the ring.
Fix: the rail overlaps the band by 0.07 um (0.29 um together); clean in build/run/drc5.

### dco_core layout: the kit generator's 0.15/2 thick-oxide PMOS fails DRC as drawn
What failed: the off-load keeper (sg13_hv_pmos, w 0.15 l 2, guard ring) from the kit's Magic
generator with the options the script gives its thin-oxide devices (conn_gates 1, the generator's
own vias) had 4 errors in the kit's KLayout deck on its own cell: M1.b, M1.d, M2.b, M2.d.
Cause: at a 0.15 um width the gate contacts' Metal1 lies 0.095 um from the drain and source strips'
(conn_gates 1 runs it out to the strips' centres, 2.44 um at l = 2 um; with conn_gates 0 at full
contact coverage its corner is still 0.16 um from them); the strips' Metal1 (0.3 x 0.21 um, 0.26 x
0.16 um without the vias) and the lone Metal2 via pads are under the minimum areas.
Fix: conn_gates 0, polycov 50 (the gate bars end 0.55 um short of the strips) and no vias from
the generator; the script draws a Metal1 pad on the drain strip, a Metal1 bridge from the source
to the n+ ring, and its own stacks. The cell alone then shows only M1.d on the drain strip, which
the pad covers in the core; the core passes DRC and LVS (signoff run of `signoff/dco_core.toml`
at commit 8b2feea, SIGNOFF PASS, build/run/keeper/signoff_8b2feea).
Run: the kit's deck on the generator's cell alone; the runs of that search were lost with their
machine before they landed, so the figures above stand without a run here; the core's sign-off
run is the one that stands.

### core bench: attempt 1 (time step too small at a band step)
What failed: the core bench at tt stopped at 72 ns ("Timestep too small ... vb3#branch"), bands 6-15
unmeasured (build/run/core1).
Cause: 50 ps band-code edges into the decoder's gates on four bits at once.
Fix: 200 ps code edges and rshunt 1 TOhm (as in the dco bench's range decks); build/run/core2.

### dco_core layout: wiring capacitance per ring node over the loop's 40 fF estimate (open)
What failed: the extracted core carries 69.3-70.7 fF of wire per ring node (p0..p7, equal within
1.5 %) against the 40 fF a node that the schematic carried and the loop was designed on; of it about
39 fF to vss, 12 fF to vring, 10-12 fF to the other ring nodes, 6.6 fF to the band loads' bottom
plates (extraction of commit 37a90c2).
Cause: each node's bus track runs 73 um between two vss shields, its three M4 spines cross all 17
bus tracks, and its TM1 strap runs over every load's Metal5 plate of its column (the fixed load's
plate is vss).
Fix: none yet; the core still overlaps by 11.7-13.6 % (core bench, all three corners) and spans
254-746 MHz. Next: shields only where a track has a ring node beside it, spines cut at their own
track, and the strap narrowed to the TopVia1 columns over the plates.

### dco bench on the extracted core: push600_m's operating point at tt (open)
What failed: `signoff sim signoff/mudlark.toml dco --corner tt` with dco_core's layout key (run
build/run/dco_ext_tt, commit eb655db, two processes): every deck but push600_m finished; push600_m
(VDD - 1 %, the 600 MHz code, now band 15 near fine 2048) failed gmin and source stepping and sat in
ngspice's transient operating point for 27 CPU-minutes (2.5 minutes on the schematic core), so it
was stopped and the bench failed (measure tend of push600_m), with no pushing, start or DNL figures.
Cause: not found; the extracted core's 2,000 wiring capacitors to vss and between nodes, at the top
band's code, are the difference from the schematic run.
Fix: none here (the dco bench and re-centring are the recentre part's); its range decks' figures at
tt are in the commit message of 4ae4c97.
### taps: the tap spacing at the selector output misses its 8 ps on the schematic core (open)
What failed: spacing_error_ps 28.47 and 27.66 ps (samples 1 and 3, tt, schematic core, commit
30670ee's bench, build/run/taps/try4) against the row's 8 ps and the plan's 6 ps budget; start_ns
14.4 / 16.1 ns met.
Cause, by level (the bench prints each tap's error at the ring, at the tap buffers and at mux_out):
the tap buffers. Tap buffer output less ring, per tap, sample 3: -19.6, +4.9, +1.3, +8.2, -9.8,
+1.0, +3.6 ps for taps 1-7 (about 9 ps rms); selector (mux_out less tap buffer) -3.6 to +1.3 ps
(about 2 ps rms); the ring's own spacing 4.8 / 6.0 ps (the plan's ring line 4 ps). The patterns
differ from sample to sample, so it is mismatch, not load. tap_buf turns a 0.75 V ring swing
into a CMOS edge through a 4u/0.13u input pair and 1u/0.13u cross-coupled PMOS (Pelgrom: about 5
and 6 mV sigma a device in the kit's mismatch models) on the ring's slow edge.
Fix: not made here (tap_buf is not this part's block). What would: tap_buf devices of about four
times the area each (for example input pair 8u/0.26u, cross-coupled PMOS 2u/0.26u, halving the
sigma) or an input stage on the differential crossing p_k - p_(k+4) with more gain before the
latch; the spacing budget allows about 2 ps rms of tap buffer for 8 ps over 16 samples.
Run: signoff sim ... taps --corner tt --samples 3 (sample 2 stopped, see attempt 3).

### tap_buf: the cross-coupled level shifter's rising delay under mismatch (7.2 ps sigma)
What failed: the tap buffers' share of the tap spacing error (the taps bench, samples 1 and 3 at
tt, tap buffer output less ring about 9 ps rms). Own check (24 copies of tap_buf on one period of
the ring's p0/p4 waveform, taken from the taps bench's sample 3 at 600 MHz and repeated, each into
the tap load; mismatch sections at tt, seed 3; build/run/tapbuf/mc): rising delay 380 ps after the
differential crossing, sigma 7.2 ps, span 28 ps over the 24 copies.
Cause: the cross-coupled stage switches where the rising input's NMOS overpowers the PMOS at full
drive, a single-ended threshold high on the ring's slow edge, not at the crossing; the 380 ps of
delay is mostly that contention, so every device's threshold and length mismatch (minimum-length
devices, the kit's 2 nm length sigma is 1.5 % of 0.13 um) moves the edge by picoseconds.
Fix: a PMOS differential pair with a current-mirror load (decision at the crossing, about 7 mV/ps
differential) and two inverters, no latch (below).

### tap_buf: attempt 1, pair and mirror with a minimum mirror and a small first inverter
What failed: rising-delay sigma 5.5 ps (own check, tt, seed 3), delay 235 ps.
Cause: the 1u/0.26u mirror with a 2u/0.5u tail (about 80 uA) slews b slowly from the rail it was
driven to in the last half cycle, and a 1u/1u first inverter drove the 9 um output inverter: the
delay was slew and fan-out, and slew time moves with the mirror's and tail's current mismatch.
Fix: a wider tail (8-14u/0.26u, gate on vss), a 3u/0.26u mirror, a first inverter of 1.5u/3u
(low threshold, meets b early where it is steepest).

### tap_buf: attempt 2, larger device areas in the redesigned buffer
What failed: at 14u tail, 6u/0.13u pair, 3u/0.26u mirror the rising-delay sigma stands at 1.9 ps
(tt, seed 3; 1.4 ps at seed 5; 2.0 ps at slow with the tt ring waveform) against the 1.4 ps a
buffer that a 2 ps rms spacing target (the redesign's own aim) needs. Four times the area in one group at a time
(pair 12u/0.26u; mirror 6u/0.52u; first inverter 3u/6u at 0.26u; output inverter 12u/6u at
0.26u) gave 1.7, 1.9, 1.8 and 2.1 ps: no group dominates, within the estimate's own spread
(24 copies, about 15 %); the pair at four times the area also put 83 fF on each ring node.
Cause: what is left is spread over the slewing of b (tail and mirror current) and the two
inverters; the pair is no longer the limit.
Fix: kept the 14u/6u/3u sizes (24 fF a ring node, as the old buffer's 23); not closed here.

### tap_buf: attempt 3, the redesigned buffer on the taps bench (spacing met at the buffers, start-up fails)
What failed: the taps bench (tt, samples 1-4, extracted dco_core, commit 53583f0, before the
neutralising MIM; build/run/tapbuf/T1) gave figures for sample 3 only: spacing_error_ps 12.22
(was 27.66 with the earlier buffer), spacing_tapbuf_ps 5.54 (was 24.10), spacing_ring_ps 3.95,
start_ns 13.87. Samples 1 and 4 stopped with "the window has 1 mux edges with no single select bit
high"; sample 2 stopped on a failed time step at 324.7 ns (node xan.xcnt.t0b, bias start-up, as
with the earlier buffer at 539.8 ns in the taps bench's own try4).
Cause: in samples 1 and 4 the pointer lost its one-hot select while the ring started (sample 4:
s0 -> s0 s1 -> s1 -> none at 1033.57 ns, about 13.5 ns after dco_en, the ring's first edges
coming in an irregular order), and with no select high mux_out stops, so the pointer, clocked
on mux_out, stays with no tap selected until mux_out floats through VDD/2 (about 1181 ns). The
earlier buffer's runs (try4, samples 1 and 3) went through the same start with several selects
high for a moment but s0 kept. The pointer's hops during the divider's reset are the open
question (not this block); with the new buffer every tap sits high while the ring is at rest and
its first edges come about 260 ps earlier. In sample 3 the buffer's own share (tap buffer less
ring, taps 1-7) is 0.3, -4.3, -2.2, -0.5, -1.3, -3.3, -1.4 ps (about 2.3 ps rms, from about 9),
and the selector's (mux_out less tap buffer) 4.4, -2.3, -2.1, -5.6, -0.5, -4.0, -2.5 ps is now
the larger part of the 12.22 ps.
Fix: none made in time; a pointer that cannot lose its one-hot (or a reset held until the ring's
taps run in order) is needed before the taps bench can judge this buffer on every sample.
### taps bench: the divider released 5 ns after the ring started lost its select (attempt 4)
What failed: on the extracted core at tt, sample 4 had one mux_out edge after dco_en and then none:
every select bit low from about 10 ns after the divider's release, so the window held no edge and
the sample gave no figure (build/run/taps/X1_tt, commit 9a892c6).
Cause: the bench released div_rst_n 20 ns after dco_en, about 5 ns after the ring started: fewer
than the five tap periods of reset with the taps running that the divider asks (spice/divider.sp),
while the search's band steps were still to come. The logic holds the divider through band search
and the frequency step and restarts it after them.
Fix: the divider is held in reset through the search and released 2 ns after its last slot (the
ring then running for over 100 ns); the window starts one period N T after the release.
Run: build/run/taps/X1_tt (signoff sim, tt, 16 samples, stopped after 5 had finished).

### taps bench: the DAC's linearity deck did not converge on one sample (attempt 5)
What failed: on tt sample 6 the dco bench's linearity deck (reltol 1e-7) stopped at its second sweep
point (code 0 to 4095): gmin and source stepping failed ("trouble with node xb.enb"), so the sample
gave no dac_dnl_min_lsb and the bench failed.
Cause: that sample's mismatch; the deck carries no shunt conductance.
Fix: where the deck aborts, the bench runs it once more with rshunt 1 Tohm (1 pA at 1 V against a
52 nA LSB) and says so; on sample 6: -7.20 LSB at code 3840, 3.75 CPU-minutes
(build/run/taps/dnl6, by hand).
Run: build/run/taps/X1_tt sample 6.
### dco bench: a tone measure lost to a note cut into its echo line (extracted core)
What failed: the dco bench on the extracted dco_core (commit ddccdf6) stopped in its figures step at
tt ("measure idc of tone400 failed") and at slow ("measure y0i of tone400 failed"), after every
deck had run.
Cause: run.sh wrote ngspice's standard output and error stream into one log; the output is
buffered and the error stream is not, so a note of the operating point ("Note: Starting dynamic
gmin stepping", error stream) landed inside an echo line: "M y0i = -5.95738E-09Note: ...",
"M idc Note: ...". The bench reads only whole "M name = value" lines, so the measure was missing
(and a cut could as well have split a number).
Fix: the error stream goes to NAME.err, the log holds the standard output alone (commit edd601f);
the same tone deck run by hand with the streams apart printed all five measures whole.
Run: build/run/recentre/dco_tt and dco_slow (their tone400.log).

### dco bench: a pushing deck's operating point on the extracted core (push500_p at tt)
What failed: on the extracted dco_core, the +1 % supply deck at the 500 MHz code at tt
(push500_p, band and code from the range decks) failed both gmin steppings and source stepping
with the taps' initial condition (p0 at 0 V, p4 at 0.6 V, the rail at its running mean), and
ngspice went on to its transient operating point, which on the running ring had taken 12
CPU-minutes without an end when the run was stopped; the other eleven pushing decks at three
corners converged.
Cause: the forced kick on the tap pair is a hard operating point for the bistable latches (the
same failure at VDD - 1 % on the schematic was what rshunt cured); the extracted core's
junction and wiring loads move it.
Fix: each deck runs through benches/dco/rundeck.py, which stops a run once the error stream shows
source stepping and runs the same deck with the loop bench's current kick (the operating point at
the ring's balance point, then 300 uA for 40 ps out of p0); the bench names such decks; the
two-window settle check still judges the read.
Run: build/run/recentre/dco2_tt (push500_p.err; commit edd601f).

### dco bench: the current kick's pushing read not settled (the operating-point fix, attempt 1)
What failed: with rundeck.py's retry (commit 61ba09f), push500_p at tt ran with the current kick, and
its two windows differed by 0.063 %/% (first 0.112, second 0.049 %/%; the settle check allows
0.01), so the bench refused the read (build/run/recentre/dco3_tt).
Cause: the kick deck kept the windows of the tap-kick deck, from TRUN = 5 ns; the current kick
starts the ring from its balance point and its swing and rail take about 20 ns to settle (the loop
bench reads from 20 ns after the same kick).
Fix: the kick variant starts its windows 15 ns later (20 ns) and runs 15 ns longer; the code-step
deck at 600 MHz has no variant (its steps are timed from its windows).

### loop bench: the model's comparison stopped on the divider's select at the release (slow, extracted core)
What failed: the loop bench at slow on the extracted core (commit 17daa0b, build/run/recentre/loop_slow)
ran its band, step and settling runs, then stopped in the model's comparison: "divider: the select
is not one-hot at 4.0100 ns ([0, 1])"; the bench exited non-zero and signoff took no row from it.
Cause: divider_figures read the select the pointer holds at the divider's release at the release
instant itself (4.01 ns); there s1, which had risen beside s0 at 3.65 ns (after t1's falling edge,
with t0 and t1 both low), was falling back through VDD/2, a timing coincidence of the extracted
ring's phase at slow.
Fix: the select at the release is the first one-hot sample from the release on, before mux_out's
first rise (commit d1a15e3); on that run it reads s0, and the first period's figures come out as the
model bench's fit has them (24 mux_out rises, 7 select moves).

### loop bench: the step run's start outside the 15-20 ps window at slow (extracted core)
What failed: the rerun at slow (commit d1a15e3, build/run/recentre/loop2_slow) placed the reference
17.5 ps after the predicted fb edge and fb - ref came -20.66 ps at the first judged edge; the bench
refuses a start outside 15-20 ps and exited non-zero (its other figures: settle 0.60 us, hold 18.07
ps, count 0, sign 2 at -1.03 and -1.51 ps, near_lock 20.66 ps, power 5.035 mW, model_error_pct
about 33 %).
Cause: the placement predicts fb one reference period (40 ns) after the rehearsed edge from the
last pre-run read's frequency; at slow 600 MHz lies in band 15, where all fifteen band loads of a
node are off and their plates float (the find dco_core_off_plates), and the held code's frequency
wandered by about +-80 ppm between reads (596.85 to 596.98 MHz), 3 ps over 40 ns. The landed step
exceeded the placed one at every corner (+0.58 / +3.16 / +0.40 ps at tt / slow / fast).
Fix: the reference is placed 16 ps after the predicted edge (commit 91a6bbb), still a 15-20 ps step
asked; the circuit's cause (floating off plates) is the core's, left open.

### loop and taps: the present state in CI (drawn core, redesigned tap_buf), open
What failed: CI's run on a clean clone of 84cf1ab (89 min 28 s) took no value from the loop bench
at tt, slow or fast: at slow the step run's operating point failed at every kick and code shift; at
tt and fast the bench printed its figures (settle 0.44 / 0.40 us, hold 15.12 / 15.35 ps) and then
stopped in the model comparison, no select sample between the divider's release and mux_out's first
rise being one-hot. The taps bench stopped on samples 4 (the pointer's lost select) and 15 (a failed
time step at 558 ns in the bias start-up). The loop bench had run through on the first LVS drawing
with the earlier tap_buf; neither the DRC-clean drawing nor the new tap_buf had been through it
before CI.
Cause: not settled. The select read fails where the pointer raises s1 beside s0 for about 0.4 ns
before the release (the find pointer_start_select); the operating point at slow with the new tap_buf
(a static differential pair on every tap) is not examined.
Fix: none yet; the rows are on the pending list with these figures.

### flow: the detailed router's time on mudlark_ctrl (attempt 1 and 2)
What failed: the stock flow on mudlark_ctrl (flow/config.mk, 45 % utilisation, place density
0.60) took 12.3 minutes of wall and 20.9 CPU-minutes with two threads, 9.5 minutes of it in the
detailed router, against the architecture's 10 minutes for the flow (hand run of flow/run.sh,
commit 2c9274b, build/flow). The router began with 2283 violations (Metal2 spacing 687 and shorts
840 among them) and needed five iterations to reach 0. Attempt 2, 35 % utilisation and place
density 0.50 (build/flow2), began with 2308 and took 10.1 minutes in the router (13.5 minutes in
all): the violations do not come from crowding.
Cause: the global router puts 93 mm of the 193 mm of wire on Metal2 and 88 mm on Metal3, with 9 mm
on Metal4 and 3 mm on Metal5; the first violations sit on Metal2 beside the cells' Metal1 pins.
Fix: none yet; the result is clean (0 DRC, 0 antenna, 0 unrouted) and the 45 % floorplan is kept.
A lighter Metal4 and Metal5 adjustment than Metal2's, to move wire up, is the next thing to try.

### flow bench: the locked loop's switching on the routed netlist (attempts 1 and 2)
What failed: report_power with the RTL's VCD (the model's lock run at 600 MHz, scope cases/m/ctrl)
took switching for 126 pins of 20,599, the ports only (hand run on build/flow, commit 2c9274b,
build/run/t1): the routed netlist is flat and keeps no module scope, so the RTL's inner signals
(u_fb.fb_bin and the like) match nothing. Attempt 1: the model around the routed netlist itself
(6_final.v with the kit's cell models, their specify blocks removed in a run-time copy, for
Icarus) stopped at once with the DIV write refused (R refused 1), cause not settled (a zero-delay
race of the gate-level registers against the model's register-port driver is suspected). Attempt
2: the VCD's inner scopes folded into dotted names in the ctrl scope (u_cnt_f.q1 and so on, as the
flat netlist names the register outputs): still 126 pins; read_vcd matches a scope's variables to
pins of instances, not to nets.
Fix: kept the RTL's VCD as asked (ports from the locked run; OpenSTA propagates the rest from
them); the bench prints the annotated pin count and the clock trees' share (51.6 % of 1.35 mW on
the hand run), which the VCD's clocks fix exactly. The logic's power is 27 times under the row's
50 mW, so the propagated data activity does not decide the row.

### flow: the detailed router's time on mudlark_ctrl (attempt 3)
What failed: a route-only rerun of the flow bench's result (build/run/flow2, commit acc167c, copied
to build/flow3) with per-layer adjustments (Metal2 0.45, Metal3 0.3, Metal4 and Metal5 0.15) from
the make command line began with the same 2283 violations and was stopped: the global router still
derated every layer by 34 %, so the command line's FASTROUTE_TCL never reached it.
Cause: that run's own congestion report shows no crowding to move: Metal2 36 %, Metal3 28 %,
Metal4 3 %, Metal5 1 % of the derated tracks used, no overflow anywhere; the detailed router's
first violations are local to the cells' pins on Metal2, which a layer adjustment does not change.
Fix: none; the flow stays as committed (12.3 minutes of wall with two threads on build/run/flow2,
about 10 of them in the detailed router), and the flow bench's minutes (45) cover CI's load.
### loop bench: the step run's operating point at slow on the drawn core with the redesigned tap_buf
What failed: in CI's run of 84cf1ab at slow the step run's operating point fell to source stepping
at every kick and code shift (six tries, about 70 s each; "singular matrix: check node
n.xan.xout.xmn3...#NOI"), so the loop bench gave no value at slow.
Cause: found on CI's own slow deck by hand (build/run/optest): without the divider the analog top's
operating point converged (dynamic gmin), without out_buf or without the cycle counter it still
failed (without the counter: "check node xan.xdiv.xptr.pb2"), and with all eight ring nodes held in a running snapshot
(every tap decided: t0-t3 at 1.14 V, t4-t7 at 0) it still failed. The divider's pointer and counter
are clocked stages whose dynamic nodes, with the taps static, have no DC path but leakage and
rshunt; at slow (125 C) Newton's iteration and both gmin steppings did not find them. Why the
earlier tap_buf's runs got through was not examined.
Fix: the loop runs start the ring from that snapshot (p0-p3 at the rail, p4-p7 at 0) and give every
node of the divider the value the divider alone reaches in reset with ideal taps stopped in the same
snapshot (run divstate, 382 nodes, about 25 s CPU); the bench fails if that run does not end with
s0 alone high. The step run's operating point then converged at slow and tt (dynamic gmin), and the
ring ran at 597 MHz from 1.1 ns (hand run at slow, 30 ns). Commit ebc0d80.

### loop bench: loop_sign and model_match on the drawn core with the redesigned tap_buf and pointer (open)
What failed: with the step run's start fixed and the pointer's fix merged, the loop bench gave every
row at tt / slow / fast (commit 457c9c6, build/run/loop/{tt,slow,fast}); missed: sign_errors 2 / 1 / 1
(wrong at fb - ref -1.10 and -1.83 ps at tt, -3.70 at slow, -2.92 at fast; the bbpd run's threshold
on fb's own edge -2.65 / -3.75 / +0.96 ps) and model_error_pct 90.04 / 78.64 / 107.2 %.
Cause: not settled. At fast the transistors' and the model's codes agree through cycle 8, yet the
phase error's slope differs by about 1.5 to 2.5 ps a cycle at one code (the transistor DCO about
one LSB slower in the closed cycles than the pre-run read at the preset code gives the model); at tt
and slow the trajectories also part where one decision lies within about 1 ps of the BBPD's
threshold (the circuit part of review R17, not fixed).
Fix: none; the rows stay on the pending list with these figures.
### pointer: the select lost while the ring starts, and the empty state absorbing (find pointer_start_select)
What failed: on the drawn core with the redesigned tap_buf the divider's select was not one-hot at the
start: in CI's run on a clean clone of 84cf1ab the loop bench at tt had no select bit high from 0.6 ns
to 8.16 ns (its reset released at 4 ns), so no sample between the release and mux_out's first rise was
one-hot and the model's comparison stopped (build/signoff/mudlark/spec/loop/tt, step.raw); the taps
bench's sample 4 went s0 -> s0 s6 -> s0 s7 -> s0 -> s0 s1 -> s1 -> s2 -> none at 1033.0-1033.8 ns,
13 ns after dco_en and while div_rst_n was still low (released at 1163 ns), and stayed with no select
and no mux_out edge until 1196 ns (.../taps/tt_sample_4, taps.raw).
Cause: the pointer's reset reached its devices only through the synchroniser, two TSPC flops clocked
by mux_out (rst = !rsq). Before the ring runs there is no mux_out edge, so rsq keeps whatever the
operating point or the supply ramp left in it (high in both runs): the pointer was not in reset while
div_rst_n was low. The ring's first edges, in an irregular order with the new tap_buf (every tap high
at rest), then opened the select latches' tap windows on a pointer whose p flops held no defined
position, and once no p bit was high nothing could set a select, mux_out stopped, and nothing clocked
the flops again: the state was absorbing. The reset could not break it either, since it needs mux_out
edges to act. Shown on the cells alone (tests/cases/pointer_start.sp, ideal taps at rest for 5 ns and
then running, tt): with the old pointer a divider whose reset was low but whose rsq was high, p and s
empty, hopped s4 -> s5 -> s6 -> s7 -> s0 while the taps started and went empty at 6.3 ns, with no
mux_out edge or fb to 150 ns (build/run/pointer/start0); its operating point also gave all eight selects
high at t = 0 in the other divider.
Fix (xschem/pointer.sch): rst = !(rst_n & rsq), a NAND in place of the inverter, so the reset acts
with rst_n at once and is still released two mux_out edges after rst_n rises (R20 kept); while rst is
high it clears sx1..sx7 (MSNR) and sets s0 (MSQR) statically, with no tap window, so s0 alone is held
through the reset whatever the taps do and mux_out follows t0, which clocks the synchroniser, the p
flops and the hop counter; and a restore: when no p bit is high (two NOR4 with long PMOS stacks, pea &
peb) slice 0 acts as in reset (rs0 = !(rst | pea & peb)): s0 is set in its window and p0 loaded at the
next mux_out edge. An empty select with one p bit high was never absorbing (sx_k is pulled up
statically, so s_k refills in its own window).
Runs (tt, commit 7feb24f): the start deck: the held divider shows s0 alone from t = 0, taps at rest
and starting, fb periods 17.375 T after the release; the empty one restored p0 and s0 and divides by
17.375 from fb's first edge at 34.29 ns (build/run/pointer/start1); rs0 stayed above 1.14 V in
running (the empty detector never fires on a hop). Divider bench: divider_exact 0, divider_error 0.2 ps
(build/run/pointer/div_tt; CI's 0.052 ps: only the pd deck's single period moved, 0.020 -> 0.200 ps,
with its first edge 132.7 -> 129.9 ps; the top and mid decks within 0.01 ps). Taps bench, sample 4 by
hand (CI's header of that sample, CI's cells with the new pointer; build/run/pointer/taps4): values
again: spacing_error_ps 6.38, start_ns 14.39, 24 mux edges in the window with 12 hops; s0 held alone
from the supply ramp through the ring's start at about 1033 ns.
### spur: the taps store's key differed between the taps and spur benches (attempt 1)
What failed: the first run of both benches on samples 1 and 2 (signoff sim, taps then spur a minute
later; folders removed) made four keys in the taps store, not two, so the spur bench started its own
taps measurement of each sample beside the taps bench's (stopped by hand).
Cause: signoff writes $SIGNOFF_NETLIST for each bench with a first line naming the bench ("* The
cells of bench taps"); the key hashed the whole file.
Fix: the key hashes the header and the netlist less their whole-line comments (no simulation reads
them); the two benches' files of sample 1 then gave one key.

### spur: the loop-open known case ran about a hundred times slower with only the codes held (attempt 1)
What failed: the known case (one tap's error, loop opened once locked) with only band and fine
forced wrote 102 fb edges in a minute (the closed-loop runs write 4096 reference cycles in 3 s).
Cause: not traced in full; with the loop open the logic loses lock and runs its restart (search,
divider reset) against forced codes, and the divider's pins then follow the logic.
Fix: the case holds the analog side apart from the logic: the ring's current (vring), band, d, n,
frac_en and the divider's reset are forced at the moment the loop is opened; 4096 fb edges in 2.9 s.

### taps: sample 15 stopped on a time step too small in the BIAS microsecond
What failed: CI's taps bench at tt sample 15 (run of 84cf1ab) stopped at 558.127 ns, time step
2.5e-22, "trouble with node xan.xcnt.t0b", with the ring at rest (dco_en rises at 1.02 us); the
search never started.
Cause: the KLU solver of the deck (`.options klu`): the same deck cut at 700 ns on the same header
(seed 15) stopped at the same 558.127 ns with KLU and ran through without it, at about the same
cost a point (build/run/spur/p15, p15_base.sp and p15_noklu.sp of branch h/spur).
Fix: taps.sp runs on ngspice's own sparse solver (`.options rshunt=1e12`, no klu); sample 15 run
again whole by hand through the store (commit 3add7ba, build/run/spur/s15_taps and s15_spur of
branch h/spur): it ran to its end, spacing_error_ps 11.328, start_ns 13.63, 882 s wall on one core.

### spur: a by-hand run stored a failed taps measurement under a key blind to ngspice's set-up (attempt 2 of the key)
What failed: the spur bench run by hand on tt sample 15 (no signoff, no .spiceinit) stored the
measurement as failed in 2 s ("Unknown model type psp103va"); the taps bench then read and failed
the same way, as the store means it to, but a signoff run with the same header and netlist would
have read that failure too.
Cause: the key covered the header, netlist, code and SIGNOFF_* variables, not how ngspice is set up
outside the deck (the kit's OSDI models come from a .spiceinit or signoff's own set-up).
Fix: the key also holds the SPICE_* variables and ~/.spiceinit; the failed entry was removed and
sample 15 run again by hand with HOME at a folder holding the kit's .spiceinit.

### spur: the worst fractional spur misses -35 dBc on tt samples 1 and 2
What failed: spur.worst_dbc -34.12 dBc (sample 1, n = 7) and -33.82 dBc (sample 2, n = 1), both at
3.125 MHz (f_ref/8), m = 23 (build/run/spur/C_spur12, commit ddef489; D_after12 the same).
Cause: the noiseless bang-bang loop's own limit cycle (output time error about 8 ps rms; free tones
at 2.6-4.0 MHz of -35 to -38 dBc with no tap pattern behind them) is pulled onto f_ref/8 by the
tap-error pattern of the fb edges, so the line there is set by the limit cycle's size, not by the
pattern's: a pattern line of 1.2 ps at the fb edges (sample 2, n = 3) gives 9.2 ps at the output,
one of 5.1 ps gives 11.2 ps. With every tap error 0 no fractional offset exceeds -55 dBc; n = 2
and 6 (pattern at 6.25 MHz, away from the limit cycle) stay near -67 dBc.
Fix: none in this bench (it measures what the loop does). Open for the loop: a smaller tracking
step (the register block's reset tracking KP of 4 LSB; the architecture, section 4, says about 2 LSB) shrinks
the limit cycle; the tap spacing row itself misses (11.2 ps on sample 1).
Further runs (commit 7feb24f): divider bench at slow: divider_exact 0, divider_error 0.148 ps, first edge
within 0.681 T (build/run/pointer/div_slow); at fast: 0, 0.090 ps, 0.544 T (build/run/pointer/div_fast).
The fault pointer_old_tap (rewritten to the same slip on the new schematic) applied to a scratch clone
is caught at tt: wrong_periods 9, divider_exact missed (build/run/pointer/fault_div_tt). Loop bench at tt
(extracted dco_core, build/run/pointer/loop_tt): runs through with the select read unchanged: settle_us
0.4, hold_error_ps 14.982, count_errors 0, sign_errors 0, step_hold_ps 17.506, analog_power_mw 7.3028;
model_error_pct 35.34 (pull-in 16.8 %, trajectory 35.3 %), over the 20 % of model_match (not this fix's).

### spur and taps: the taps store broke the kit notes' rule that benches share no results
What failed: the taps store (benches/taps/store.py) let the spur bench read each sample's taps
measurement from the taps bench's run, keyed by a hash of header, netlist and set-up; the kit
notes say benches share no results and write no cache, and the key needed two fixes of its own
(the notes above).
Cause: the spur bench was built to save the taps measurement's 11-20 CPU-minutes a sample.
Fix: the store is removed; the spur bench runs the sample's taps measurement itself in its own
run folder (taps/ under SIGNOFF_DIR) and then the model part. Its 16 samples now cost about
16 x 20 CPU-minutes, so it moves out of CI's signoff run into signoff/spur.toml (`make spur`),
its figures recorded with their run; the row stays on the open list until such a run meets it.

### spur: the tracking gear's gains against the fractional spur (attempts 1 to 3, open)
What failed: spur.worst_dbc misses -35 dBc at the register block's reset gains (tracking KP 4 LSB,
KI 1/8 LSB): -33.84 dBc at 3.125 MHz, n = 7, on tt sample 2's tap errors (0, -7.63, -1.58, 1.72,
5.88, 3.88, 2.19, -1.38 ps, the taps bench's figures of that sample in an earlier release read of
commit 4a7770d, whose folder a machine restart removed), model part alone (`spur.py model`, branch h/spurkp commit a17abe5, run
build/run/spur/K0_base_s2).
Cause: as the note above says, the noiseless bang-bang loop's own limit cycle, pulled onto f_ref/8
by the tap-error pattern of the fb edges: with every tap error 0 no fractional offset exceeds
-55 dBc, but with the pattern the line's size is the limit cycle's, set by the tracking step KP
(6.3 ps of fb a cycle at 4 LSB), not by the pattern's size: at n = 1 samples 6 and 11, with
different tap errors, give the same 11.485 ps (-33.61 dBc; runs R_s6, R_s11 below).
Attempts, each on the same tap errors, the tracking gear's exponents written into GAIN before
enable (development option of branch h/spurkp, not the product's reset):
1. KP 2 LSB, KI 1/16 LSB (K1_kp7ki2_s2): worst -40.42 dBc (n = 1), TE rms 2.9-4.6 ps: met on this
   sample; but the logic bench's false_trip case (the budgeted noise, 2 mV of 1 MHz ripple, 2^16
   reference cycles locked; its own seed; commit f9cd2f6 of h/spurkp, build/run/ft/F1_kp7ki2) loses
   lock once: 125 of 2043 windows failed, lock low in 164 cycles.
2. KP 4 LSB, KI 1/16 LSB (K2_kp8ki2_s2): worst -33.84 dBc (n = 7), as at the reset: the integral
   gain does not set the line; KP does.
3. KP 2 LSB, KI 1/8 LSB (K3_kp7ki3_s2): worst -39.68 dBc (n = 1): met on this sample; false_trip on
   its own seed holds lock with 60 of 2048 windows failed (F3_kp7ki3), but on two more seeds
   (F3_kp7ki3_seed1, _seed2) it loses lock once each (68 and 61 windows failed, lock low in 160 and
   171 cycles); the reset gains on the same three seeds: 0 windows failed, no loss of lock
   (F0_base, F0_base_seed1, F0_base_seed2).
Fix: none kept. A tracking KP of 2 LSB meets the spur on sample 2 but loses lock under the budgeted
noise (the walk of about 2 ps a cycle against 3.1 ps a step, as the logic description says for KP 2
/ KI 1/32): the gain route trades the spur row against lock. Smaller tap errors (tap_spacing is
missed too, up to 17 ps) would weaken the pull but do not set the line's size; breaking the limit
cycle's pull onto f_ref/8 at the reset KP (a dither of the tracking step, say) is not built. The
row stays pending; at the product's gains the worst of the release read's measured samples gives
the figure on the open list. A user may write the tracking KP of 2 LSB into GAIN where the spur
matters more than lock margin (the datasheet says so).

### taps: samples 5 and 10 stopped on a time step too small in the BIAS microsecond (fixed by the operating-point start)
What failed: in the release read (signoff run --release on a clean clone of 4a7770d) the
taps bench stopped at tt sample 5 at 425.804 ns ("trouble with node xan.xcnt.clear_b") and sample 10
at 856.286 ns ("xan.xcnt.t0b"), time step 2.5e-22, the ring at rest before dco_en; both rows
tap_spacing and tap_start then have no value on those samples. Sample 15, which stopped the same
way with KLU, ran through.
Cause: not settled. Both nodes are in cycle_counter (its input inverter on t0 and the clear line),
static while the ring is at rest; the step collapse moves from sample to sample with the
integration method, so it is numerical, at a node whose devices carry the sample's mismatch.
Attempts (sample 5's deck cut at 500 ns, the same header and seed, by hand: build/run/ts5 of the
work tree h/spurkp): 1 (earlier) ngspice's own sparse solver in place of KLU (sample 15 fixed);
2 Gear integration: sample 5's cut deck ran through 500 ns at about the same cost (B_gear), but the
whole bench on Gear (commit 07cfbbc, `signoff sim ... taps --samples 16`) stopped tt
sample 2 at 494.256 ns on xan.xcnt.t0b, which trapezoidal integration runs; the run was stopped
there and the change reverted; 3 reltol 1e-4: sample 5's cut deck ran through 500 ns (C_reltol)
at about 1.35 times the cost, the whole bench not run (16 samples at 1.35 times is beyond the
bench's minutes under CI's load). The bench stays on trapezoidal integration; the two samples
stay without a value and both rows on the open list.
What removed them (the design review, R29): the bench no longer simulates that microsecond. It
starts from an operating point with the bias and the DAC's reference and filters settled and the
ring at rest (dco_en low), and the ring is started by dco_en (the taps bench's notes below); no
time point falls in a state where the ring's rail sits at 0 V with the taps at mid-rail for
microseconds. Samples 5 and 10 give values in the new bench (build/run/taps/t16, commit 9484b7a).


### taps bench: the analog top's operating point failed at rshunt 1 Tohm (the operating-point start)
What failed: the first deck that starts from an operating point (supply at VDD, bias and DAC on,
dco_en low, divider in reset) stopped there on tt sample 1: dynamic and true gmin stepping, source
stepping and the transient operating point all failed ("Timestep too small; initial timepoint:
trouble with node band2"), so the run gave nothing.
Cause: nodes with no DC path but rshunt at 1 Tohm: the off band loads' switch nodes in dco_core
(the design review, R22) among them. A .nodeset of every node from a converged operating point did
not help at 1 Tohm (the same failure).
Fix: rshunt 100 Mohm on every node, the loop bench's value for the same analog top (10 nA at 1 V
against a ring current of about 1 mA): dynamic gmin stepping converges in about 35 CPU-seconds.
Runs: build/run/taps/op1 (signoff sim, commit c56f8a5), build/run/taps/opx (a8, a12, r4, by hand).

### taps bench: the nominal 600 MHz code was the schematic core's
What failed: the first search started at band 12, fine 2695, and read 541 and 535 MHz on tt samples
1 and 2 (build/run/taps/op1); the search spent its reads moving a band.
Cause: that code was the dco bench's on the schematic core (commit 82fffed); the extracted core runs
at about 0.87 of it, and at tt 600 MHz lies in band 15 (536 to 637 MHz, the model bench's ring decks,
build/run/base/model_tt).
Fix: the nominal code from the extracted core, band 15, centred on the reads of tt samples 1 and 2.

### taps bench: after a start from rest the ring drifts 2 % in 60 ns, so reads after code steps did not settle
What failed: a search by reads 24 ns apart (the bench's earlier slot search, then a separate search
run before a measure run) chased its own reads: on tt sample 1, 623.6, 594.2 and 594.5 MHz at fine
2583, 1618 and 1812 (a +194 LSB step moved the read by 0.28 MHz), and the measure run started fresh
at 1812 then ran at 601.2 MHz, 1.1 % off the search's last read (build/run/taps/op2). A search that
also released the divider at its end took three reads and 14 CPU-minutes to reach 107 ns, before
its window, on tt sample 1 (build/run/taps/op3, stopped there).
Cause: after dco_en the rail rings (the ring at 642 MHz 17 ns after dco_en, settled by about 25
ns) and the ring then drifts down, fast at first: at one code 614 MHz 24-33 ns after dco_en and
600.7 MHz over 54-72 ns, still falling about 0.2 MHz a ns (op2, tt sample 1). A read after a code
step sees the drift on top of the step. The drift is the off band loads' plates charging (the
design review, R22), which the next repair of the DCO removes.
Fix: one read at a fixed time, 22-32 ns after dco_en, forecast to the window by that measured
drift (-2.2 %), one code step at the read's end, the divider released before the read, the window
about the first fb rise (50-70 ns after dco_en); where the window still runs more than 1 % off
600 MHz the run is made once more from the operating point with the code moved by the window's own
error. tt samples 1 and 2 then ran at 601.1 and 600.0 MHz in one run each (build/run/taps/op5).
While the drift lasts, the window sees the ring slowing by about 0.5 % over its 18 ns: two windows
of one sample (op4, about fb's second rise just after a code step, against op5) differ by up to
1.8 ps a tap, 1.3 ps in spacing_error_ps (sample 1: 10.05 against 11.32 ps).

### taps bench: a time grid that follows the search (attempt, not kept)
What failed: to place the window's breakpoints after a search of unknown length, a PWL or PULSE
grid source altered in a pause made no breakpoints (a test deck by hand); an XSPICE square
oscillator switched on by an altered control source did make them, but held the step at about
12.5 ps over the whole run, not only in the window: 7827 time points to 107 ns (op3).
Cause: the square model takes part in the step control while it runs at 1 Hz as well.
Fix: a fixed schedule (one read, the window about the first fb rise), so the window's place is
known when the deck is written and its grid is a PWL again.

### taps bench: edges at the window's start timed against the coarse run-up
What failed: tap 7's first edge in a window read 28 ps later in its cycle than its next two
(tap_edge_spread_ps 28.2, op2 sample 1), which moved tap 7's mean error by several ps.
Cause: the edge lay 0.12 ns into the window; the cubic through the two time points either side of
its crossing, and the ring crossing that brackets it, took points of the run-up (64 ps steps).
Fix: crossings are timed from 0.1 ns after the window's start (WIN_GUARD) and each tap's edge must
have ring crossings from the window on both sides; the window is set so that each tap has one.

### taps bench: the window's grid against its CPU
What failed: at about 90 CPU-ms a time point for the whole analog top while the ring runs (1900
PSP devices; 40 ns from a start at 64 ps steps took 86 CPU-seconds with its operating point, quiet
machine), the bench's 5 CPU-minute aim a sample does not hold: 295-318 CPU-seconds of ngspice and
69 of the model on tt samples 1 and 2 (op5).
Cause: the window's 200 points a cycle (a breakpoint every 33 ps) are about 70 % of the time points.
A 50 ps grid saved 16 % of the CPU but moved spacing_error_ps by 0.63 ps (10.68 against 10.05 ps
on tt sample 1: build/run/taps/exp/s1g50 against op4); a 200 ps largest step before the window
ran the ring 3.3 % fast and saved no CPU (more Newton iterations a point; opx g2 against g0).
Fix: none kept beyond the window's length (11 periods about the first fb rise, 13.9 before); the
33 ps grid stays; the miss is on the open list (taps_cpu).

### supply bench: the first deck hung in its operating point at band 15, fine 1024
What failed: the supply bench's tuning deck (band 15 and fine 1024 held from the start) failed
dynamic gmin, true gmin and source stepping and ran on until signoff's time-out (10 minutes) with
no period read.
Cause: as for the noise budget's ISF deck above: the crossed ring's balance point and the DAC at
band 15 do not converge together from the operating point at that code.
Fix: the operating point at band 0, where the model bench's ring decks take theirs, and band 15
switched on at 0.2 ns; the deck then runs in 65-98 CPU-seconds.
Run: supply bench at tt (build/run/supply/s0_tt, the work tree on commit c56f8a5).

### supply bench: the start in the tracking gear never locked
What failed: the model started in the tracking gear at a preset band and code (CTRL ovr and
start_track, MAN band 15 and the 600 MHz code; doc/logic.md, Registers) never locked at tt: three
failed acquisitions, then FAIL with the DCO parked, so the supply run's record was the parked
ring's time error.
Cause: the divider's release puts fb's first edge up to a DCO period plus fb's delay off the
reference (548 ps in that run); the tracking gear (KP 4 LSB, about 6 ps of fb a cycle) pulls that
in over about a hundred cycles of one sign, past the tracking run limit (20), so each lock window
fails, and three failures are a failed acquisition.
Fix: ovr alone (CTRL enable and ovr): ACQUIRE from MAN's band and code, then SHIFT and TRACK, as the
product runs after its frequency step; locked at 4.08 us at tt, slow and fast.
Run: hand runs of the model bench's jitter case on the logic bench's tt parameter file
(build/run/supply/probe_tt, the work tree on commit c56f8a5), then the supply bench at tt, slow and
fast (build/run/supply/s3, commit 908d98c).

### supply bench: the record's length (design note)
What was weighed: the model bench's supply run recorded 2^16 reference cycles (about 100
CPU-seconds, 65 with no noise), more than the supply bench's 4 CPU-minutes hold beside its decks.
The bench records 2^14 cycles with noise and 2^12 with none. The same bench with 2^16 cycles for
both (SUPPLY_BENCH_CYCLES=65536; commit 666fb61, build/run/supply/long_tt) at tt: jitter_pp_ps
3.627 ps over the whole record against 3.413 ps over its first 2^14 cycles (the bench's own record,
the same seed), 3.995 / 3.915 / 4.178 ps over its other three quarters, 4.074 ps over its first 2^13;
noiseless 11.305 ps over 2^16 against 11.289 ps over 2^12 (a limit cycle locked to the tone). So
2^14 cycles stay within 0.6 ps of the whole record, and 2^12 with no noise within 0.02 ps; the
model runs take 23-28 CPU-seconds a corner instead of 173 (build/run/supply/s4, commit 666fb61).
Also seen: the static pushing read by the push decks (the model bench's method, at the default
tolerances) moved from 0.0180 to 0.0135 %/% at tt between two runs whose tuning deck's time step
differed (27.5 and 33 ps), which moved the push decks' code by 2 LSB and their starting rail by
0.1 mV (build/run/supply/s3/spec/supply/tt, commit 908d98c, against long_tt), the tone pushing from
0.0180 to 0.0148 %/% and jitter_pp_ps from 4.79 to 3.41 ps: the ring's own pushing is a few
thousandths of a %/% under the DAC's share, at the decks' resolution; the row's limit is 65 ps.

### taps bench: tt sample 8 lost its last hop's bracket in the window
What failed: in the bench's first run on all 16 samples (signoff sim, build/run/taps/t16, commit
9484b7a) sample 8 gave no value: "a tap was not passed in the window (edges a tap: [1, 1, 1, 1, 1, 1,
0, 3])", so tap_spacing, tap_start and spur had 15 values.
Cause: its first fb rise came 0.54 periods after the nominal (the read had moved the code by +708
LSB, the largest step of the 16), and its seventh hop's mux edge, 9.75 periods after the rise,
fell 6 ps after a crossing of p0 - p4, so the next crossing, needed to place it in its cycle, lay
0.03 ns past the window's end. The other samples' rises spread from -0.67 to +0.35 periods.
Fix: the window's slack 0.8 periods either way and 1.1 periods after the seventh hop (commit
eba1db4, 11.6 periods in all); sample 8 by hand on its own header and netlist from that run
(build/run/taps/exp/s8): spacing_error_ps 11.38, start_ns 13.71, spur_worst_dbc -38.84 dBc.

### CI: 122 minutes on a clean clone of commit 3ed1f00, the loop bench starting late and slowed
What failed: `.ci/run` with HOME unset on a clean clone of commit 3ed1f00 (../shared beside it) took
122 min 9 s (exit 0, SIGNOFF OPEN, faults 3 of 3), over the 120-minute limit and the 80 minutes
aimed at: the rows 5486 s, the faults 1633 s.
Cause: signoff starts the runs eight at a time in the order of the locked rows (bench_order on the
open list): the dco bench's three corners and the first taps samples first, then divider and
outbuf; the loop bench's corners started at 35-39 minutes and took 52-57 minutes of wall (27-31
CPU-minutes alone), since the dco bench ran three ngspice processes a corner and the divider bench
four, 14 to 21 processes on 8 cores in the first 55 minutes (load average 14); the taps samples
took 9-13 minutes of wall each against 6 alone. In the faults, signoff ran each fault's corners two
at a time, so the pointer fault's divider bench took two rounds of 13-14 minutes.
Fix: the dco bench one process a corner, the divider bench two (its top deck, 7.5-8.6 CPU-minutes,
sets its wall time alone), the two configurations of `make check` side by side (the drawn core's
four minutes no longer before mudlark's run): commit 40532ed. Timeline from the run folders'
times (build/signoff/mudlark/spec/*/*, that clone).

### CI: 123 minutes on a clean clone of commit 40532ed, the dco bench's fast corner timed out
What failed: `.ci/run` with HOME unset on a clean clone of commit 40532ed took 122 min 48 s and
exited 2: the dco bench at fast had not finished after its 60 minutes (band_floor, band_ceiling,
band_overlap, dco_start and dac_monotonic gave no value there: SIGNOFF FAIL); the rows 5824 s, the
faults 1534 s (3 of 3 caught).
Cause: the schedule's fix was only half one. The dco bench's corners ran their decks one at a
time, 49, 55 and over 60 minutes of wall, but in minutes 34 to 55 the loop bench's three corners,
the divider bench's two processes a corner and the dco bench's three made 12 to 15 ngspice
processes on 8 cores, so every run was slowed (the loop's step run 38.6-43.6 CPU-minutes against
21.8 alone); the loop corners started at 34-44 minutes and took 53-59 minutes. In the faults the
pointer fault's divider bench took two rounds of corners, 12.8 minutes each, its top deck 12-13
CPU-minutes. Eight copies of one pushing deck at once on a quiet machine each took 1.28 times its
time alone (134.9-161.7 s against 113.3 s): the cores are real, the slowdown was the
oversubscription.
Fix: `benches/jobs.py` runs the dco and divider benches' decks, a further one only while a core
is idle (the runnable count of /proc/loadavg), so no bench oversubscribes the cores in the rows
and the fault runs take the cores left idle after them; the divider's top deck runs as four
decks of two dividers and the mid deck as two (same slots, same figures within 0.01 ps: the row
figures at tt unchanged, build/run/divider/p1), so its wall time follows the pd deck (5.7 minutes
at tt with the eight decks at once against about 9 before).
The dco bench, whose three corners are the first runs signoff starts, took 43.3 CPU-minutes at tt
(build/run/dco/j1, the decks eight at once), not the 17-22 its configuration comment held: the nine
static-pushing decks at reltol 1e-4 about 17 of it and the two start decks (270 ns each, the ring
running from 14-24 ns) about 11. Its start decks now run to 100 ns first and again to 270 ns only
when fewer than 16 periods in order follow the start (row figures unchanged at slow and fast,
build/run/dco/j2_*: 23.50 and 15.14 ns, 17 and 22 periods in a first run to 90 ns), and the 400 and 500 MHz
pushing decks run at slow only, where row pushing_slow judges them (the 600 MHz deck, its code-step
response and its tone stay at every corner, and the supply bench reads the supply path at 600 MHz
at every corner): 31.9 / 36.4 CPU-minutes at fast / slow, run side by side.

### CI: the taps bench broken by the dco bench's start criterion returning three values
What failed: `.ci/run` on a clean clone of commit 00c911b (109 min 0 s, exit 2): every taps sample
stopped after its ngspice run with "TypeError: can't multiply sequence by non-int of type
'float'", so tap_spacing, tap_start and spur gave no value (SIGNOFF FAIL); the rest as before, the
rows 5568 s, the faults 957 s (3 of 3 caught).
Cause: dcobench.start_time, which the taps bench also calls for tap_start, was changed to return
(start, periods in order, end of run) for the dco bench's shorter start decks; the taps bench's
call was not changed with it (the dco bench's runs at fast and slow, which passed, do not run the
taps bench).
Fix: the taps bench takes the start from the tuple (its criterion unchanged: sample 1 of that run
reads 13.397 ns from its own start.dat, as in CI of commit 40532ed). Every caller of a changed
function is now searched for before a commit.
Also seen in that run: the loop bench's corners started at 28-31 minutes (the dco bench's corners
took 27-31 minutes one deck at a time) and took 62-64 minutes, the step run on transistors about
45 minutes of wall against 22 CPU-minutes alone; so the rows' 93 minutes follow the loop bench, and
the faults' 16 minutes follow the pointer fault's two rounds of the divider bench.

### CI: still over 80 minutes; a run cut off; the pointer fault and the loop's settling run moved off the rows' tail
What failed: `.ci/run` on a clean clone of commit e00257c was cut off by the machine's restart
about 40 minutes in (no result; its loop corners had started at 35-37 minutes, later than in CI of
commit 00c911b, since the taps samples now run whole). CI of commit 00c911b spent 16 minutes on
the faults after the rows, most of it the pointer fault's divider bench at three corners, two at a
time, and the loop bench's settling run (3.5 CPU-minutes at tt) ran after its step run at the end
of the rows, when the loop's corners are the only runs left.
Cause: the pointer slip needs only one divider that passes every tap to be caught, not the whole
bench at three corners; the settling run needs only the step run's pre-run part (its reads and its
rehearsed fb edge).
Fix: the pointer fault runs the divider's short test (`benches/divider/short.sh`: the bench's
first top part alone at tt, slots (16,0) then (16,7), and (16,1); 112-118 s; 2 wrong periods on a
patched copy, none on the design; `make check` runs it on the design beside the signoff runs). The
loop bench starts the settling run once the step run has placed its reference, reading the
rehearsed fb edge from the part written there, checks it against the whole run's (or runs the
settling run again after it), and takes each run's CPU from its own wait4: at tt the figures are
the same to the last digit, 35.5 minutes of wall against 37.2 (`make loop`, build/loop/tt, commit
b52907b against e00257c). CI of commit e6ad2ba: 59 min 29 s (the rows 3313 s, the faults
247 s; the loop's corners from 20-21 to 51-55 minutes, four earlier runs of it cut off by the
machine's restarts), under 80 and over the specification's aim of 30; what
remains is the loop bench's and the taps bench's own time (`ci_time` on `signoff/pending`).

### power_down: the disabled analog top drew 199 uA at tt once tap_buf had its enable
What failed: with tap_buf's enable the eight buffers drew nothing with `dco_en` low, yet the
operating point of the disabled analog top still drew 199 uA at tt (operating points of the
disabled top run by hand, their folders not kept; the loop bench's disabled run now makes them).
Cause: three blocks held static currents once the ring had stopped: mod_counter's reset device
fought the stage-3 pull-up of mcr (mcr sat at 0.43 V, 158 uA through the divider at tt); the
divider's dynamic TSPC nodes floated with no clock (144 uA at fast); the BBPD's VDD/2 divider drew
30 uA with no enable.
Fix: MRS (3.2u PMOS) in series with mcr's stage-3 pull-up, off during reset; the divider on a
switched supply (200u header off with `dco_en` low, 15 pF of decap, fb clamped low); a header on
the BBPD's divider and its en on `dco_en` (taken out again: the note on the BBPD's threshold below).

### power_down: the disabled operating point depended on where it started
What failed: the operating point at node leaks of 1e12 ohm did not converge at tt and slow; at
1e8 ohm the leaks' own current added 5-18 uA to the figure; and the instrumented copy of the top
(an ammeter in each block's supply) landed on the BBPD output latch's balanced point, 58.8 uA at
fast, against the plain top's 0.1 uA.
Cause: a latch with both nodes free has a balanced solution that the solver may find first; a
0.15u reset device lost to the latch's 1.12u pull-up and left an 80 uA fight.
Fix: the loop bench takes the OP at 1e8 ohm as the first guess of the two at 1e12 ohm (the top
alone gives the figure, the instrumented copy the shares, which must agree within 2 %). MQR (1u)
then set the latch to one state while disabled; it moved the BBPD's threshold and was taken out
(note below), and the instrumented copy now starts from the plain top's own solution instead.

### loop bench: the preset code hunted through eight reads at tt
What failed: `make loop CORNER=tt` on the analog top with the enables (the circuits and benches of
commit e509522) stopped in the step run's pre-run part: "the preset code did not settle in 8
reads" (codes 2288, 2291, 2290, 2289, 2288, 2287, 2288, 2287, after 1204 s of the run).
Cause: the pre-run's frequency reads scatter by 20-40 kHz from one window to the next (the same in
CI's run of commit e6ad2ba, 13 ns blocks of t0's periods), about 1 LSB of the band run's gain
(26.9 kHz), while a code is taken at 0.75 LSB; the enables moved the reads by 8-22 kHz, and the
search, which had settled on its third code in that CI run, went back and forth between neighbours.
At 0.75 LSB the open-loop drift check (12.5 ps over the ten cycles) already stands at its edge,
so the tolerance was not widened.
Fix: a code asked for a second time is judged on all reads after the first, each moved to the
code in use by the gain and weighted by its length; the preset frequency (the open-loop drift
check, the settling run's and the model's DCO) is that pooled figure. Runs that settle without a
repeat are unchanged. `make loop` at tt, slow and fast on the change before its commit ab1b962
(build/loop/<corner>; there the settling run's DCO still took the last read, as before):
tt pooled at code 2289 (+0.06 LSB), fast at 2173 (+0.59 LSB), slow settled without a repeat
(2492, +0.45 LSB); every loop row met as before but loop_sign (1 / 1 / 1) and model_match
(58.65 / 62.56 / 55.40 %); power_down 0.273 / 3.979 / 0.101 uA at tt / slow / fast; loop_hold at
slow 22.13 ps against 15.41 in CI of commit e6ad2ba (the BBPD's threshold there -2.94 against
-3.75 ps, the divider's fb 8 ps later on its switched supply), still under 25.

### bbpd: the enable's header and latch preset moved the decision threshold by 2-9 ps
What failed: CI's run of commit 259f3c9 (54 min 17 s, exit 2) stopped the divider bench at slow:
"the bbpd threshold is not bracketed once by the offset copies (-8 to +8 ps)"; at tt and fast its
bbpd_offset read 5.20 and 3.01 ps against -0.80 and -0.91 in CI of commit e6ad2ba (row
bbpd_offset, within 2 ps).
Cause: both parts of the BBPD's enable moved it. The divider bench's pd deck run by hand from that
run's decks (the offset copies' 2 ps grid, folders not kept): MQR (the 1u latch preset on qlb)
taken out, tt +1.2, slow +2.99, fast -0.99 ps; the header MH taken out as well, tt -0.8, slow
+0.99 ps, as in CI of commit e6ad2ba; MQR with a matched dummy on ql, no change from 259f3c9
(so not the latch's capacitance alone). The header's 2-4 mV under VDD/2 on the reference is about
2 ps here, so the reference must sit at VDD/2 itself.
Fix: the BBPD is back to the cell of commit e6ad2ba (no en pin); its VDD/2 reference, about 29 uA,
stays on with `dco_en` low and row power_down names its share (the loop bench prints it); the
disabled run's instrumented copy starts from the top's own solution, where the latch sits in a
stable state. A switched reference that keeps VDD/2 (matched switches at both ends of the
divider) is not built.

### dco_core: the ring's frequency drifted 611 ppm in a microsecond at one code (review R22)
What failed: the dco bench's drift deck (the 600 MHz code at slow, band 15 with every load off, the
core with its taps' load on an ideal current, so a steady rail: vring within 3 uV; two reads of 32
periods from 0.4 and 1.4 us) read the ring 611.5 ppm faster at the second read on the core before
the keepers (the extraction of commit b79f9f7, the deck of commit 16b099d at the current of the
keepers' core, build/run/keeper/drift04_before_slow).
Cause: an off load's switch node had no DC path; its plate's charge walked for microseconds after
a start, and the off load's capacitance with it.
Fix: a keeper MK_j[k] on every switch node (thick-oxide PMOS 0.15/2, gate on the load's switch
line, source and n-well on vring: 0.85-1.53 MOhm, 6-22 times T/C at 600 MHz), drawn under its
load's plate (dco_core SIGNOFF PASS, commit 8b2feea, build/run/keeper/signoff_8b2feea). After it,
the same deck on the keepers' core: 3.76 ppm (build/run/keeper/drift04_after_slow); the bench's
form of commit 8b2feea with the eight tap buffers, 7.5 ppm (build/run/keeper/dco_slow), and with
its start at reltol 1e-3 (commit b8c9261), 7.5 ppm (build/run/keeper/w2test): a few ppm, the
size of the reads' numerical floor. A switch node settles from the operating point's vring to its
running mean within 1 mV by 0.4 us (one load alone: 0.700 V at 50 ns, 0.583 at 0.2 us, 0.5733 at
0.4 us, then flat to 2.9 us; tests/cases/keeper_plate.sp, run of commit 16b099d in
build/run/keeper/plate; slower than R C since the keeper saturates while the plate is below
vring), so the bench's reads start at 0.4 us. Every corner in CI (README).

### dco bench: the range decks' operating point fell to a transient operating point with the keepers
What failed: on the keepers' core the operating point with the taps' initial condition fails
gmin stepping and falls to source stepping in range_f2048 at ss / 1.14 V / -40 C with worst-case
passives and range_f0 at ss / 1.14 V / 125 C with best-case passives (their .retry files in
build/run/cross/ss_cold and ss_bcs, commit 8b2feea); without the fallback ngspice went on from
there to a transient operating point, 18 CPU-minutes and not done (range_f4095 at tt in an
earlier run, lost with its machine).
Cause: not analysed; the keepers add 120 thick-oxide devices whose nodes the initial condition
leaves free.
Fix: the range decks get the pushing decks' current-kick copy (benches/dco/rundeck.py runs it
where source stepping starts), their windows 15 ns later; both decks above read so.

### dco bench: the pushing windows at slow unsettled on the keepers' core
What failed: with the windows from 5 ns after the start, the 600 MHz code's two windows at slow
differ by 0.0138 %/% (push_600_settle_diff) against the bench's 0.01 (0.0024 before the keepers,
CI of commit 62fee99), so the bench stops (the three decks of commit 8b2feea cut to 5 ns,
build/run/keeper/trun5).
Cause: the operating point puts each off load's switch node at vring; running, it settles to
its rectified mean through its keeper in 11-39 ns, inside the windows that started at 5 ns; the
600 MHz code at slow is in band 15, all fifteen loads off.
Fix: the pushing windows and the range decks' first window start at 100 ns: 0.0030 %/% there
(build/run/keeper/dco_slow, commit 8b2feea).

### DCO crossings: the top of the range misses 600 MHz cold with worst-case passives
What failed: the dco bench at the crossings (signoff/crossings.toml, by hand, commit 8b2feea, the
datasheet's crossings table): band 15 at fine 4095 513.00 MHz at ss / 1.14 V / -40 C and 524.38
MHz at ff / 1.26 V / -40 C, both with wcs passives (build/run/cross/ss_cold and ff_wcs), against
band_ceiling's 600. At ss_cold the bias's operating point also failed in start_hi, the DAC deck
and three pushing decks, with the taps' initial condition and with the current kick. At 1.14 V
with bcs passives the pushing is over the row's 0.1 %/%: 0.306 at ss, 125 C and 0.106 at ff,
125 C, where the DAC's DNL is also -2.18 LSB (build/run/cross/ss_bcs and ff_hot_low).
Cause: the DAC's current follows bias_gen's constant-gm reference, 1/(mu R^2); cold raises mu,
wcs raises R; the three corners pair slow with hot and fast with bcs, so they never met it. The
pushing and DNL at the low supply are not analysed.
Fix: not made here; the finds dco_range_cold_wcs and dco_crossing_reads went on signoff/pending.
The range was mended later (commit 0224d5d; "DCO range: band 15 missed 600 MHz in the cold at
typical silicon", below): the cause named here, the reference, was the smaller part.

### dco bench: more than an hour at slow one deck at a time with the keepers
What failed: with the windows 100 ns after the start (above) and the drift deck, the slow corner's
dco bench came to about 20 CPU-minutes of first wave, the drift deck with the eight tap buffers
(15 minutes of wall on a loaded machine, build/run/keeper/dco_slow, commit 8b2feea) and nine
pushing decks of about 4.4 CPU-minutes each (85 CPU-seconds for 40 ns, build/run/keeper/rt: r4):
about 75 CPU-minutes, which signoff's eight runs at once leave to one deck at a time. A CI run of
this design (lost with its machine before it landed) ended after the bench's 60 minutes.
Cause: the pushing decks' start grew from 5 to 100 ns and ran, as their windows, at reltol 1e-4;
the tap buffers' full-swing edges set the drift deck's time step.
Fix: the drift deck runs the core with its taps' load (21.6 fF a ring node, the same period as the
buffers at slow): 124 against 281 CPU-seconds for 150 ns (build/run/keeper/drcost); the pushing
and drift decks run their start at reltol 1e-3 and from 5 ns before the first window at 1e-4
(2.7 times faster before it: 32 against 85 CPU-seconds for 40 ns, build/run/keeper/rt), so a
pushing deck takes 2.0-4.1 CPU-minutes and the drift deck 12 (build/run/keeper/w2test, commit
b8c9261); the dco bench's minutes 90.

### tap_spacing: the per-tap sizing (R23) on branch h/pertap, not merged
What failed: on branch h/pertap (its failure notes give each step) the selector lost its receiver
stage (each slice's data pair on its own tap at L 0.2 um, one shared inverter after the common
node) and tap_buf's timed path went to L 0.16-0.5 um with W raised, the tap dummies as real
inverters: tap_spacing 4.15-11.51 ps over the 16 tt samples, five over 8 ps (build/run/pertap/t16
of commit 86a2685; ten over before), and a second selector sizing 5.58-9.83 ps on samples 1-6
(build/run/pertap/t6v2, commit 4388bfe). On the same cells the divider bench at tt read
divider_error 4.517 ps against the row's 2 (build/run/pertap/div_tt, commit 108806b; 0.2 ps on
main), and band_ceiling at slow fell to 608.20 MHz (build/run/pertap/dco_slow, commit 4388bfe).
Cause: per-tap sigma ring 2.05 ps, tap_buf 1.60, selector 1.00 against the plan's 0.8 each: the
ring, at L 0.13 um in the drawn core, alone gives 2.5-6.7 ps of spacing error on these samples;
tap_buf's pair is bounded by the gate charge the ring can carry (at 6u/0.18u the ring ran 6 %
slower). divider_error is read on the branch as the divider deck's time step on its smooth ideal
taps, which the removed receivers had sharpened (integer-mode periods off by 1.5-2.7 ps too); not
shown.
Fix: not merged, since a met row (divider_error) would be lost with it. Next: the divider decks'
time step held fine about each judged edge, then the branch's rows again; the ring's devices past
L 0.13 um need dco_core drawn again.


### CI: `make check` ran the crossings' configuration too
What failed: a CI run of commit a0d8eb6 started `signoff run signoff/crossings.toml` beside the
two configurations of the test (its log's first lines; the run was ended there, 10 minutes in).
Cause: the check runs every configuration in signoff/ but the locked limits' copies, and the
crossings' configuration (mudlark's with four corners more, run by hand once) is one.
Fix: the Makefile leaves signoff/crossings.toml out of the check.

### supply bench: 600 MHz above band 15's top tuning point at slow with the keepers
What failed: in CI of commit ef43677 the supply bench at slow stopped: "600 MHz lies outside band
15's fine 1024-3584 (541.59-599.95 MHz)", so supply_jitter had no value at slow and the dco_dac
fault could not be judged (SIGNOFF FAIL; CI's build/signoff/mudlark/spec/supply/slow).
Cause: the keepers' junctions on the off loads' switch nodes slow band 15 at slow by about 3.5 %
(band_ceiling 630.79 MHz in CI of commit 0fdcb52, 608.75 in CI of commit ef43677), so 600 MHz moved
above the bench's top tuning point 3584, though still inside the frequency step's guard band
[256, 3839] that the bench's point stood for.
Fix: the top tuning point at the guard band's top, 3839 (commit c92c763): at slow f(3839) 606.39
MHz, the model's 600 MHz code 3662, supply_jitter 2.53 ps pp; at tt 3.89 and at fast 4.02 ps pp
(4.66 and 4.62 with the old points in CI of commit ef43677); hand runs build/run/keeper/supply_slow,
supply_tt and supply_fast. The margin
under the guard band's top at slow is 177 LSB; the DCO is not re-centred (signoff/pending).

### dco_dac: the DAC's current settles for tens of microseconds after fast opens, and the loop loses lock after its first lock
What failed: once the model's dco_dac carries what the dac deck shows after `fast` opens (the
deck recording 30 us, model/fit.py fitting step + settle (1 - exp(-t/tau))), the model bench's
lock cases lock first at 7.4-8.6 us and then, in the tracking gear, 6 of 14 at tt, 11 at slow
and all 14 at fast lose lock once and lock for good only at up to 21.04 / 25.32 / 22.84 us at tt
/ slow / fast (settle -0.352 / -0.475 / -0.591 % with tau 17.0 / 20.1 / 13.9 us; the model bench
of commit db7973f, build/run/settle/m3_*). Before, the model applied the step read 0.35 us after
the opening (0.001-0.006 %) and never drifted.
Cause: the gate tunnelling current of the thin-oxide PMOS on dco_dac's filtered lines (MB and
ML on vbf, 1.65 nA at fast for MB alone; the fine cells on vff, 0.69 nA), and at slow the
junction leakage of the fast switch's PMOS half (70 % of vbf's drop at 125 C), drops across R1
and R2 once `fast` opens and settles with their R C (14-20 us): at the tracking gear's start,
about 5 us after the opening, the current still falls about 0.03 %/us at fast, against the
0.0125 %/us that the tracking integrator (KI 1/8 LSB a cycle) follows. At fast, code 2048, the
base line's drop is 0.45 % of the current and the fine line's 0.12 % (operating points with
each resistor shorted in turn, build/run/settle/cand).
What the loop tolerates (the model's 14 lock cases on the fitted parameters of the same bench at
slow and fast, build/run/settle/m1_slow and m1_fast, with the settle scaled; build/run/settle/req): at fast x0.5 loses one case, x0.4 and
x0.35 lose none (worst 8.12 and 8.32 us); at slow x0.5 loses none. And its noise margin is
small: the model's flicker term x2 holds, x3 already fails lock time at both corners.
Attempt 1 (branch h/settle1, commit e73cf55, not kept): R1 and R2 cut nine and seven times
(tau 2-3 us) and the dump regulation's MA2 moved to iref2's line at MA's unit. The settling
was gone (-0.049 / -0.032 / -0.088 % at tt / slow / fast), but with the filters' corners near
75 kHz the bias and DAC frequency noise from 100 kHz to 1 MHz rose from 13-17 to 45-52 kHz rms,
and the model's loop slipped under noise at every corner (lock_us 30 / 25.32 / 29.56 us, the
jitter runs slipping; build/run/settle/m2_*).
Attempt 2 (scratch netlist by hand, build/run/settle/cand, c4): C1 and C2 three times (177
and 66 pF of MIM) with R1 and R2 a third and the second reference stage at three times its
current: vbf's drop a third (0.113 / 0.228 / 0.150 mV at tt / slow / fast), the noise a little
lower (4.08 ps in the loop at tt), but the DAC's ready time at slow 1.61 us against the
sequencer's 1 us (0.98 us now), and the second stage draws 0.96 mA more.
Finds kept for the next attempt (the same scratch decks): a code step with the filters open
kicks vff because the dump node doff sits 18-47 mV above xb (the off and on cells' drains
differ), 0.36 mV for 2048 to 3430 at slow (the current 0.11 % high, relaxing with R2 C2); MA2 on
iref2's line at MA's unit puts doff within 5 mV of xb and the kick at 0.016 %. MB, ML and M1B
at 1u/0.5u (the same W/L) cut their gate leakage 2.7-2.9 times at +15 % of the bias and DAC
noise at 100 kHz (flicker); the fast switch's PMOS half at 4u (dummy 2u) with the NMOS half at
32u (dummy 16u) cuts vbf's drop at slow 3.7 times and brings the ready time at slow to 0.89 us.
Attempt 3 (the netlist by hand in a copy of the tree, build/run/settle/m4_*, the cells of the
fix below with R2 at 600u): MB, ML and M1B at 1u/0.5u, ML on its own line, the NMOS-heavy fast
switch and R2 halved: settle -0.127 / -0.165 / -0.236 % (tau 13.8 / 17.2 / 11.0 us); lock
time met at tt and slow (8.52 and 8.56 us), but at fast one case of 14 (int_16) lost lock once
(lock_us 19.92 us).
Fix (commit 7318630): as attempt 3 with R2 at 300u (160 kOhm, the fine line's tau near 5 us)
and MA2 on iref2's line at MA's unit. Settle -0.109 / -0.153 / -0.200 % with tau 13.4 / 18.6 /
10.7 us at tt / slow / fast; every lock case locks for good at its first lock: lock_us 8.52 /
8.48 / 8.08 us, no loss of lock; jitter_frac 8.65 ps and jitter_int 8.51 ps at tt (the model
bench on these cells, build/run/settle/m5_*, without the 10 fF wire load of vbl). The cost:
the bias and DAC frequency noise from 100 kHz to 1 MHz 23.1 kHz rms at tt against 16.0 (MB's
flicker, R2's own noise), the noise budget's bias and DAC line 5.03 / 4.15 / 5.19 ps in the loop
at tt / slow / fast against 4.32 / 3.67 / 4.44 (build/run/settle/m3_*, the cells before). The margins
are thin on both sides: at fast 0.236 % of settle lost a case (attempt 3) and the loop's noise
tolerance is about twice the present flicker term (`dac_fast_settle` on signoff/pending).

### logic bench: r7_high_slow could not lock once its parameters came from the present cells
What failed: with tests/cases/logic_params_tt.txt written again from the model bench at tt (the
model's new keys for dco_dac's settling; build/run/settle/m7_tt, commit 7318630), the case
r7_high_slow missed (three checks: (23, 7) not locked by en + 20 us, cal_fail; build/run/settle/l8).
Cause: the case slows the tuning by a constant, the dco bench's band ceiling at slow over tt's,
kept from the schematic core (732.3 / 771.8, 5.1 %), while the file it slowed was older still
(band 15's top 670 MHz at tt, commit d1a15e3). On the present cells band 15 tops out at 617.6
MHz at tt in the model's fit, and 5.1 % slower is 586 MHz, under the target; the dco bench
reads 615.69 MHz at tt and 608.24 at slow (1.2 %; build/run/settle/d8_tt, d7_slow). The 638.16
MHz of CI of commit ef43677 at tt came from a range deck whose operating point failed: its
current-kick start left the DAC 4.7 % high in the window (1.1025 mA against 1.0533 mA in the model
bench's ring deck on the same cells, build/run/settle/rng and m3_tt), so the old tt ceiling was not
the cells'.
Fix: both factors taken again from the dco bench on the present cells, as the case defines
them (fast floor 282.70 over tt's 256.13 MHz, +10.4 %; slow ceiling 608.24 over tt's 615.69, -1.2 %):
the logic bench passes (build/run/settle/l9). The range decks' start by the kick is on
signoff/pending (dco_range_kick_start).

### taps bench: four mismatch samples lost their 600 MHz window once dco_dac started near its settled current
What failed: in CI of commit 280f639 (SIGNOFF FAIL) the taps bench stopped on tt samples 4, 7, 8
and 11, so signoff wrote no value for tap_spacing, tap_start and spur. Samples 4, 7 and 8 stopped
on "a tap was not passed in the window" at fine 4095; sample 11's window at fine 4095 ran at
589.73 MHz, more than 1 % under 600 MHz.
Cause: the DCO does not reach 600 MHz on these samples. The DAC's full-scale current at fine 4095
(operating points of bias_gen and dco_dac, rail 0.77 V, the taps bench's mismatch header, seeds
1-16; build/run/mm) spreads 1.012 to 1.096 mA, sigma 2.2 % of the mean, samples 4, 7, 8 and 11
2.3 to 3.0 % under it, while band 15's settled top at tt is 615.69 MHz, 2.6 % over 600. The cells
before commit 7318630 spread the same (1.015 to 1.099 mA), but their DAC ran about 4.7 % high for
the first 100 ns after a start (dco_range_kick_start), when the window runs (53 to 73 ns after
dco_en): their window's 600 MHz code was near fine 1960, where on the present cells it lies at 2816
to 4057 on the twelve other samples. On samples 4, 7 and 8 the burst left the window before the
bench checked the window's frequency, so its message named the taps, not the frequency.
Fix: the circuit is not mended here: more range at the top belongs with the DCO's range (the cold
tt range and the crossings); tap_start and spur join tap_spacing on signoff/pending with the find
dco_range_mismatch. The bench now reads the window's frequency before its taps and, where the code
is already at the end of its range, stops with the DCO's shortfall named (the window's frequency
and the ring's start; sample 4: 589.32 MHz, start 14.15 ns, build/run/tapsfix/s4), with no second
run at the same code; sample 1 gives the same figures as in CI (build/run/tapsfix/s1). With the
range mended (commit 0224d5d) every sample reaches 600 MHz in one run (build/run/mend/taps).

### DCO range: band 15 missed 600 MHz in the cold at typical silicon
What failed: band 15 at fine 4095 ran at 572.3 MHz at tt, 1.2 V, -40 C and 572.2 MHz at 1.14 V
(one window of the range deck's circuit read 101 ns after the start, build/run/top/c0 on the cells
of commit b8c4ac1; 615.6 MHz at tt, 25 C, where CI reads 615.69), and at ss, wcs, 1.14 V, -40 C at
512.0 MHz. The project's corners pair -40 C only with ff and best-case passives, so no bench ran
typical silicon in the cold; the documents gave the cold miss as an effect of worst-case passives.
Cause: mostly not the reference. bias_gen's DCO sink falls only 4 % from 25 to -40 C at tt (20.47
to 19.64 uA: its PTAT part falls 27 %, its Vgs/R part rises 4 %), but the DAC's gain fell 4 % more
(ring current over iref 51.3 to 49.4): in dco_dac's second reference stage the NMOS diode ND sat at
Vds = Vgs, 0.24 V at 25 C and 0.28 V at -40 C (0.32 V at ss, -40 C), while its mirror NS, under
the Sooch cascode NSC with the resistor RN, sat at a near-fixed 0.18-0.21 V: NS carried 4 % less
than ND at 25 C, 8 % less at -40 C and 10 % less at ss, -40 C, 2 % more at 125 C (operating points
with ammeters in the mirror branches, build/run/top/gain). The ring's frequency per ampere barely
moves with temperature (586-596 MHz/mA at tt), so band 15's top followed the current.
Fix (commit 0224d5d): a diode NDC (NSC's size) stacked on ND in RN's place, so NS's drain sits
where ND's does at every temperature (the ratio 0.98-1.00 at every crossing); that alone gave 603
MHz at tt, -40 C and 546 MHz at ss, wcs, -40 C (build/run/top/cA). The rest is the full scale:
bias_gen's RQ 39u to 32u (the DCO sink 20.5 to 23.8 uA at tt, its Vgs/R share up, so the sum falls
only 3-6 % from 125 to -40 C) and dco_dac's RA 20u to 16.4u (the same Sooch offset at the larger
current; 20u left the sink's follower 0.03 V at ss, 1.14 V, -40 C). Band 15 at fine 4095 then
reads 680.7 MHz at tt, -40 C, 621.4 / 635.0 MHz at ss, wcs, -40 C and 1.26 / 1.14 V, 704.5 MHz at
tt, 25 C, and at least 621 MHz at all twelve crossings of 1.14 / 1.26 V, -40 / 125 C and tt, ss
(wcs), ff (bcs) (build/run/top/cC); band 0 at fine 0 stays at or under 327 MHz at ff, bcs, 125 C.
A first try with RQ at 34.5u (build/run/top/cB) left ss, wcs, 1.26 V, -40 C at 592.4 MHz.

### model bench: the DAC deck's operating point at code 1024 took the DAC off, and the loop never locked
What failed: on the cells of commit 0224d5d the model bench at tt locked in none of its 600 MHz
cases (lock_us 30 for (23, 7), 24 and integer 16; jitter_frac 160973 ps) and the model asserted
"ring current not a number or negative" (build/run/mend/model_tt_w10). The fit's bit weight for
bit 10 was -7.28.
Cause: in the dac deck every operating point starts over; at code 1024 dynamic gmin, true gmin
and source stepping all failed, and ngspice's transient operating point that followed took the
sources at t = 0, where en's waveform is low: the DAC off and the held rail pulled down through
MVR, +0.79 mA against -1.07 mA. The deck printed that as a reading and the fit took it.
Fix: the deck carries rshunt 1 TOhm, as the dco bench's decks do (all sixteen operating points
then converge by gmin stepping, i_b10 -1.0718 mA; build/run/top/opb10, b against a), and the fit
refuses a reading of the other sign than the full scale's, or a bit weight that is not positive.

### loop bench: the disabled run's operating point on a contended state of out_buf's flops
What failed: in CI of commit 0c9f8e9 power_down read 335.46 uA at fast (29.62 / 28.87 uA at tt /
slow; 34.61 uA at fast in CI of commit 280f639), SIGNOFF FAIL.
Cause: not the changed cells (bias_gen's share 0.002 uA, dco_dac's with the ring 0.079 uA). The
disabled run takes a first operating point at rshunt 1e8 (46.78 uA, out_buf's q at 0 V) as the
guess of the one at 1e12; that one landed on out_buf's output flops with q at 1.26 V and qb at
0.35 V while rst_n low holds their clear, out_buf drawing 300.86 uA and the BBPD 34.51 uA (CI's
build/signoff/mudlark/spec/loop/fast, disabled_guess_nodes.txt against disabled_nodes.txt). The
chip does not hold that state once the clear has acted: the same deck run as a transient from the
first guess's node voltages settles to 36.0 uA over 1.9-2.0 us (build/run/pd, d_tr2.sp); the bench
takes the operating point it finds, and the cells' change moved the solver's path.
Fix: not made; power_down is on signoff/pending with its figure and cause. The mend is the
disabled run's start (the cleared state held by a short transient from the first guess, or
nodesets on out_buf's flops), then a CI.

### bias_gen: the core crept up for 1.8 us after en at ff, 1.14 V, 125 C (start-up)
What failed: the model bench at the crossings ff_hot_low (ff, bcs, 1.14 V, 125 C) and ff_hot
(1.26 V) stopped in its dac deck: the DAC's output never came within 0.1 % of its operating point
before fast opened at 1 us (0.376 mA at 1 us against 0.985 mA; the cells of commit d66e20d,
build/run/ff/model_ff_hot_low, model_ff_hot). By hand, bias_gen + dco_dac from en to 0.1 % of the
operating point: 2.02 / 1.07 us at ff, 125 C, 1.14 / 1.26 V; 0.50 / 0.68 / 0.87 us at fast / tt /
slow; 1.44 us at ss, wcs, 1.14 V, -40 C (build/run/ff/start, st_base_*).
Cause: MS1 (8u/0.5u, gate on t) senses M2's current at a shorter length than M2's 1u; at 125 C
with ff transistors it carried MS2's 4.3 uA when M2 had 7.7 uA of its 20, so s rose and the
start-up let go while M1C's gate pc still sat 0.23 V under M1C's source (M4 and R4 hold pc up,
MS7 at 1u/0.5u pulled it down too weakly): branch 1 was starved (d at 0.105 V against 0.245 V)
and the loop crept up on its own (ammeters in the deck, build/run/ff/start, amm_ff.sp).
Tried: MS1 at 8u/1u (M2's length): at fast and at tt, -40 C s then stayed at 0.58-0.70 V at the
operating point, MS3 and MS7 on, the reference 3 % off (v2, v4); MS3 at 8u: ff, 125 C worse
(1.18 us, v6); MS7 at 16u: the transient's first operating point failed at ss, -40 C (v5).
Fix: MS7 at 4u/0.5u: 0.86 / 0.68 us at ff, 125 C, 1.14 / 1.26 V, 0.48 / 0.61 / 0.75 us at fast /
tt / slow, the operating points unchanged (MS7 is off there; v1). Left: 1.34 us at ss, wcs,
1.14 V, -40 C, where the core also creeps with the start-up still on (a find on signoff/pending,
bias_start_ss_cold).

### dco_dac: at ff, 125 C the DAC still settled -0.4 % after fast opened, and the loop lost lock after its first lock
What failed: the model bench at the crossings ff_hot_low and ff_hot (ff, bcs, 125 C, 1.14 / 1.26 V;
signoff/crossings.toml), on the cells of commit 60e2254 (bias_gen's start-up mended, dco_dac as
before): dac_settle -0.405 / -0.409 % with tau 11.9 / 12.1 us, 10 and 9 of the 14 lock cases lost
lock once after their first lock, lock_time 24.801 / 21.161 us against 10 (build/run/ffa/
model_ff_hot_low, model_ff_hot). At the three corners the model bench had read -0.109 / -0.153 /
-0.200 % on the cells of commit 7318630 (the earlier repair), which the loop follows.
Cause: operating points with fast = 1 and 0 at code 1024, an ammeter in every device terminal on
the filtered lines, and each path taken off the line in turn by a copy of the line's voltage
(build/run/ff/probe, base_* and iso*): at ff, 1.14 V, 125 C vbf rose 0.410 mV (0.148 at fast), of
which MB's thin-oxide gate current 1.41 nA (0.67 nA at fast: the tunnelling doubles from -40 to
125 C), the fast switch's PMOS junctions in the VDD well 0.37 nA, the NMOS junction -0.06 nA;
vff 0.156 mV (the fine cells' gates 0.98 nA). With MB's gate current taken off vbf the step fell
from -0.404 to -0.135 %; with ML's off it did not move.
Fix (commit 32a1774): MB, M1B and ML as thick-oxide PMOS (sg13_hv_pmos 8u/0.5u: no gate
tunnelling; in moderate inversion at 2.9 uA a unit, 97 % of its current at Vds 0.15 V, its noise
current at 100 kHz about a third of the thin-oxide unit's, single devices by .noise, build/run/ff/hv),
the PMOS halves of the vbf and vbl fast switches removed (the thick-oxide diode puts vb2 at
0.33-0.76 V, where the NMOS halves carry the charging alone), RB 16u -> 3u (the larger Vsg of
M1B: with RB at 6u the second stage's sink NSC went into triode at ss, 1.14 V, -40 C and the base
current fell 3.2 %; at 2u the fine cells kept 0.13 V at ff, 1.14 V, 125 C). The model bench on
those cells (build/run/hv/model_*): dac_settle -0.087 / -0.080 % (tau 6.0 / 5.7 us) at ff_hot_low /
ff_hot, -0.048 / -0.046 % at slow / fast; no case loses lock at any of them; lock_time 8.201 us at
ff_hot, 8.721 / 8.361 us at slow / fast. Left: at ff_hot_low the case (16, 2) reads 27.041 us
with no loss of lock: one fb - ref excursion over 50 ps at 27 us under the model's noise (its
fixed seed; 32 other seeds give 7.76-8.61 us, build/run/hv/seeds); on signoff/pending
(crossings_lock_time). The bias and DAC noise in the loop fell (3.79 / 4.15 ps at slow / fast
against 4.15 / 5.19).

### model bench: the DAC deck's operating point at code 1024 fell to the fallback with en low again
What failed: on the cells of commit 32a1774 the model bench at tt stopped in its fit: "the
operating point at b10 gave 0.0007946 A against -0.001262 A at 4095: not a reading"
(build/run/hv/model_tt).
Cause: as before (the DAC deck at code 1024): gmin and source stepping failed there, and
ngspice's fallback, a transient operating point, took en's waveform at t = 0, low.
Fix: en is a DC source through the operating points, and its rise at 5 ns is set by alter just
before the transient: the fallback then lands on the running DAC (i_b10 -1.07698 mA, ready time
564 ns; the same deck by hand, build/run/hv/dacfix, dac_a.sp).
