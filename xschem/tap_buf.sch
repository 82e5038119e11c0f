v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_buf: restores one ring tap (vss to about vring, 0.7-0.8 V) to full CMOS at VDD.
A PMOS differential pair with a current-mirror load decides where in and inb cross (the ring's
steepest point, about 7 mV/ps differential at 600 MHz), with gain before any regenerative stage:
no latch, no contention, so the decision instant no longer rests on an NMOS overpowering a PMOS
near the top of the ring's slow edge (the earlier cross-coupled level shifter: 7.2 ps sigma of
rising delay under mismatch, now about 1.9 ps; see the failure notes). b rises while in rises
above inb; two inverters (b -> z -> out) drive the tap line, so out is in phase with in.
The cell holds no state (no latch, no initial condition needed): it cannot start in a wrong state.
Eight identical copies: in = p_k, inb = p_(k+4), out = t_k; enb is dco_en inverted (high: disabled,
no current, out held low).} -200 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -360 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -330 0 0 {name=p2 lab=inb}
C {devices/opin.sym} -200 -300 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -200 -210 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} -200 -270 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=vss}
T {tail 14u/0.26u, gate on enb (vss while the DCO runs, VDD with dco_en low: no
tail current when disabled): a current source that needs no bias line (about 250 uA at tt). Its current sets how fast b slews to the
inverter's threshold, the largest share of the delay, so it is
wide; L 0.26u halves the kit's length-mismatch share of 0.13u.} -100 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -260 0 0 {name=MT l=0.26u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 130 -260 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} 170 -290 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 170 -260 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 170 -230 0 0 {name=l4 lab=s}
T {input pair 6u/0.13u, PMOS: the ring's common mode (about 0.39 V)
leaves the tail 0.15-0.3 V of headroom; PMOS threshold mismatch in
the kit is 2.2 mV um against the NMOS's 3.9, so sigma about 2.5 mV
a device. Switching pair: the on device's source follows its gate,
so the node sees about the earlier 4u NMOS pair's charge (24 fF a
ring node for its two buffers, against 23 before).} -100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=MP1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l6 lab=s}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 10 0 0 {name=l8 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -20 0 0 {name=MP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l9 lab=inb}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l10 lab=s}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 10 0 0 {name=l12 lab=b}
T {mirror load 3u/0.26u: diode on a, mirror on b. Wide enough to sink
the whole tail current at about 0.5 V, L 0.26u for matching (sigma
about 4.4 mV a device; referred to the input it is smaller than the
pair's by gm_n/gm_p); a wider or longer mirror gained nothing.} -100 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 20 90 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 20 120 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MN2 l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 120 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 320 90 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 320 120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=l20 lab=vss}
T {first inverter 1.5u/3u: a low threshold (strong NMOS) meets b early
on its rise, where b is steepest, and keeps b's node small; only
the rising edge of out is timed downstream (the selector, out_buf's
set and reset, the cycle counter).} 540 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l24 lab=z}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 620 70 0 0 {name=l26 lab=z}
C {devices/lab_pin.sym} 620 100 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 130 0 0 {name=l28 lab=vss}
T {output inverter 6u/3u: drives the tap line (three receiver gates of
2u/1u, ~10 fF of wire) with about 0.8 ps of delay per fF of load
difference between taps; a single 1u/2.5u stage gave 3.4 ps per fF.} 840 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l29 lab=z}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l32 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l33 lab=z}
C {devices/lab_pin.sym} 920 70 0 0 {name=l34 lab=out}
C {devices/lab_pin.sym} 920 100 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 130 0 0 {name=l36 lab=vss}
T {wire loads, layout estimate: s, a and b each join two or three
drains and gates inside a 8 um cell, 2 fF; z a short link, 2 fF.} 1100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 0 0 0 {name=CS model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l37 lab=s}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 0 0 0 {name=CA model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l39 lab=a}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 0 0 0 {name=CB model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l41 lab=b}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 0 0 0 {name=CZ model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l43 lab=z}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l44 lab=vss}
T {neutralising capacitor, 3 fF (cmim 1.42 um square) from inb to z: b swings by about VDD
against inb through MP2's gate-drain overlap, so the charge the buffer takes from a ring node moves
with VDD and with it the ring's frequency (+0.107 fF a % of VDD a ring node at slow, against the
earlier buffer's +0.060 without its MIMs, which gave 0.018 %/% of frequency); z swings opposite to
b by VDD and cancels most of it: +0.027 fF a % at slow (nominal models, ideal ring waveform). MP1's
drain a is the mirror's diode and moves little, so in needs none. The ring node's load of two
buffers is 25.4 fF at slow (the earlier buffer 22.6).} 1100 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 300 0 0 {name=CN model=cap_cmim w=1.42u l=1.42u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l45 lab=inb}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l46 lab=z}
T {off clamp 0.3u/0.13u, gate on enb: with the tail off, b would float; the clamp
holds it at vss, so z is high and out low while disabled. Off while the DCO runs;
minimum width keeps b's added junction near 0.3 fF (b carries about 4 fF).} 540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 360 0 0 {name=l47 lab=enb}
C {devices/lab_pin.sym} 620 330 0 0 {name=l48 lab=b}
C {devices/lab_pin.sym} 620 360 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 620 390 0 0 {name=l50 lab=vss}
