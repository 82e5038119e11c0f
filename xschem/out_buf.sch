v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buf: restored taps t0 and t4 (T/2 apart) to a CMOS clock into the rated 1 pF.
Each tap sees one receiver inverter (Wp 2u, Wn 1u), so the DCO level puts the same on the other taps.
A short low pulse on t0 rising (sb) sets a NAND latch, one on t4 rising (rb) resets it: both output
edges come from rising tap edges, so the duty cycle follows the tap spacing, not a tap's own duty.
oe passes three kit flops clocked on t0 falling (n0a). Set pulses are enabled by f2 AND f3, the latch
is forced reset while f2 OR f3 is low: on opening the reset lets go one t0 cycle before the first set,
on closing the sets stop one cycle before the forced reset. Either changes half a t0 period away
from a set pulse and after the latch has been reset, so no runt reaches clk_out.
Power-up: rst_n (the DCO enable in the analog top, low while the ring is stopped and raised before
its first edge) clears the three flops, and off = NAND(rel, rst_n) gates the driver chain's first
stage (a NOR of qb and off), so clk_out is low while rst_n is low or the flops read 0, whatever the
latch holds; the latch is reset by the first t4 rise, long before oe can pass f2. With oe = 0 the
flops read 0 from the ring's first edge, and clk_out makes no pulse.
The last driver sits on its own supply branch vdd_drv (10 Ohm rppd from vdd, 15 pF cap_cmim).} -700 -1100 0 0 0.3 0.3 {}
C {devices/ipin.sym} -700 -800 0 0 {name=p1 lab=t0}
C {devices/ipin.sym} -700 -780 0 0 {name=p2 lab=t4}
C {devices/ipin.sym} -700 -760 0 0 {name=p3 lab=oe}
C {devices/ipin.sym} -700 -740 0 0 {name=p7 lab=rst_n}
C {devices/opin.sym} -700 -720 0 0 {name=p4 lab=clk_out}
C {devices/iopin.sym} -700 -700 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -700 -680 0 0 {name=p6 lab=vss}
T {tap receivers: exactly the fixed tap receiver, Wp 2u, Wn 1u, L 0.13u; each drives one kit inv_1} -40 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MPR0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l1 lab=t0}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l4 lab=t0b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MNR0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l5 lab=t0}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l6 lab=t0b}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MPR4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l9 lab=t4}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l12 lab=t4b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l13 lab=t4}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l14 lab=t4b}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l16 lab=vss}
T {set pulse: a0 = t0 rising; a kit inv_1 and a kit delay gate (dlygate4sd1, about 120 ps) give
d0, so sb = NAND3(a0, d0, ens) is low for about 140 ps after t0 rises (tt): long enough to set
the latch at the slow corner, short against T/2 = 830 ps at 600 MHz.
n0a (rising on t0 falling) also clocks the oe flops} 160 -920 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 -800 0 0 {name=xa0 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 200 -800 0 0 {name=l17 lab=t0b}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l18 lab=a0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -800 0 0 {name=xs1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 360 -800 0 0 {name=l19 lab=a0}
C {devices/lab_pin.sym} 440 -800 0 0 {name=l20 lab=n0a}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 -800 0 0 {name=xs2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 560 -800 0 0 {name=l21 lab=n0a}
C {devices/lab_pin.sym} 640 -800 0 0 {name=l22 lab=d0}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 900 -800 0 0 {name=xsn VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 840 -840 0 0 {name=l25 lab=a0}
C {devices/lab_pin.sym} 840 -800 0 0 {name=l26 lab=d0}
C {devices/lab_pin.sym} 840 -760 0 0 {name=l27 lab=ens}
C {devices/lab_pin.sym} 960 -800 0 0 {name=l28 lab=sb}
T {reset pulse: the same chain on t4, from a4d (a4 delayed, below), on the fast input A
as a0; the third NAND input is tied high, the place of ens} 160 -520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 -450 0 0 {name=xa4 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l29 lab=t4b}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l30 lab=a4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -450 0 0 {name=xr1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 360 -450 0 0 {name=l31 lab=a4d}
C {devices/lab_pin.sym} 440 -450 0 0 {name=l32 lab=n4a}
T {two kit inv_1 delay the reset by about the latch's extra step on the set side
(q rising to qb falling), so both output edges take as long from their tap} 160 -380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 240 -300 0 0 {name=xr4 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l156 lab=a4}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l157 lab=a4n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -300 0 0 {name=xr5 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l158 lab=a4n}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l159 lab=a4d}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 -450 0 0 {name=xr2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 560 -450 0 0 {name=l33 lab=n4a}
C {devices/lab_pin.sym} 640 -450 0 0 {name=l34 lab=d4}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 900 -450 0 0 {name=xrn VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 840 -490 0 0 {name=l37 lab=a4d}
C {devices/lab_pin.sym} 840 -450 0 0 {name=l38 lab=d4}
C {devices/lab_pin.sym} 840 -410 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 960 -450 0 0 {name=l40 lab=rb}
T {SR latch of two kit nand2_2 (2-stack, double drive: the set's second step q rising to qb
falling is the one extra gate delay on the rising edge, so it is kept short):
q = NAND(qb, sb), qb = NAND(q, rb), feedback on the fast input A.
MPF (1u) pulls qb high while rel = 0: q held low (forced reset while the output is off);
MPFD, its twin on q with the gate tied high, loads q the same} 1100 -960 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1200 -800 0 0 {name=xlq VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 -820 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} 1140 -780 0 0 {name=l42 lab=sb}
C {devices/lab_pin.sym} 1260 -800 0 0 {name=l44 lab=q}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1200 -600 0 0 {name=xlb VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 -620 0 0 {name=l45 lab=q}
C {devices/lab_pin.sym} 1140 -580 0 0 {name=l46 lab=rb}
C {devices/lab_pin.sym} 1260 -600 0 0 {name=l48 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -450 0 0 {name=MPF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l43 lab=rel}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l151 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MPFD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l155 lab=q}
T {oe synchroniser: three kit flops on t0 falling (n0a rising); f1 may go
metastable and has a whole t0 period to resolve before f2 takes it.
RESET_B on rst_n: cleared at once while the ring is stopped; oe is 0 when rst_n rises, so the
clear's release against the first t0 edges cannot load a 1} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -100 0 0 {name=xf1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 210 -120 0 0 {name=l49 lab=n0a}
C {devices/lab_pin.sym} 210 -100 0 0 {name=l50 lab=oe}
C {devices/lab_pin.sym} 210 -80 0 0 {name=l51 lab=rst_n}
C {devices/lab_pin.sym} 390 -120 0 0 {name=l52 lab=f1}
C {devices/lab_pin.sym} 390 -100 0 0 {name=l53 lab=f1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -100 0 0 {name=xf2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 510 -120 0 0 {name=l54 lab=n0a}
C {devices/lab_pin.sym} 510 -100 0 0 {name=l55 lab=f1}
C {devices/lab_pin.sym} 510 -80 0 0 {name=l56 lab=rst_n}
C {devices/lab_pin.sym} 690 -120 0 0 {name=l57 lab=f2}
C {devices/lab_pin.sym} 690 -100 0 0 {name=l58 lab=f2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 -100 0 0 {name=xf3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 810 -120 0 0 {name=l59 lab=n0a}
C {devices/lab_pin.sym} 810 -100 0 0 {name=l60 lab=f2}
C {devices/lab_pin.sym} 810 -80 0 0 {name=l61 lab=rst_n}
C {devices/lab_pin.sym} 990 -120 0 0 {name=l62 lab=f3}
C {devices/lab_pin.sym} 990 -100 0 0 {name=l63 lab=f3_n}
T {ens = f2 AND f3 enables the sets; rel = f2 OR f3 releases the forced reset} 1100 -200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 -100 0 0 {name=xen VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 -120 0 0 {name=l64 lab=f2}
C {devices/lab_pin.sym} 1140 -80 0 0 {name=l65 lab=f3}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l66 lab=ens}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1200 50 0 0 {name=xrl VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l67 lab=f2}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l68 lab=f3}
C {devices/lab_pin.sym} 1260 50 0 0 {name=l69 lab=rel}
T {tapered chain from qb (three inversions: clk_out = q), fan-out about 5, 5 and 9:
a NOR of qb and off (series PMOS 4u + 4u, as strong as the 2u of an inverter; NMOS 1u each),
10u/5u, then 50u/25u into 1 pF (rise and fall about 100 ps). off = 1 holds c1 low, clk_out low.
The off PMOS sits at the rail, so c1m stays at vdd while the output runs and qb's edges see
only their own device. A dummy 4u/1u inverter on q loads the latch as the chain loads qb} 1400 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l70 lab=qb}
C {devices/lab_pin.sym} 1520 -830 0 0 {name=l71 lab=c1m}
C {devices/lab_pin.sym} 1520 -800 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1520 -770 0 0 {name=l73 lab=c1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -650 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -650 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 1520 -680 0 0 {name=l75 lab=c1}
C {devices/lab_pin.sym} 1520 -650 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1520 -620 0 0 {name=l77 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -800 0 0 {name=MP2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l78 lab=c1}
C {devices/lab_pin.sym} 1720 -830 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1720 -800 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1720 -770 0 0 {name=l81 lab=c2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -650 0 0 {name=MN2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -650 0 0 {name=l82 lab=c1}
C {devices/lab_pin.sym} 1720 -680 0 0 {name=l83 lab=c2}
C {devices/lab_pin.sym} 1720 -650 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1720 -620 0 0 {name=l85 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -800 0 0 {name=MP3 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l86 lab=c2}
C {devices/lab_pin.sym} 1920 -830 0 0 {name=l87 lab=vdd_drv}
C {devices/lab_pin.sym} 1920 -800 0 0 {name=l88 lab=vdd_drv}
C {devices/lab_pin.sym} 1920 -770 0 0 {name=l89 lab=clk_out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -650 0 0 {name=MN3 l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -650 0 0 {name=l90 lab=c2}
C {devices/lab_pin.sym} 1920 -680 0 0 {name=l91 lab=clk_out}
C {devices/lab_pin.sym} 1920 -650 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1920 -620 0 0 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -450 0 0 {name=MPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l97 lab=qd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l99 lab=qd}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l101 lab=vss}
T {own supply branch of the 1 pF driver: 10 Ohm rppd (20u x 0.5u) from vdd and a
15 pF local decap (two 70u x 70u cap_cmim), tau 150 ps; the 1.2 pC of each rising
edge comes from the decap (about 80 mV dip), the mean 0.8 mA through the rppd (8 mV)} 1700 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=R1 w=20e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l103 lab=vdd_drv}
C {sg13g2_pr/cap_cmim.sym} 1950 -300 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1950 -330 0 0 {name=l104 lab=vdd_drv}
C {devices/lab_pin.sym} 1950 -270 0 0 {name=l105 lab=vss}
T {Estimated wire loads (logic about 40 x 20 um, driver 30 x 20 um beside it):
t0b and t4b equal (2 fF); n0a 3 fF (to three flops); local nets 1 fF (off too); latch nets 2 fF;
c1 2 fF; c2 5 fF (spread over the wide driver's ten fingers)} -700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -700 450 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -700 420 0 0 {name=l106 lab=t0b}
C {devices/lab_pin.sym} -700 480 0 0 {name=l107 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 450 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -600 420 0 0 {name=l108 lab=t4b}
C {devices/lab_pin.sym} -600 480 0 0 {name=l109 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 450 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -500 420 0 0 {name=l110 lab=a0}
C {devices/lab_pin.sym} -500 480 0 0 {name=l111 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 450 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -400 420 0 0 {name=l112 lab=a4}
C {devices/lab_pin.sym} -400 480 0 0 {name=l113 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 450 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -300 420 0 0 {name=l114 lab=n0a}
C {devices/lab_pin.sym} -300 480 0 0 {name=l115 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 450 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -200 420 0 0 {name=l116 lab=n4a}
C {devices/lab_pin.sym} -200 480 0 0 {name=l117 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 450 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 100 420 0 0 {name=l122 lab=d0}
C {devices/lab_pin.sym} 100 480 0 0 {name=l123 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 450 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 200 420 0 0 {name=l124 lab=d4}
C {devices/lab_pin.sym} 200 480 0 0 {name=l125 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 450 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 420 0 0 {name=l126 lab=sb}
C {devices/lab_pin.sym} 300 480 0 0 {name=l127 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 450 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 400 420 0 0 {name=l128 lab=rb}
C {devices/lab_pin.sym} 400 480 0 0 {name=l129 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 450 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 420 0 0 {name=l130 lab=q}
C {devices/lab_pin.sym} 500 480 0 0 {name=l131 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 450 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 420 0 0 {name=l132 lab=qb}
C {devices/lab_pin.sym} 600 480 0 0 {name=l133 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 450 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 700 420 0 0 {name=l134 lab=f1}
C {devices/lab_pin.sym} 700 480 0 0 {name=l135 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 450 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 800 420 0 0 {name=l136 lab=f2}
C {devices/lab_pin.sym} 800 480 0 0 {name=l137 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 450 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 420 0 0 {name=l138 lab=f3}
C {devices/lab_pin.sym} 900 480 0 0 {name=l139 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 450 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l140 lab=ens}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l141 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 450 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l142 lab=rel}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l143 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 450 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l144 lab=c1}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l145 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 450 0 0 {name=CW21 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l146 lab=c2}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l147 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 450 0 0 {name=CW23 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l160 lab=a4n}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l161 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 450 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 420 0 0 {name=l162 lab=a4d}
C {devices/lab_pin.sym} 1600 480 0 0 {name=l163 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 450 0 0 {name=CW22 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l148 lab=qd}
C {devices/lab_pin.sym} 1400 480 0 0 {name=l149 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -800 0 0 {name=MP1O l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l164 lab=off}
C {devices/lab_pin.sym} 2120 -830 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 2120 -800 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 2120 -770 0 0 {name=l167 lab=c1m}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -650 0 0 {name=MN1O l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -650 0 0 {name=l168 lab=off}
C {devices/lab_pin.sym} 2120 -680 0 0 {name=l169 lab=c1}
C {devices/lab_pin.sym} 2120 -650 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2120 -620 0 0 {name=l171 lab=vss}
T {off = NAND(rel, rst_n), a kit nand2_1: 1 while rst_n is low (at once, whatever the
flops hold) or while the flops read 0; it changes with rel only while the latch is reset} 1400 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 50 0 0 {name=xoff VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l172 lab=rel}
C {devices/lab_pin.sym} 1440 70 0 0 {name=l173 lab=rst_n}
C {devices/lab_pin.sym} 1560 50 0 0 {name=l174 lab=off}
C {sg13g2_pr/cap_cpara.sym} 1700 450 0 0 {name=CW25 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1700 420 0 0 {name=l175 lab=off}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l176 lab=vss}
