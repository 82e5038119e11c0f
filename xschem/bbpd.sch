v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: bang-bang phase detector. A StrongARM sense amplifier samples fb against VDD/2 at ref rising;
a NAND SR latch holds the decision; a kit flop retimes it on ref falling.
early = 1: fb was high at ref rising, so fb's edge came first and the DCO is fast.
ref passes two inverters to the amplifier's clock, fb four to its input: the fb path is the
slower by the amplifier's sampling delay, which puts the decision's time offset near zero.} -400 -800 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -470 0 0 {name=p2 lab=fb}
C {devices/opin.sym} -400 -440 0 0 {name=p3 lab=early}
C {devices/iopin.sym} -400 -410 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p5 lab=vss}
T {fb receiver: 1u/0.5u, one light load on fb; the same as ref's} -40 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=fb}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l4 lab=fbb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MNF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l5 lab=fb}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l6 lab=fbb}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l8 lab=vss}
T {fb delay stage 0.5u/0.25u, then 3.2u/1.6u below: together they make the fb path
slower than the ref path by the amplifier's sampling delay (about 60 ps at tt).
Their widths are the offset trim, set with the real fb (the divider's driver and loads, 10-90 %
edge 50 ps at tt) against the loop bench's reference (40 ps linear edge), at a converged
time step: the divider bench's bbpd_offset_ps. 3.44u/1.72u, trimmed on an ideal fast fb,
left the threshold at -4.7 / -4.5 / -3.6 ps (tt / slow / fast); the threshold moves about
+18 ps per um of this stage's P (narrower: fb's path faster), and -0.26 ps per ps of fb's edge} 160 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l9 lab=fbb}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l12 lab=f2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MNF2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l13 lab=fbb}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l14 lab=f2}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l16 lab=vss}
T {fb delay stage 3.2u/1.6u (offset trim, see above)} -40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MPF3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l118 lab=f2}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l121 lab=f3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNF3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l122 lab=f2}
C {devices/lab_pin.sym} 20 70 0 0 {name=l123 lab=f3}
C {devices/lab_pin.sym} 20 100 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l125 lab=vss}
T {fb to the input pair: 4u/2u, as the clock driver;
a sharp edge on the 8u input gate} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=MPF4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l126 lab=f3}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l129 lab=fbi}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNF4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l130 lab=f3}
C {devices/lab_pin.sym} 220 70 0 0 {name=l131 lab=fbi}
C {devices/lab_pin.sym} 220 100 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 220 130 0 0 {name=l133 lab=vss}
T {ref receiver: the same as fb's first stage} 360 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l17 lab=ref}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l20 lab=refb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l21 lab=ref}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l22 lab=refb}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l24 lab=vss}
T {clock driver: 4u/2u drives the 8u tail and
four precharge gates (about 15 fF) with a sharp edge} 560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPR2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l25 lab=refb}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l28 lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MNR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l29 lab=refb}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l32 lab=vss}
T {StrongARM. At VDD/2 the input pair has only about 0.2 V of overdrive, so its
width against the node capacitance sets the sampling delay: pair and tail 8u;
cross-coupled NMOS 1u and PMOS 0.5u keep the output nodes light} 700 -260 0 0 0.2 0.2 {}
T {precharge 0.3u: light on the outputs, resets in under 1 ns} 640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -50 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l33 lab=ck}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l36 lab=outl}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -50 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l37 lab=outr}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l40 lab=outl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -50 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l41 lab=outl}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l44 lab=outr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -50 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l45 lab=ck}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l48 lab=outr}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l49 lab=outr}
C {devices/lab_pin.sym} 920 70 0 0 {name=l50 lab=outl}
C {devices/lab_pin.sym} 920 100 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 920 130 0 0 {name=l52 lab=dl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l53 lab=outl}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l54 lab=outr}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l56 lab=dr}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 150 0 0 {name=l57 lab=ck}
C {devices/lab_pin.sym} 720 120 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 720 150 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 720 180 0 0 {name=l60 lab=dl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l61 lab=ck}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l64 lab=dr}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 250 0 0 {name=l65 lab=fbi}
C {devices/lab_pin.sym} 920 220 0 0 {name=l66 lab=dl}
C {devices/lab_pin.sym} 920 250 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 920 280 0 0 {name=l68 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l69 lab=vref}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l70 lab=dr}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l72 lab=tail}
T {tail 8u, as the input pair: full current at the clock edge} 1040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 400 0 0 {name=l73 lab=ck}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l74 lab=tail}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l76 lab=vss}
T {SR latch of kit NAND2s: outl low (fb high) sets ql; equal loads on outl and outr} 1520 -200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 -100 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1540 -120 0 0 {name=l77 lab=outl}
C {devices/lab_pin.sym} 1540 -80 0 0 {name=l78 lab=qlb}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l79 lab=ql}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1540 80 0 0 {name=l80 lab=outr}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l81 lab=ql}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l82 lab=qlb}
T {retiming flop on ref falling (refb rising): the decision
has half a reference period (20 ns) to settle} 1800 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1900 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1810 -20 0 0 {name=l83 lab=refb}
C {devices/lab_pin.sym} 1810 0 0 0 {name=l84 lab=ql}
C {devices/lab_pin.sym} 1810 20 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1990 -20 0 0 {name=l86 lab=early}
C {devices/lab_pin.sym} 1990 0 0 0 {name=l87 lab=early_n}
T {VDD/2 reference: two 21 kOhm rppd (29 uA),
600 fF cap_cmim against the amplifier's kickback} 1400 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 350 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1500 380 0 0 {name=l89 lab=vref}
C {sg13g2_pr/rppd.sym} 1600 350 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 320 0 0 {name=l90 lab=vref}
C {devices/lab_pin.sym} 1600 380 0 0 {name=l91 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 350 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 320 0 0 {name=l92 lab=vref}
C {devices/lab_pin.sym} 1700 380 0 0 {name=l93 lab=vss}
T {Estimated wire loads (cell about 25 x 35 um, 0.1-0.15 fF/um of metal):
local nets 1 fF, nets crossing the cell 2-3 fF; outl and outr equal} -100 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l94 lab=fbb}
C {devices/lab_pin.sym} 0 730 0 0 {name=l95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 700 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 100 670 0 0 {name=l96 lab=fbi}
C {devices/lab_pin.sym} 100 730 0 0 {name=l97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 200 670 0 0 {name=l98 lab=refb}
C {devices/lab_pin.sym} 200 730 0 0 {name=l99 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 700 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 670 0 0 {name=l100 lab=ck}
C {devices/lab_pin.sym} 300 730 0 0 {name=l101 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 0 {name=l102 lab=dl}
C {devices/lab_pin.sym} 400 730 0 0 {name=l103 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 700 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 500 670 0 0 {name=l104 lab=dr}
C {devices/lab_pin.sym} 500 730 0 0 {name=l105 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 670 0 0 {name=l106 lab=outl}
C {devices/lab_pin.sym} 600 730 0 0 {name=l107 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 700 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 0 {name=l108 lab=outr}
C {devices/lab_pin.sym} 700 730 0 0 {name=l109 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 700 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 800 670 0 0 {name=l110 lab=tail}
C {devices/lab_pin.sym} 800 730 0 0 {name=l111 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 700 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 0 {name=l112 lab=ql}
C {devices/lab_pin.sym} 900 730 0 0 {name=l113 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l114 lab=qlb}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l115 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 700 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l116 lab=vref}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l117 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l134 lab=f2}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l135 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 700 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l136 lab=f3}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l137 lab=vss}
