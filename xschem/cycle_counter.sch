v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cycle_counter: 10-bit ripple counter of DCO cycles on tap t0, counting while gate = 1.
gate is retimed inside: a kit flop samples it on t0 rising, a second passes it on t0 falling,
so the counting clock gclk = t0 AND gs only opens or closes while t0 is low (no runt).
The count is the number of t0 rising edges inside the gate window.
clear = 1 resets the count to 0 (hold clear for at least 2 ns, with the gate closed).
Each bit is a TSPC toggle stage (9 devices) with a clear; stage k is clocked by qb of stage k-1,
which rises when bit k-1 falls (an up-counter). The stages are dynamic: with t0 stopped or the
gate closed, a count holds for over 1 us at the slow corner (125 C, scratch run), so the logic
reads q within a few reference cycles of closing the gate.} -600 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -700 0 0 {name=p1 lab=t0}
C {devices/ipin.sym} -600 -680 0 0 {name=p2 lab=gate}
C {devices/ipin.sym} -600 -660 0 0 {name=p3 lab=clear}
C {devices/opin.sym} -600 -640 0 0 {name=p4 lab=q0}
C {devices/opin.sym} -600 -620 0 0 {name=p5 lab=q1}
C {devices/opin.sym} -600 -600 0 0 {name=p6 lab=q2}
C {devices/opin.sym} -600 -580 0 0 {name=p7 lab=q3}
C {devices/opin.sym} -600 -560 0 0 {name=p8 lab=q4}
C {devices/opin.sym} -600 -540 0 0 {name=p9 lab=q5}
C {devices/opin.sym} -600 -520 0 0 {name=p10 lab=q6}
C {devices/opin.sym} -600 -500 0 0 {name=p11 lab=q7}
C {devices/opin.sym} -600 -480 0 0 {name=p12 lab=q8}
C {devices/opin.sym} -600 -460 0 0 {name=p13 lab=q9}
C {devices/iopin.sym} -600 -440 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -600 -420 0 0 {name=p15 lab=vss}
T {t0 receiver: the tap receiver fixed for every tap, Wp 2u, Wn 1u, L 0.13u} -40 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l1 lab=t0}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l4 lab=t0b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=MNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l5 lab=t0}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l6 lab=t0b}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l8 lab=vss}
T {t0r = t0 again, for the first sync flop: a small kit inverter} 160 -760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 -700 0 0 {name=xi1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 200 -700 0 0 {name=l9 lab=t0b}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l10 lab=t0r}
T {clear_b for the stages' Y pull-ups and the flops' resets: a kit inv_2 drives 12 gates} 160 -640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 240 -580 0 0 {name=xi2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 200 -580 0 0 {name=l11 lab=clear}
C {devices/lab_pin.sym} 280 -580 0 0 {name=l12 lab=clear_b}
T {gate synchroniser, kit flops (static, reset by clear): the first samples gate
on t0 rising and has half a t0 period to resolve; the second passes it on t0 falling} 400 -800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 -700 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 410 -720 0 0 {name=l13 lab=t0r}
C {devices/lab_pin.sym} 410 -700 0 0 {name=l14 lab=gate}
C {devices/lab_pin.sym} 410 -680 0 0 {name=l15 lab=clear_b}
C {devices/lab_pin.sym} 590 -720 0 0 {name=l16 lab=ga}
C {devices/lab_pin.sym} 590 -700 0 0 {name=l17 lab=ga_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 -550 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 410 -570 0 0 {name=l18 lab=t0b}
C {devices/lab_pin.sym} 410 -550 0 0 {name=l19 lab=ga}
C {devices/lab_pin.sym} 410 -530 0 0 {name=l20 lab=clear_b}
C {devices/lab_pin.sym} 590 -570 0 0 {name=l21 lab=gs}
C {devices/lab_pin.sym} 590 -550 0 0 {name=l22 lab=gsb}
T {gclk = NOR(t0b, gsb) = t0 AND gs. Series PMOS 3u (t0b nearest the output),
NMOS 1u: a sharp edge into stage 0's four clock gates (about 6 fF)} 700 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -750 0 0 {name=MPG1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -750 0 0 {name=l23 lab=gsb}
C {devices/lab_pin.sym} 820 -780 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 820 -750 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 820 -720 0 0 {name=l26 lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -620 0 0 {name=MPG2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l27 lab=t0b}
C {devices/lab_pin.sym} 820 -650 0 0 {name=l28 lab=gp}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 820 -590 0 0 {name=l30 lab=gclk}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -620 0 0 {name=MNG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -620 0 0 {name=l31 lab=t0b}
C {devices/lab_pin.sym} 1020 -650 0 0 {name=l32 lab=gclk}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1020 -590 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -620 0 0 {name=MNG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -620 0 0 {name=l35 lab=gsb}
C {devices/lab_pin.sym} 1220 -650 0 0 {name=l36 lab=gclk}
C {devices/lab_pin.sym} 1220 -620 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 -590 0 0 {name=l38 lab=vss}
T {Ten TSPC toggle stages, drawn once as arrays [9:0]: element k is bit k.
Clock ck of stage k: gclk for bit 0, qb of bit k-1 above. D is the stage's own output s.
Stage 1 (p-latch): x = NOT s while ck is low. Stage 2: y precharged while ck is low,
y = NOT x at ck rising. Stage 3: s = NOT y while ck is high, so s toggles on each ck rise.
Sizes: series PMOS 0.6u, NMOS stacks 0.8u: toggles above 2 GHz at tt, far over the
935 MHz needed (1.1 x the top DCO frequency); bit 0 sets the speed, the rest run slower.} -600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1[9:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l39 lab=s[9:0]}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l42 lab=n1[9:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MP2[9:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l43 lab=qb[8:0],gclk}
C {devices/lab_pin.sym} 20 120 0 0 {name=l44 lab=n1[9:0]}
C {devices/lab_pin.sym} 20 150 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 20 180 0 0 {name=l46 lab=x[9:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1[9:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l47 lab=s[9:0]}
C {devices/lab_pin.sym} 20 270 0 0 {name=l48 lab=x[9:0]}
C {devices/lab_pin.sym} 20 300 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 330 0 0 {name=l50 lab=vss}
T {stage 1: series PMOS 0.6u (two in series),
NMOS 0.4u} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP3[9:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l51 lab=qb[8:0],gclk}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l54 lab=y[9:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN2[9:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 150 0 0 {name=l55 lab=x[9:0]}
C {devices/lab_pin.sym} 320 120 0 0 {name=l56 lab=y[9:0]}
C {devices/lab_pin.sym} 320 150 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 320 180 0 0 {name=l58 lab=m[9:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN3[9:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l59 lab=qb[8:0],gclk}
C {devices/lab_pin.sym} 320 270 0 0 {name=l60 lab=m[9:0]}
C {devices/lab_pin.sym} 320 300 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 320 330 0 0 {name=l62 lab=vss}
T {stage 2: precharge PMOS 0.6u,
NMOS stack 0.8u} 240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4[9:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l63 lab=y[9:0]}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l66 lab=s[9:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MN4[9:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l67 lab=qb[8:0],gclk}
C {devices/lab_pin.sym} 620 120 0 0 {name=l68 lab=s[9:0]}
C {devices/lab_pin.sym} 620 150 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 620 180 0 0 {name=l70 lab=kk[9:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN5[9:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l71 lab=y[9:0]}
C {devices/lab_pin.sym} 620 270 0 0 {name=l72 lab=kk[9:0]}
C {devices/lab_pin.sym} 620 300 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 620 330 0 0 {name=l74 lab=vss}
T {stage 3: PMOS 0.8u, NMOS stack 0.8u;
s drives its own D, qb's inverter and the clear} 540 390 0 0 0.2 0.2 {}
T {clear: s pulled low (0.6u); y pulled high (0.6u) so stage 3 holds s low
while ck is high; x pulled low while ck is high (0.4u stack), so that
the stage does not toggle when clear falls with ck high (a stage k > 0
whose clock qb of bit k-1 went high when that bit was cleared)} 900 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNC1[9:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l75 lab=clear}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l76 lab=s[9:0]}
C {devices/lab_pin.sym} 920 0 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 920 30 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPC[9:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l79 lab=clear_b}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l82 lab=y[9:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MNC2[9:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 150 0 0 {name=l83 lab=clear}
C {devices/lab_pin.sym} 920 120 0 0 {name=l84 lab=x[9:0]}
C {devices/lab_pin.sym} 920 150 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 920 180 0 0 {name=l86 lab=xc[9:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNC3[9:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 300 0 0 {name=l87 lab=qb[8:0],gclk}
C {devices/lab_pin.sym} 920 270 0 0 {name=l88 lab=xc[9:0]}
C {devices/lab_pin.sym} 920 300 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 920 330 0 0 {name=l90 lab=vss}
T {qb = NOT s (kit inv_1): the next stage's clock;
q = NOT qb (kit inv_1): buffers the port so the logic's wire stays off s} 1300 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 0 0 0 {name=xq[9:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l91 lab=s[9:0]}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l92 lab=qb[9:0]}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 150 0 0 {name=xo[9:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1360 150 0 0 {name=l93 lab=qb[9:0]}
C {devices/lab_pin.sym} 1440 150 0 0 {name=l94 lab=q9,q8,q7,q6,q5,q4,q3,q2,q1,q0}
T {Estimated wire loads (stage about 6 x 10 um, counter about 60 x 25 um):
x, y 1 fF; s 2 fF; qb 3 fF (runs to the next stage); gclk, t0b 3 fF;
clear_b 6 fF (runs along all ten stages); flop nets 1 fF} -600 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 650 0 0 {name=CWX[9:0] model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 620 0 0 {name=l95 lab=x[9:0]}
C {devices/lab_pin.sym} 0 680 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 650 0 0 {name=CWY[9:0] model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 100 620 0 0 {name=l97 lab=y[9:0]}
C {devices/lab_pin.sym} 100 680 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 650 0 0 {name=CWS[9:0] model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 620 0 0 {name=l99 lab=s[9:0]}
C {devices/lab_pin.sym} 200 680 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 650 0 0 {name=CWQ[9:0] model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 620 0 0 {name=l101 lab=qb[9:0]}
C {devices/lab_pin.sym} 300 680 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 650 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 400 620 0 0 {name=l103 lab=gclk}
C {devices/lab_pin.sym} 400 680 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 650 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 500 620 0 0 {name=l105 lab=t0b}
C {devices/lab_pin.sym} 500 680 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 650 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 620 0 0 {name=l107 lab=t0r}
C {devices/lab_pin.sym} 600 680 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 650 0 0 {name=CW4 model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 700 620 0 0 {name=l109 lab=clear_b}
C {devices/lab_pin.sym} 700 680 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 650 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 800 620 0 0 {name=l111 lab=ga}
C {devices/lab_pin.sym} 800 680 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 650 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 620 0 0 {name=l113 lab=gsb}
C {devices/lab_pin.sym} 900 680 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 650 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1000 620 0 0 {name=l115 lab=gp}
C {devices/lab_pin.sym} 1000 680 0 0 {name=l116 lab=vss}
