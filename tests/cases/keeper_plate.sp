* The keeper alone, a design check run by hand (ngspice -b with the kit's .spiceinit beside it):
* one off band load of dco_core at the slow corner's process and temperature, the largest (C15,
* cmim 4.21 um square) from a ring node driven 0 to vring at 600 MHz to its switch node n, the off
* NMOS switch (1.8u) from n to vss, the keeper (thick-oxide PMOS 0.15/2, gate low) from n to vring.
* It prints the mean and the minimum of n over 10 periods at times from 50 ns to 2.9 us.
* Run of commit 16b099d (build/run/keeper/plate): mean 0.700 V at 50 ns, 0.623 at 0.1 us, 0.583 at
* 0.2 us, 0.5733 at 0.4 us, then 0.5725-0.5734 V to 2.9 us; the minimum 0.184 V (the switch's drain
* never forward). With the keeper at 0.15/0.45 (the same deck, l=0.45u) it is 0.586 V at 50 ns and
* 0.582 V on.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 125
vr vr 0 0.828
vp p 0 pulse(0 0.828 0 300p 300p 533p 1.666n)
xc p n cap_cmim w=4.21u l=4.21u m=1
xs n 0 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
xk n 0 vr vr sg13_hv_pmos w=0.15u l=2u ng=1 m=1
.ic v(n)=0.828
.tran 20p 3u uic
.control
set num_threads=1
run
foreach tt 0.05u 0.1u 0.2u 0.4u 0.7u 1.1u 1.6u 2.2u 2.9u
  let t2 = $tt + 16.66n
  meas tran m avg v(n) from=$tt to=$&t2
  meas tran lo min v(n) from=$tt to=$&t2
  echo "R $tt mean $&m min $&lo"
end
.endc
.end
