* dco bench, static pushing part: one code, VDD at nominal, then +1%, then -1%, on one running
* ring. Each window measures four periods of the ring's differential tap p0 - p4 (smooth zero
* crossings: interpolation between time points costs well under 0.1 ps) after the supply settles.
* Parameters: band, fine (the code), ten, tw0 (nominal window), tp (VDD goes to +1% at tp), tm (to -1% at tm),
* tsv (settling after a step), tstep, tstop.
vdd vdd 0 pwl(0 {vdd} {tp} {vdd} {tp+0.5n} {1.01*vdd} {tm} {1.01*vdd} {tm+0.5n} {0.99*vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
vfast fast 0 {vdd}
@STIMULUS@
.csparam vh={vdd/2}
.csparam w0={tw0}
.csparam wp={tp+tsv}
.csparam wm={tm+tsv}
.tran {tstep} {tstop}
.control
run
meas tran ta_n when v(xdco.p0)=v(xdco.p4) rise=1 from=$&w0
meas tran tb_n when v(xdco.p0)=v(xdco.p4) rise=5 from=$&w0
meas tran ta_p when v(xdco.p0)=v(xdco.p4) rise=1 from=$&wp
meas tran tb_p when v(xdco.p0)=v(xdco.p4) rise=5 from=$&wp
meas tran ta_m when v(xdco.p0)=v(xdco.p4) rise=1 from=$&wm
meas tran tb_m when v(xdco.p0)=v(xdco.p4) rise=5 from=$&wm
echo "M ta_n = $&ta_n"
echo "M tb_n = $&tb_n"
echo "M ta_p = $&ta_p"
echo "M tb_p = $&tb_p"
echo "M ta_m = $&ta_m"
echo "M tb_m = $&tb_m"
.endc
