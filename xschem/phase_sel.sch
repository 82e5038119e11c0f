v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_sel: 8:1 one-hot selector of the restored taps (the architecture, section 3).
Eight identical slices, drawn once as vectored instances [7:0]; bit k of every instance belongs to tap k.
Slice k: receiver tb_k = !t_k (the fixed tap receiver, the only load on t_k), select inverse sb_k = !s_k,
and a clocked inverter (data devices at the rails, enable devices on the shared node mx) that drives
mx = t_k while s_k = 1. All eight paths see the same gates and the same loads: the same devices, the same
wire estimate on tb_k, and the one shared node mx. mx -> two inverters -> mux_out (polarity of the tap).
The pointer changes s only while the old and the new tap are both low, so mx is never driven two ways.
Wire loads (cap_cpara): tb_k 2 fF (slice-local), sb_k 1 fF, mx 8 fF (a 40 um bus past eight slices),
mxb 1 fF, mux_out 10 fF (route to the pointer and the modulus counter).} -760 -720 0 0 0.25 0.25 {}
C {devices/ipin.sym} -760 -420 0 0 {name=p1 lab=t0}
C {devices/ipin.sym} -760 -400 0 0 {name=p2 lab=t1}
C {devices/ipin.sym} -760 -380 0 0 {name=p3 lab=t2}
C {devices/ipin.sym} -760 -360 0 0 {name=p4 lab=t3}
C {devices/ipin.sym} -760 -340 0 0 {name=p5 lab=t4}
C {devices/ipin.sym} -760 -320 0 0 {name=p6 lab=t5}
C {devices/ipin.sym} -760 -300 0 0 {name=p7 lab=t6}
C {devices/ipin.sym} -760 -280 0 0 {name=p8 lab=t7}
C {devices/ipin.sym} -760 -260 0 0 {name=p9 lab=s0}
C {devices/ipin.sym} -760 -240 0 0 {name=p10 lab=s1}
C {devices/ipin.sym} -760 -220 0 0 {name=p11 lab=s2}
C {devices/ipin.sym} -760 -200 0 0 {name=p12 lab=s3}
C {devices/ipin.sym} -760 -180 0 0 {name=p13 lab=s4}
C {devices/ipin.sym} -760 -160 0 0 {name=p14 lab=s5}
C {devices/ipin.sym} -760 -140 0 0 {name=p15 lab=s6}
C {devices/ipin.sym} -760 -120 0 0 {name=p16 lab=s7}
C {devices/opin.sym} -760 -100 0 0 {name=p17 lab=mux_out}
C {devices/iopin.sym} -760 -80 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -760 -60 0 0 {name=p19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MRP[7:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l1 lab=t7,t6,t5,t4,t3,t2,t1,t0}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l4 lab=tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
T {receiver P 2u: the one inverter load that every tap sees (the dummies in spice/dco.sp are sized to it)} -360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -180 0 0 {name=MRN[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -420 -180 0 0 {name=l5 lab=t7,t6,t5,t4,t3,t2,t1,t0}
C {devices/lab_pin.sym} -380 -210 0 0 {name=l6 lab=tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {devices/lab_pin.sym} -380 -180 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l8 lab=vss}
T {receiver N 1u: the same on every tap (one inverter load on each tap)} -360 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 -60 0 0 {name=CTB[7:0] model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -400 -90 0 0 {name=l9 lab=tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l10 lab=vss}
T {tb_k wire: receiver to the clocked inverter, about 10 um in the slice} -380 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=MSP[7:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -420 100 0 0 {name=l11 lab=s7,s6,s5,s4,s3,s2,s1,s0}
C {devices/lab_pin.sym} -380 70 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -380 100 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -380 130 0 0 {name=l14 lab=sb7,sb6,sb5,sb4,sb3,sb2,sb1,sb0}
T {sb inverter P 0.6u: static select, speed irrelevant (changes in a 3T/8 window)} -360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 220 0 0 {name=MSN[7:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -420 220 0 0 {name=l15 lab=s7,s6,s5,s4,s3,s2,s1,s0}
C {devices/lab_pin.sym} -380 190 0 0 {name=l16 lab=sb7,sb6,sb5,sb4,sb3,sb2,sb1,sb0}
C {devices/lab_pin.sym} -380 220 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -380 250 0 0 {name=l18 lab=vss}
T {sb inverter N 0.4u: small, static} -360 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 340 0 0 {name=CSB[7:0] model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -400 310 0 0 {name=l19 lab=sb7,sb6,sb5,sb4,sb3,sb2,sb1,sb0}
C {devices/lab_pin.sym} -400 370 0 0 {name=l20 lab=vss}
T {sb_k wire: 5 um} -380 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MDP[7:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l21 lab=tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l24 lab=pa7,pa6,pa5,pa4,pa3,pa2,pa1,pa0}
T {data P 4u: at the rail, its drain only on the slice node pa_k; twice N for equal edges} 140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=MEP[7:0] l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -180 0 0 {name=l25 lab=sb7,sb6,sb5,sb4,sb3,sb2,sb1,sb0}
C {devices/lab_pin.sym} 120 -210 0 0 {name=l26 lab=pa7,pa6,pa5,pa4,pa3,pa2,pa1,pa0}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l28 lab=mx}
T {enable P 3u in 2 fingers: shared drain halves the junction that eight slices hang on mx} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MEN[7:0] l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l29 lab=s7,s6,s5,s4,s3,s2,s1,s0}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l30 lab=mx}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l32 lab=nb7,nb6,nb5,nb4,nb3,nb2,nb1,nb0}
T {enable N 1.5u in 2 fingers: half the P, same reason} 140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MDN[7:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 60 0 0 {name=l33 lab=tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {devices/lab_pin.sym} 120 30 0 0 {name=l34 lab=nb7,nb6,nb5,nb4,nb3,nb2,nb1,nb0}
C {devices/lab_pin.sym} 120 60 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 120 90 0 0 {name=l36 lab=vss}
T {data N 2u: at the rail; 4u P + 2u N is all the receiver drives besides its wire} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MO1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l37 lab=mx}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l40 lab=mxb}
T {mx inverter P 3u: one load on the bus, drives the 12 um output stage} 640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=MO1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l41 lab=mx}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l42 lab=mxb}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l44 lab=vss}
T {mx inverter N 1.5u: half the P} 640 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MO2P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l45 lab=mxb}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l48 lab=mux_out}
T {mux_out driver P 8u: clocks the pointer's 12 TSPC flops directly (about 50 fF)} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MO2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 60 0 0 {name=l49 lab=mxb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l50 lab=mux_out}
C {devices/lab_pin.sym} 620 60 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 90 0 0 {name=l52 lab=vss}
T {mux_out driver N 4u: half the P} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=CMX model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l53 lab=mx}
C {devices/lab_pin.sym} 600 230 0 0 {name=l54 lab=vss}
T {mx bus: 40 um past eight slices} 620 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 320 0 0 {name=CMXB model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 290 0 0 {name=l55 lab=mxb}
C {devices/lab_pin.sym} 600 350 0 0 {name=l56 lab=vss}
T {mxb: 5 um} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 440 0 0 {name=CMO model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 600 410 0 0 {name=l57 lab=mux_out}
C {devices/lab_pin.sym} 600 470 0 0 {name=l58 lab=vss}
T {mux_out: 50 um to the pointer and the modulus counter} 620 430 0 0 0.2 0.2 {}
