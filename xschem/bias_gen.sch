v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: current reference with start-up, two sinks: the DCO's (24 uA at tt) and a spare (20 uA).
Core: a constant-gm (beta multiplier) loop. Branch 2 is the PMOS diode M2 over a K = 4 NMOS (M2N, source
resistor R0); branch 1 is the mirror M1 over the NMOS diode M1N. The NMOS sit in weak inversion, so the core
current is near PTAT over R0: 20 uA at tt, 28 at slow, 17 at fast.
DCO sink: a quarter of the core (M5N, 5 uA at tt) plus a Vgs/R branch (18.6 uA at tt): MQN, a copy of M1N at
the core's current density (fed by MQP/MQC from the core's PMOS line), drives the follower MQF so that
node g sits at the Vgs of M1N; MQF's whole current flows in RQ, so it is Vgs/R. Summed at iref_dco the two
move little over the corners (23.8 / 24.2 / 23.7 uA at tt / slow / fast), so the ring's current and rail
do not rise at slow (review R14: vring <= VDD_min - 0.3 V), and the Vgs/R share makes the sum fall only 3-6 %
from 125 to -40 C (23.1 uA at tt, -40 C; 22.8 at ss, wcs, -40 C), where the PTAT part alone falls by 43 %.
Supply rejection: every device whose drain sees VDD is cascoded with a regulated or VDD-tracking gate:
M2N by M2C, regulated by MA2/ML2 (b2 held at Vgs(MA2)); M1 by M1C, whose gate pc = VDD - Vsg(M4) - I R4
with M4's current from a replica (M3N/M3C) of the output sink; MQP by MQC on the same pc line; the sinks
M5N/M6N by regulated cascodes; MQF's current is RQ's, whatever its drain does.
Start-up: while the core's mirror current (MS1) is below MS2's pull-down, s is low and MS3, MS7 join
t and pc to d, MS6 lifts g2; once running, s sits at VDD and they are off. The Vgs/R branch starts
from the core: until the core runs, MQP feeds no current and MQF stays off.
en = 0: t to VDD, d to vss, h to vss (MQE), MS2 off and s at VDD: the core and sinks are off, leakage only.
fast: accepted for the plan's port list; this cell has no filter of its own (the DAC's gate filter
is the only one), so fast drives nothing here.
iref_aux (spare) keeps the core's PTAT current (M6N = M1N).
Wire loads: cap_cpara on each internal net, from a 50 x 60 um layout estimate (0.2 fF/um of
route plus gate and junction taps).} -400 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 -470 0 0 {name=p2 lab=fast}
C {devices/iopin.sym} -400 -440 0 0 {name=p3 lab=iref_dco}
C {devices/iopin.sym} -400 -410 0 0 {name=p4 lab=iref_aux}
C {devices/iopin.sym} -400 -380 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=vss}
T {en inverter: minimum, drives two small gates} -60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l4 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l8 lab=vss}
T {M2: PMOS diode of branch 2, 2 x 24u/1u: Vsg 0.50-0.60 V at 20 uA,
the same unit as M1 so the mirror is 1:1} 340 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M2 l=1u w=24u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l9 lab=t}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l12 lab=t}
T {M2C: cascode of M2N, 4 x 5u/0.5u; its gate g2 is regulated} 340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M2C l=0.5u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l13 lab=g2}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l14 lab=t}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l16 lab=b2}
T {M2N: the K = 4 device, 16 x 5u/2u against M1N's 4 x 5u/2u (weak inversion, L = 2u for matching)} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M2N l=2u w=5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l17 lab=d}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l18 lab=b2}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l20 lab=r}
T {R0: 10.8u/1u rppd, about 2.9 kOhm: sets the current (V across it about n kT/q ln K)} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R0 w=1e-6 l=10.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l21 lab=r}
C {devices/lab_pin.sym} 400 130 0 0 {name=l22 lab=vss}
T {MA2: regulating amplifier of M2C, 2u/0.5u at about 0.4 uA: holds b2 at 0.24-0.27 V,
so M2N stays saturated above the resistor's drop} 740 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MA2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l23 lab=b2}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l24 lab=g2}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l26 lab=vss}
T {ML2: load of MA2, 1u/1u off the t line: about 0.4 uA} 740 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=ML2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l27 lab=t}
C {devices/lab_pin.sym} 820 -530 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l30 lab=g2}
T {M1: mirror of M2 into branch 1, 2 x 24u/1u} 1140 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=M1 l=1u w=24u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l31 lab=t}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l34 lab=a1}
T {M1C: cascode of M1, 4 x 24u/0.5u (wide, low Vsg): holds M1's drain at VDD - 0.2..0.35 V} 1140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M1C l=0.5u w=24u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l35 lab=pc}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l36 lab=a1}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l38 lab=d}
T {M1N: NMOS diode, 4 x 5u/2u (unit of the K ratio and of the sinks)} 1140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M1N l=2u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l39 lab=d}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l40 lab=d}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l42 lab=vss}
T {M4: PMOS diode for the cascode gate, 24u/1u at half the core current (same density as M2)} 1540 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=M4 l=1u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l43 lab=p4}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l46 lab=p4}
T {R4: 42u/0.5u rppd, about 22 kOhm: 0.2-0.3 V below M4's gate, which is M1's drain margin} 1540 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -350 0 0 {name=R4 w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -380 0 0 {name=l47 lab=p4}
C {devices/lab_pin.sym} 1600 -320 0 0 {name=l48 lab=pc}
T {M3C, M3N: replica of the output sink at half its size: M4's current does not move with VDD} 1540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M3C l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l49 lab=g5}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l50 lab=pc}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l52 lab=c3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -50 0 0 {name=M3N l=2u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l53 lab=d}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l54 lab=c3}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l56 lab=vss}
T {Sink to the DCO, PTAT part: M5N = a quarter of M1N (5 uA at tt), M5C 2 x 5u/0.5u regulated by
MA5/ML5: c5 held at Vgs(MA5) = 0.19-0.24 V; compliance down to 0.3 V, r_out above 10 MOhm} 1940 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=M5C l=0.5u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l57 lab=g5}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l58 lab=iref_dco}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l60 lab=c5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M5N l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l61 lab=d}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l62 lab=c5}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l64 lab=vss}
T {MA5: 4u/0.5u at about 0.4 uA; ML5: 1u/1u load off t} 2240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MA5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l65 lab=c5}
C {devices/lab_pin.sym} 2320 -330 0 0 {name=l66 lab=g5}
C {devices/lab_pin.sym} 2320 -300 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2320 -270 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -500 0 0 {name=ML5 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l69 lab=t}
C {devices/lab_pin.sym} 2320 -530 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2320 -500 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2320 -470 0 0 {name=l72 lab=g5}
T {Spare sink: the same as the DCO's (M6N, M6C, MA6, ML6)} 2540 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -300 0 0 {name=M6C l=0.5u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l73 lab=g6}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l74 lab=iref_aux}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l76 lab=c6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=M6N l=2u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l77 lab=d}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l78 lab=c6}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -300 0 0 {name=MA6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l81 lab=c6}
C {devices/lab_pin.sym} 2920 -330 0 0 {name=l82 lab=g6}
C {devices/lab_pin.sym} 2920 -300 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2920 -270 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -500 0 0 {name=ML6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -500 0 0 {name=l85 lab=t}
C {devices/lab_pin.sym} 2920 -530 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2920 -500 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2920 -470 0 0 {name=l88 lab=g6}
T {MS1: senses the core current, 8u/0.5u (about 1/6 of M2): pulls s to VDD once the core
runs above a third of its current; MS2: 0.15u/4u pull-down (1-3 uA) enabled by en} 340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=MS1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 0 {name=l89 lab=t}
C {devices/lab_pin.sym} 420 320 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 420 350 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 420 380 0 0 {name=l92 lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MS2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l93 lab=en}
C {devices/lab_pin.sym} 420 470 0 0 {name=l94 lab=s}
C {devices/lab_pin.sym} 420 500 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 420 530 0 0 {name=l96 lab=vss}
T {MS3: joins t to d while s is low (2u/0.5u): the core's two gate lines pull each other on} 740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 350 0 0 {name=l97 lab=s}
C {devices/lab_pin.sym} 820 320 0 0 {name=l98 lab=t}
C {devices/lab_pin.sym} 820 350 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 820 380 0 0 {name=l100 lab=d}
T {MS7: joins pc to d while s is low (4u/0.5u): opens M1C at start. 4u, not 1u: with 1u, pc stayed
0.2-0.25 V under M1C's source (M4 and R4 hold it up), branch 1 was starved and the core crept up
from about 40 % of its current once MS1 had lifted s: 1.8 us to run at ff, 1.14 V, 125 C} 1140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 350 0 0 {name=MS7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l101 lab=s}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l102 lab=pc}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l104 lab=d}
T {MS6: lifts g2 while s is low (1u/0.5u): M2C conducts from the start} 1540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=MS6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l105 lab=s}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l108 lab=g2}
T {en = 0: MS4 holds s at VDD (start-up off), MPEN holds t at VDD, MNEN holds d at vss;
minimum switches, they carry no current while running} 1940 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 350 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l109 lab=en}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l112 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 350 0 0 {name=MPEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 350 0 0 {name=l113 lab=en}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 2320 350 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2320 380 0 0 {name=l116 lab=t}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 350 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 350 0 0 {name=l117 lab=enb}
C {devices/lab_pin.sym} 2620 320 0 0 {name=l118 lab=d}
C {devices/lab_pin.sym} 2620 350 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2620 380 0 0 {name=l120 lab=vss}
T {Wire loads (layout estimate): t and d run to every mirror gate, about 60 um each: 12 fF;
the regulation and start-up nets are local, 10-20 um: 3-5 fF} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 750 0 0 {name=CW1 model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 400 720 0 0 {name=l121 lab=t}
C {devices/lab_pin.sym} 400 780 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 750 0 0 {name=CW2 model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 550 720 0 0 {name=l123 lab=d}
C {devices/lab_pin.sym} 550 780 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 750 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 700 720 0 0 {name=l125 lab=pc}
C {devices/lab_pin.sym} 700 780 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 750 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 850 720 0 0 {name=l127 lab=a1}
C {devices/lab_pin.sym} 850 780 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 750 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 720 0 0 {name=l129 lab=g2}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 750 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1150 720 0 0 {name=l131 lab=b2}
C {devices/lab_pin.sym} 1150 780 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 750 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 720 0 0 {name=l133 lab=r}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 750 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1450 720 0 0 {name=l135 lab=g5}
C {devices/lab_pin.sym} 1450 780 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 750 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1600 720 0 0 {name=l137 lab=g6}
C {devices/lab_pin.sym} 1600 780 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1750 750 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1750 720 0 0 {name=l139 lab=c5}
C {devices/lab_pin.sym} 1750 780 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 750 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l141 lab=c6}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2050 750 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2050 720 0 0 {name=l143 lab=s}
C {devices/lab_pin.sym} 2050 780 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 750 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2200 720 0 0 {name=l145 lab=p4}
C {devices/lab_pin.sym} 2200 780 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2350 750 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2350 720 0 0 {name=l147 lab=c3}
C {devices/lab_pin.sym} 2350 780 0 0 {name=l148 lab=vss}
T {Vgs/R branch of the DCO sink (18.6 uA at tt). MQP: 24u/1u, half of M2 (10 uA, PTAT), cascoded by MQC
(2 x 24u/0.5u, M1C's unit at the same density, gate on pc): feeds MQN without the supply moving it.} 3240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -500 0 0 {name=MQP l=1u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 -500 0 0 {name=l149 lab=t}
C {devices/lab_pin.sym} 3320 -530 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 3320 -500 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 3320 -470 0 0 {name=l152 lab=hc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -350 0 0 {name=MQC l=0.5u w=24u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 -350 0 0 {name=l153 lab=pc}
C {devices/lab_pin.sym} 3320 -380 0 0 {name=l154 lab=hc}
C {devices/lab_pin.sym} 3320 -350 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 3320 -320 0 0 {name=l156 lab=h}
T {MQN: 2 x 5u/2u, half of M1N at half its current: the same density, so it balances MQP's current
when g equals d (about 0.32 V at tt). It is the loop's amplifier; h is its high-impedance node.} 3240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -150 0 0 {name=MQN l=2u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 -150 0 0 {name=l157 lab=g}
C {devices/lab_pin.sym} 3320 -180 0 0 {name=l158 lab=h}
C {devices/lab_pin.sym} 3320 -150 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 3320 -120 0 0 {name=l160 lab=vss}
T {MQF: follower 4u/0.5u, gate h, source g, drain iref_dco: sinks RQ's current out of the DAC.
Compliance: its drain must stay above g + 0.1 V (0.45 V at slow; the DAC holds iref near 0.48-0.56 V).} 3540 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -350 0 0 {name=MQF l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3580 -350 0 0 {name=l161 lab=h}
C {devices/lab_pin.sym} 3620 -380 0 0 {name=l162 lab=iref_dco}
C {devices/lab_pin.sym} 3620 -350 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 3620 -320 0 0 {name=l164 lab=g}
T {RQ: 32u/0.5u rppd, about 17 kOhm: Vgs(M1N)/RQ = 18.6 uA at tt. Its share against M5N's sets the
temperature slope: PTAT (M5N) and a Vgs that the ss process lifts at slow (RQ) nearly cancel. Its size sets
the DCO's full scale: with 39u (15 uA, 20.5 uA in all) band 15 at fine 4095 reached only 546 MHz at ss, wcs,
-40 C (after the DAC's mirror repair); 32u gives 621 MHz there, the lowest top of the crossings.} 3540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -150 0 0 {name=RQ w=0.5e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 -180 0 0 {name=l165 lab=g}
C {devices/lab_pin.sym} 3600 -120 0 0 {name=l166 lab=vss}
T {MQE: en = 0 holds h at vss (MQF off, no current); minimum switch} 3540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 350 0 0 {name=MQE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3580 350 0 0 {name=l167 lab=enb}
C {devices/lab_pin.sym} 3620 320 0 0 {name=l168 lab=h}
C {devices/lab_pin.sym} 3620 350 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 3620 380 0 0 {name=l170 lab=vss}
T {Wire loads of the Vgs/R branch (local, 10-25 um): h 5 fF, g 3 fF, hc 3 fF} 2500 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 750 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2500 720 0 0 {name=l171 lab=h}
C {devices/lab_pin.sym} 2500 780 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2650 750 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2650 720 0 0 {name=l173 lab=g}
C {devices/lab_pin.sym} 2650 780 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 750 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2800 720 0 0 {name=l175 lab=hc}
C {devices/lab_pin.sym} 2800 780 0 0 {name=l176 lab=vss}
