v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_buf: restores one ring tap (vss to about vring, 0.7-0.8 V) to full CMOS at VDD.
A differential cascode-voltage-switch stage: in pulls x down, its complement tap inb pulls y down, and the
cross-coupled PMOS pair finishes each node to VDD, so the stage switches where in and inb cross.
y is high while in is high; two inverters (y -> z -> out) drive the tap line, so out is in phase with in.
Eight identical copies: in = p_k, inb = p_(k+4), out = t_k.} -200 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -360 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -330 0 0 {name=p2 lab=inb}
C {devices/opin.sym} -200 -300 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 -270 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=vss}
T {input pair 4u/0.13u: at 0.75 V of gate drive it must overpower
the 1u PMOS at full drive (2u could not pull x below 0.74 V);
4u is about 6 fF on the ring node.} -100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 70 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} 20 100 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l5 lab=inb}
C {devices/lab_pin.sym} 320 70 0 0 {name=l6 lab=y}
C {devices/lab_pin.sym} 320 100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 130 0 0 {name=l8 lab=vss}
T {cross-coupled loads 1u/0.13u: weak enough to lose to the
input pair, strong enough to restore x and y to VDD fast.} -100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l12 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l16 lab=y}
T {first inverter 1u/2u: y falls fast (input pair) and rises slower
(through the latch); a low threshold (strong NMOS) evens the two edges.
Measured at band 15, fine 4095: duty 50.1% (slow), 51.1% (tt), 52.9% (fast).} 540 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l20 lab=z}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 620 70 0 0 {name=l22 lab=z}
C {devices/lab_pin.sym} 620 100 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 130 0 0 {name=l24 lab=vss}
T {output inverter 6u/3u: drives the tap line (three receiver gates of
2u/1u, ~10 fF of wire) with about 0.8 ps of delay per fF of load
difference between taps; a single 1u/2.5u stage gave 3.4 ps per fF.} 840 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l25 lab=z}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l28 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l29 lab=z}
C {devices/lab_pin.sym} 920 70 0 0 {name=l30 lab=out}
C {devices/lab_pin.sym} 920 100 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 130 0 0 {name=l32 lab=vss}
T {wire loads, layout estimate: x and y each join two drains and
two or three gates inside a 6 um cell, 3 fF; z a short link, 2 fF.} 1100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 0 0 0 {name=CX model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 0 0 0 {name=CY model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l35 lab=y}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 0 0 0 {name=CZ model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l37 lab=z}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l38 lab=vss}
T {neutralising capacitors, 2 fF (cmim 1.16 um square): x falls by VDD as in rises, so the
input pair's gate-drain overlap injects VDD-sized charge into the ring node and makes the
ring's frequency move with VDD (0.018 %/% at slow); y rises as x falls, and 2 fF from in to
y (inb to x) cancels that charge: 0.002-0.003 %/% left (slow, band 13, ideal feed).} -100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CN1 model=cap_cmim w=1.16u l=1.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 370 0 0 {name=l39 lab=in}
C {devices/lab_pin.sym} 100 430 0 0 {name=l40 lab=y}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CN2 model=cap_cmim w=1.16u l=1.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 0 {name=l41 lab=inb}
C {devices/lab_pin.sym} 300 430 0 0 {name=l42 lab=x}
