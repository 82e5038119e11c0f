Design review: cases from a second reading of the plan
======================================================

A second review read the plan and the specification and raised the cases below; nothing was
simulated for them. Each was checked here with the shortest calculation or simulation that
shows it. Only the cases that held for the plan are entered, each with its rule and where the
rule now lives.

Case 1: band search ends on a band that cannot reach the target
---------------------------------------------------------------

*Held.* The plan leaves the search's fine code open. Searched at mid-code, with band steps of
about 6% and a fine range of about 10%, a target just above the top of band b and inside band
b+1 (the review's example: b covers 477–527 MHz, b+1 covers 505–559 MHz, target 528.125 MHz,
(m, n) = (21, 1)) is compared with b+1's mid-code frequency (532 MHz), found slower, and the
SAR ends on b. The frequency step then saturates at b's top rail. The plan defines FAIL only
at bands 0 and 15, so the logic restarts the search, which ends on b again, for ever.
Shown by the arithmetic of the SAR over the review's band table, and again over the first-cut
DCO's measured tuning (``model/band_search_reach.py``, on the dco bench's fits of f(band, fine)
at tt, slow and fast): with the DCO's earlier current feed, searched at mid-code, the setting
(21, 5), 540.625 MHz, ended on band 7 at the slow corner, which cannot reach it. With the
current feed (dco bench at commit 8275396) the bands overlap by 10–11.5% and no setting misses
at mid-code at any corner, so the fault depends on the overlap that the corner and the layout
leave; searched at a code 2% above the fine range's bottom, no setting of 400–600 MHz misses
with either feed at any corner.

Rule (in the description of the logic still to be built, ``doc/logic.md``): search at a fine
code about 2% above the bottom of the fine range; when the frequency step saturates in bands 1
to 14, move one band that way and repeat the step, at most twice; FAIL only at bands 0 and 15.
Pending key: ``band_search_reach``.

Case 2: ordinary jitter trips the run-length test and drops the clock
---------------------------------------------------------------------

*Held.* In tracking gear the proportional step (2 LSB, about 2.7 ps of phase a reference cycle
at 600 MHz) is small beside the budgeted 8.5 ps rms of jitter, so the bang-bang decisions come
in runs: a 20 ps excursion takes about seven cycles to reverse. Even for independent fair
decisions, a 32-decision window holds a run of seven or more with probability 0.198 (an exact
count over the run-length states), so about one window in five would fail the plan's
"no run of more than 6" test, raise lol, close ``oe`` and restart the search, while the loop
was in lock.

Rule (``doc/logic.md``): the run limit is a register per gear, 6 in acquisition and 20 in
tracking (a run of 21 or more in 32 fair decisions has probability 6e-6); in TRACK, lol for
the run or count test needs three consecutive failed windows. The false-trip rate is to be
checked in the model with the budgeted noise and 2 mV of 1 MHz supply ripple over at least
2^16 reference cycles. Pending key: ``lock_detect_false_trip``.

Case 3: acquisition starts at an arbitrary phase
------------------------------------------------

*Held.* The divider is restarted only in SEARCH, so after FREQ's 36 cycles off target ACQUIRE
may start anywhere within about ±20 ns. A bang-bang loop in the acquisition gear, computed as
the loop filter computes it (``model/acquire_start_phase.py``: KP 64, KI 8 LSB, 20 kHz per LSB,
600 MHz, started in frequency), holds within its 250 ps pull-in band after 54 reference cycles
from 5 ns, 183 (7.3 µs) from 15 ns and 233 (9.3 µs) from 20 ns, against 1.2 µs budgeted for
acquisition.

Rule (``doc/logic.md``): on entry to ACQUIRE the divider is restarted at a reference edge with
a preset that skips the release latency the divider bench measures (the fourth t0 rise plus
0.38–0.75 ns), so fb starts within about one DCO period; lock-time cases from the worst phase.
Pending key: ``acquire_start_phase``.

Case 4: the cycle counter loads tap 0 alone
-------------------------------------------

*Held for the plan, already handled in the build.* The plan's equal-load rule names only an
out_buf input stage or its dummy on each tap, and the cycle counter's input is on t0. Its
input is one inverter gate (Wp 2 µm, Wn 1 µm, L 0.13 µm, read in the cycle counter's netlist);
``spice/dco.sp`` already places a stand-in of that gate on t1 to t7, beside the out_buf
stand-ins on t1–t3 and t5–t7, so each tap drives the same gate load; no simulation was run for
this case. The part the case asks of the taps bench, the real cycle counter in it, goes into
that bench's description (not built yet). Pending key: ``taps_bench``.

Case 5: the edge count is ambiguous in lock
-------------------------------------------

*Held.* In lock fb's edges sit on the reference's, so a count of fb edges sampled on the
reference's rising edge gains or loses the window's end edges at random: over 10,000 windows of
32 cycles with 8.5 ps of jitter, 5,021 counted 31 or 33 (``model/acquire_start_phase.py``,
fixed seed); sampled on the falling edge, none.

Rule (``doc/logic.md``): the lock detector's fb count is sampled on the reference's falling
edge and passed to the rising-edge logic. Pending key: ``lock_count_sampling``.

