* BORET spur bench: PFD, pump, filter and compensator in lock, the ring replaced by its load on vctrl
.include setup.spice

Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* reference driver, as in the loop bench
Nrd_p1 ref_mid ref_src vdd_bench vdd_bench pmos_lvt l=20n nfin=4 $ first stage of the loop bench's driver
Nrd_n1 ref_mid ref_src 0 0 nmos_lvt l=20n nfin=4 $ as above
Cref_mid ref_mid 0 0.5f
Nrd_p2 ref ref_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=8 $ drives PFD, lock window and 2 fF
Nrd_n2 ref ref_mid 0 0 nmos_lvt l=20n nfin=8 $ as above
Cref ref 0 2f

* fb driver, ending in the divider's 6/4-fin output stage
Nfd_p1 fb_mid fb_src vdd_bench vdd_bench pmos_lvt l=20n nfin=4 $ stands in for the divider's qr stage
Nfd_n1 fb_mid fb_src 0 0 nmos_lvt l=20n nfin=4 $ as above
Cfb_mid fb_mid 0 0.5f
Nfd_p2 fb fb_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=6 $ the divider's output PMOS
Nfd_n2 fb fb_mid 0 0 nmos_lvt l=20n nfin=4 $ the divider's output NMOS
Cw_fb fb 0 {0.15f*wscale}

* references, phase detector, pump, filter, compensator and lock window as joined in pll_top
xbias vdd vdd 0 iref_cp iref_comp iref_dcc vref vdd 0 bias
Niref_dcc iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=2 $ stands in for the corrector's 10 uA diode
xpfd ref fb vdd up upb dn dnb vdd 0 pfd
xcp up upb dn dnb iref_cp vctrl vdd 0 cp
xlpf vctrl vc1 vref 0 vdd 0 lpf
xcomp vctrl vc1 up dn vdd inwin iref_comp tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd 0 comp
xlockwin ref fb inwin vdd 0 lockwin

* wire load of pll_top on the nets joining blocks
Cw_up up 0 {0.15f*wscale}
Cw_upb upb 0 {0.15f*wscale}
Cw_dn dn 0 {0.15f*wscale}
Cw_dnb dnb 0 {0.15f*wscale}
Cw_iref_cp iref_cp 0 {0.15f*wscale}
Cw_iref_comp iref_comp 0 {0.15f*wscale}
Cw_iref_dcc iref_dcc 0 {0.15f*wscale}
Cw_vref vref 0 {0.15f*wscale}

.control
run
let tend = time[length(time)-1]
echo "tend = $&tend"
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(fb) v(vctrl) v(vc1) v(up) v(dn) v(inwin) v(fire_p) v(fire_n)
.endc
.end
