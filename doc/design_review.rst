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
