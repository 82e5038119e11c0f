v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_core: four pseudo-differential stages on the current-fed rail vring (the DAC's current sets the frequency).
Stage k drives p_k from p_(k+3) and p_(k+4) from p_(k+7) (indices mod 8), so the eight inverters form one loop
p0 -> p5 -> p2 -> p7 -> p4 -> p1 -> p6 -> p3 -> p0 (the differential ring crossed once) and p0..p7 lie T/8 apart in order.
A cross-coupled latch on each stage (p_k against p_(k+4)) breaks the in-phase state of that 8-inverter loop.
Band code b3..b0 (band 15 fastest, band 0 slowest: all loads on) is thermometer-decoded into on1..on15; load j
(C_j = 12.0 fF * 1.0586^(j-1), in series with an NMOS switch to vss) is on when band <= 15 - j, so every band step
multiplies the node capacitance by about 1.059 and the steps are near-equal in per cent.
Vectors: an instance name[7:0] is eight devices, one per ring node, the k-th bus member on the k-th device.} -200 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -420 0 0 {name=p1 lab=vring}
C {devices/ipin.sym} -200 -390 0 0 {name=p2 lab=b0}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} -200 -330 0 0 {name=p4 lab=b2}
C {devices/ipin.sym} -200 -300 0 0 {name=p5 lab=b3}
C {devices/opin.sym} -120 -420 0 0 {name=p6 lab=p0}
C {devices/opin.sym} -120 -390 0 0 {name=p7 lab=p1}
C {devices/opin.sym} -120 -360 0 0 {name=p8 lab=p2}
C {devices/opin.sym} -120 -330 0 0 {name=p9 lab=p3}
C {devices/opin.sym} -120 -300 0 0 {name=p10 lab=p4}
C {devices/opin.sym} -120 -270 0 0 {name=p11 lab=p5}
C {devices/opin.sym} -120 -240 0 0 {name=p12 lab=p6}
C {devices/opin.sym} -120 -210 0 0 {name=p13 lab=p7}
C {devices/iopin.sym} -200 -240 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -200 -210 0 0 {name=p15 lab=vss}
T {ring inverters, one per node: p_k from p_(k+3), p_(k+4) from p_(k+7).
16u/16u at L 0.13u: wide enough that 1 mA flows at vring = 0.78 V (tt), 0.82 V (slow), inside
the DAC's headroom (vring <= 0.84 V at slow); equal P and N widths give a lower rail than 2:1.
Minimum length: at 0.26u the rail sat 0.05 V higher and broke the headroom at slow.
PMOS bodies on vring (own n-well on the rail). ng=4: 4 um fingers.} -40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPI[7:0] l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=p2,p1,p0,p7,p6,p5,p4,p3}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l2 lab=vring}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l3 lab=vring}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l4 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNI[7:0] l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=p2,p1,p0,p7,p6,p5,p4,p3}
C {devices/lab_pin.sym} 20 70 0 0 {name=l6 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 20 100 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
T {latch inverters: p_k driven from p_(k+4) and back (each stage's pair cross-coupled).
5u/5u, 0.31 of the ring inverter. Window measured with an ideal 0.9-1.1 mA feed at the extreme
bands: below 2.6u the ring falls into the in-phase state at band 0 (tt, slow, fast); up to 24u it
still runs (slower, no freeze seen). 5u sits twice above the lower edge.} 360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPL[7:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l9 lab=p3,p2,p1,p0,p7,p6,p5,p4}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l10 lab=vring}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l11 lab=vring}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l12 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNL[7:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l13 lab=p3,p2,p1,p0,p7,p6,p5,p4}
C {devices/lab_pin.sym} 420 70 0 0 {name=l14 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 420 100 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 130 0 0 {name=l16 lab=vss}
T {wire load per ring node: drawn now (layout/dco_core.tcl); the extracted netlist carries it.
The loop was designed on an estimate of 40 fF a node (about 150 um of M2/M3 to the latch, the
next stage, 15 load capacitors and the tap buffer, plus the load capacitors' top-plate straps).} 760 -300 0 0 0.2 0.2 {}
T {fixed load, band 15's capacitance with the devices and the
wire: sets the top band to about 790 MHz at 1.1 mA (tt).
18 fF on every node. p0 had 19 fF, a deliberate start-up
asymmetry, which put 0.5-0.8 ps into every tap spacing
(review R23); the drawn core's own asymmetry (p0 and p7
have one neighbour column) leaves the balance point as
vring rises, so start-up holds without it (dco_start).} 960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CF[7:1] model=cap_cmim w=3.46u l=3.46u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l19 lab=p7,p6,p5,p4,p3,p2,p1}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CF0 model=cap_cmim w=3.46u l=3.46u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l21 lab=p0}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l22 lab=vss}
T {vring decoupling: 1 pF holds the rail between the ring's 16 edges a cycle;
with the ring's 190 ohm rail resistance it is a 0.2 ns pole, far above the loop.
Wire on vring: drawn (the extracted netlist carries it).} 960 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CVR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l23 lab=vring}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l24 lab=vss}
T {band loads: C_j = 12.0 fF * 1.0586^(j-1) (cmim, square), top plate on the ring node, bottom plate
to an NMOS switch to vss, so the switch sees full VDD gate drive whatever the ring's swing.
Switch width 1 um per 15 fF: R_on * C_j about 10 ps against T/8 of 170-380 ps.
Load j is on when band <= 15 - j.} 1360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 0 0 0 {name=C1[7:0] model=cap_cmim w=2.83u l=2.83u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l31 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l32 lab=n1[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MS1[7:0] l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l33 lab=on1}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l34 lab=n1[7:0]}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1620 0 0 0 {name=C2[7:0] model=cap_cmim w=2.91u l=2.91u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l41 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l42 lab=n2[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MS2[7:0] l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l43 lab=on2}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l44 lab=n2[7:0]}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=C3[7:0] model=cap_cmim w=2.99u l=2.99u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l51 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l52 lab=n3[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MS3[7:0] l=0.13u w=0.90u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l53 lab=on3}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l54 lab=n3[7:0]}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2020 0 0 0 {name=C4[7:0] model=cap_cmim w=3.08u l=3.08u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l61 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l62 lab=n4[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MS4[7:0] l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l63 lab=on4}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l64 lab=n4[7:0]}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2220 0 0 0 {name=C5[7:0] model=cap_cmim w=3.17u l=3.17u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l71 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l72 lab=n5[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MS5[7:0] l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l73 lab=on5}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l74 lab=n5[7:0]}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2420 0 0 0 {name=C6[7:0] model=cap_cmim w=3.26u l=3.26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l81 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l82 lab=n6[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MS6[7:0] l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l83 lab=on6}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l84 lab=n6[7:0]}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2620 0 0 0 {name=C7[7:0] model=cap_cmim w=3.36u l=3.36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l91 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l92 lab=n7[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MS7[7:0] l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l93 lab=on7}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l94 lab=n7[7:0]}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2820 0 0 0 {name=C8[7:0] model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l101 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l102 lab=n8[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MS8[7:0] l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l103 lab=on8}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l104 lab=n8[7:0]}
C {devices/lab_pin.sym} 2820 100 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3020 0 0 0 {name=C9[7:0] model=cap_cmim w=3.55u l=3.55u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l111 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l112 lab=n9[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MS9[7:0] l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l113 lab=on9}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l114 lab=n9[7:0]}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3220 0 0 0 {name=C10[7:0] model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l121 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l122 lab=n10[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=MS10[7:0] l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l123 lab=on10}
C {devices/lab_pin.sym} 3220 70 0 0 {name=l124 lab=n10[7:0]}
C {devices/lab_pin.sym} 3220 100 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 3220 130 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3420 0 0 0 {name=C11[7:0] model=cap_cmim w=3.76u l=3.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l131 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l132 lab=n11[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=MS11[7:0] l=0.13u w=1.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l133 lab=on11}
C {devices/lab_pin.sym} 3420 70 0 0 {name=l134 lab=n11[7:0]}
C {devices/lab_pin.sym} 3420 100 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3620 0 0 0 {name=C12[7:0] model=cap_cmim w=3.87u l=3.87u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l141 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l142 lab=n12[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=MS12[7:0] l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l143 lab=on12}
C {devices/lab_pin.sym} 3620 70 0 0 {name=l144 lab=n12[7:0]}
C {devices/lab_pin.sym} 3620 100 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 3620 130 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3820 0 0 0 {name=C13[7:0] model=cap_cmim w=3.98u l=3.98u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l151 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l152 lab=n13[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 100 0 0 {name=MS13[7:0] l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3780 100 0 0 {name=l153 lab=on13}
C {devices/lab_pin.sym} 3820 70 0 0 {name=l154 lab=n13[7:0]}
C {devices/lab_pin.sym} 3820 100 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 3820 130 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4020 0 0 0 {name=C14[7:0] model=cap_cmim w=4.10u l=4.10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l161 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l162 lab=n14[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 100 0 0 {name=MS14[7:0] l=0.13u w=1.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 100 0 0 {name=l163 lab=on14}
C {devices/lab_pin.sym} 4020 70 0 0 {name=l164 lab=n14[7:0]}
C {devices/lab_pin.sym} 4020 100 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 4020 130 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4220 0 0 0 {name=C15[7:0] model=cap_cmim w=4.21u l=4.21u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l171 lab=p7,p6,p5,p4,p3,p2,p1,p0}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l172 lab=n15[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 100 0 0 {name=MS15[7:0] l=0.13u w=1.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 100 0 0 {name=l173 lab=on15}
C {devices/lab_pin.sym} 4220 70 0 0 {name=l174 lab=n15[7:0]}
C {devices/lab_pin.sym} 4220 100 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 4220 130 0 0 {name=l176 lab=vss}
T {thermometer decoder (kit standard cells on vdd): on_j = 1 when band <= m, m = 15 - j.
g_k = (band[2:0] > k): g0 = b2|b1|b0, g1 = b2|b1, g2 = b2|b1&b0, g3 = b2, g4 = b2&(b1|b0), g5 = b2&b1, g6 = b2&b1&b0.
m = 0..6 (on15..on9): band <= m  <=>  not b3 and not g_m : NOR2(b3, g_m).
m = 7 (on8): not b3.   m = 8..14 (on7..on1): band <= m  <=>  not b3 or not g_(m-8) : NAND2(b3, g_(m-8)).
Minimum cells: each output only holds eight switch gates (about 8 fF) static.} 1360 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 1500 600 0 0 {name=XG0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1440 560 0 0 {name=l201 lab=b2}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l202 lab=b1}
C {devices/lab_pin.sym} 1440 640 0 0 {name=l203 lab=b0}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l204 lab=g0}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1800 600 0 0 {name=XG1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1740 580 0 0 {name=l205 lab=b2}
C {devices/lab_pin.sym} 1740 620 0 0 {name=l206 lab=b1}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l207 lab=g1}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 2100 600 0 0 {name=XG2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2020 560 0 0 {name=l208 lab=b1}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l209 lab=b0}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l210 lab=b2}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l211 lab=g2}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2400 600 0 0 {name=XG4N VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2320 560 0 0 {name=l212 lab=b1}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l213 lab=b0}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l214 lab=b2}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l215 lab=g4n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2640 600 0 0 {name=XG4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2600 600 0 0 {name=l216 lab=g4n}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l217 lab=g4}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2900 600 0 0 {name=XG5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2840 580 0 0 {name=l218 lab=b2}
C {devices/lab_pin.sym} 2840 620 0 0 {name=l219 lab=b1}
C {devices/lab_pin.sym} 2960 600 0 0 {name=l220 lab=g5}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 3200 600 0 0 {name=XG6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 3140 560 0 0 {name=l221 lab=b2}
C {devices/lab_pin.sym} 3140 600 0 0 {name=l222 lab=b1}
C {devices/lab_pin.sym} 3140 640 0 0 {name=l223 lab=b0}
C {devices/lab_pin.sym} 3260 600 0 0 {name=l224 lab=g6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 800 0 0 {name=XDL[6:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1440 780 0 0 {name=l225 lab=b3}
C {devices/lab_pin.sym} 1440 820 0 0 {name=l226 lab=g6,g5,g4,b2,g2,g1,g0}
C {devices/lab_pin.sym} 1560 800 0 0 {name=l227 lab=on9,on10,on11,on12,on13,on14,on15}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 800 0 0 {name=XDM VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1760 800 0 0 {name=l228 lab=b3}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l229 lab=on8}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2100 800 0 0 {name=XDH[6:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2040 780 0 0 {name=l230 lab=b3}
C {devices/lab_pin.sym} 2040 820 0 0 {name=l231 lab=g6,g5,g4,b2,g2,g1,g0}
C {devices/lab_pin.sym} 2160 800 0 0 {name=l232 lab=on1,on2,on3,on4,on5,on6,on7}
T {switch lines on1..on15: drawn, one M3 line a load row (the extracted netlist carries their wire).} 2400 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 250 0 0 {name=MK1[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l300 lab=on1}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l301 lab=vring}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l302 lab=vring}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l303 lab=n1[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 250 0 0 {name=MK2[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l304 lab=on2}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l305 lab=vring}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l306 lab=vring}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l307 lab=n2[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=MK3[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l308 lab=on3}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l309 lab=vring}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l310 lab=vring}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l311 lab=n3[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 250 0 0 {name=MK4[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l312 lab=on4}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l313 lab=vring}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l314 lab=vring}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l315 lab=n4[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 250 0 0 {name=MK5[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l316 lab=on5}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l317 lab=vring}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l318 lab=vring}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l319 lab=n5[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 250 0 0 {name=MK6[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l320 lab=on6}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l321 lab=vring}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l322 lab=vring}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l323 lab=n6[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 250 0 0 {name=MK7[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 250 0 0 {name=l324 lab=on7}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l325 lab=vring}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l326 lab=vring}
C {devices/lab_pin.sym} 2620 280 0 0 {name=l327 lab=n7[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 250 0 0 {name=MK8[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l328 lab=on8}
C {devices/lab_pin.sym} 2820 220 0 0 {name=l329 lab=vring}
C {devices/lab_pin.sym} 2820 250 0 0 {name=l330 lab=vring}
C {devices/lab_pin.sym} 2820 280 0 0 {name=l331 lab=n8[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 250 0 0 {name=MK9[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l332 lab=on9}
C {devices/lab_pin.sym} 3020 220 0 0 {name=l333 lab=vring}
C {devices/lab_pin.sym} 3020 250 0 0 {name=l334 lab=vring}
C {devices/lab_pin.sym} 3020 280 0 0 {name=l335 lab=n9[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 250 0 0 {name=MK10[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l336 lab=on10}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l337 lab=vring}
C {devices/lab_pin.sym} 3220 250 0 0 {name=l338 lab=vring}
C {devices/lab_pin.sym} 3220 280 0 0 {name=l339 lab=n10[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 250 0 0 {name=MK11[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 250 0 0 {name=l340 lab=on11}
C {devices/lab_pin.sym} 3420 220 0 0 {name=l341 lab=vring}
C {devices/lab_pin.sym} 3420 250 0 0 {name=l342 lab=vring}
C {devices/lab_pin.sym} 3420 280 0 0 {name=l343 lab=n11[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 250 0 0 {name=MK12[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3580 250 0 0 {name=l344 lab=on12}
C {devices/lab_pin.sym} 3620 220 0 0 {name=l345 lab=vring}
C {devices/lab_pin.sym} 3620 250 0 0 {name=l346 lab=vring}
C {devices/lab_pin.sym} 3620 280 0 0 {name=l347 lab=n12[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 250 0 0 {name=MK13[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3780 250 0 0 {name=l348 lab=on13}
C {devices/lab_pin.sym} 3820 220 0 0 {name=l349 lab=vring}
C {devices/lab_pin.sym} 3820 250 0 0 {name=l350 lab=vring}
C {devices/lab_pin.sym} 3820 280 0 0 {name=l351 lab=n13[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 250 0 0 {name=MK14[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 250 0 0 {name=l352 lab=on14}
C {devices/lab_pin.sym} 4020 220 0 0 {name=l353 lab=vring}
C {devices/lab_pin.sym} 4020 250 0 0 {name=l354 lab=vring}
C {devices/lab_pin.sym} 4020 280 0 0 {name=l355 lab=n14[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 250 0 0 {name=MK15[7:0] l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 250 0 0 {name=l356 lab=on15}
C {devices/lab_pin.sym} 4220 220 0 0 {name=l357 lab=vring}
C {devices/lab_pin.sym} 4220 250 0 0 {name=l358 lab=vring}
C {devices/lab_pin.sym} 4220 280 0 0 {name=l359 lab=n15[7:0]}
T {off-load keepers MK_j (review R22): with load j off, its switch node n_j had no DC path, so its
plate charge drifted for microseconds after a start or a band change and the ring's frequency
depended on its history. MK_j, a thick-oxide PMOS with its gate on the load's own switch line on_j,
source and body on vring, holds n_j at about the rail with on_j low and is off with on_j high
(gate at VDD, source at vring: Vgs = +0.4 V, 1 fA).
0.15u/2u (minimum width, long): 1.10 / 1.53 / 0.85 MOhm at tt / ss / ff, 0.8 V from gate to source
(own DC sweeps of the kit's models), 6-22 times T/C of the loads at 600 MHz (T/C 70-140 kOhm), so
the plate keeps its charge through a cycle (the load stays off) and settles in R C = 11-39 ns.
Thick oxide because a thin-oxide PMOS gives 0.12 MOhm a um of length: a thin one would need about
10 um of length, where 2 um fits under the load's plate. Its rectified mean sits below vring
(it conducts more with the plate above the rail), which is a fixed point, not a memory.} 4400 -300 0 0 0.2 0.2 {}
