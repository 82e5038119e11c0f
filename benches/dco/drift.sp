* dco bench, drift part: the ring's frequency at one code on a steady rail, read twice, at tw1 and
* at tw2 at least 1 us later (review R22: an off band load whose plate has no DC path gives the
* ring a memory of its history, which no stateless model follows). The core alone, fed by an ideal
* current on vring equal to the DAC's at the 600 MHz code (the range decks' mean ring current
* there), so the rail is steady by construction. The eight tap buffers are left out and stand as
* their load, ctap on each ring node: their full-swing output edges set the time step, and the deck
* ran 2.3 times slower with them (281 against 124 CPU-seconds for 150 and 60 ns at slow; 1666.85 ps
* with them, 1656.28 ps with 20 fF, 6.76 ps a fF: short runs of the slow corner's deck of commit
* 8b2feea, build/run/keeper/drcost). vring starts at its running mean there and the ring is kicked
* from its balance point by a 40 ps current pulse, as in the pushing decks. Each read times nwin
* whole periods of the differential tap p0 - p4 and prints the mean period in ps, the change
* between the reads in fs, and the mean vring over each read.
* Parameters: iring, vring0, ctap, tw1, tw2, nwin, tstep, tstop.
vdd vdd 0 {vdd}
iring vdd vring {iring}
xcore vring b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 dco_core
* the tap buffers' load: tap_buf's inputs on p_k (in of buffer k, inb of buffer k+4)
ct0 p0 0 {ctap}
ct1 p1 0 {ctap}
ct2 p2 0 {ctap}
ct3 p3 0 {ctap}
ct4 p4 0 {ctap}
ct5 p5 0 {ctap}
ct6 p6 0 {ctap}
ct7 p7 0 {ctap}
.ic v(vring)={vring0}
@KICK@
@STIMULUS@
.csparam w1={tw1}
.csparam w2={tw2}
.csparam nw={nwin}
* rshunt and reltol as in the pushing decks: at reltol 1e-3 the ring's period wanders by 0.3-0.6 ps
* over tens of ns (about 200-400 ppm at 600 MHz), the size of what this deck reads, so from tf, 5 ns
* before the first read, to the end at 1e-4; the start before it at 1e-3
.options rshunt=1e12
.csparam tf={tw1-5n}
.save v(p0) v(p4) v(vring)
.tran {tstep} {tstop}
.control
set num_threads=1
stop when time = $&tf
run
option reltol=1e-4
resume
let nw1 = nw + 1
meas tran ta1 when v(p0)=v(p4) rise=1 from=$&w1
meas tran tb1 when v(p0)=v(p4) rise=$&nw1 from=$&w1
meas tran ta2 when v(p0)=v(p4) rise=1 from=$&w2
meas tran tb2 when v(p0)=v(p4) rise=$&nw1 from=$&w2
meas tran vr1 avg v(vring) from=$&ta1 to=$&tb1
meas tran vr2 avg v(vring) from=$&ta2 to=$&tb2
let p1 = (tb1 - ta1) / nw * 1e12
let p2 = (tb2 - ta2) / nw * 1e12
* the change of the mean period in fs (echo keeps six digits: the periods alone would resolve
* only 6 ppm)
let dp = (p2 - p1) * 1e3
echo "M ta1 = $&ta1"
echo "M tb1 = $&tb1"
echo "M ta2 = $&ta2"
echo "M tb2 = $&tb2"
echo "M per1_ps = $&p1"
echo "M per2_ps = $&p2"
echo "M dper_fs = $&dp"
echo "M vr1 = $&vr1"
echo "M vr2 = $&vr2"
.endc
