* cp bench: net pump charge per reference cycle against the ref to fb offset, vctrl held
.include setup.spice

Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* ref driver, as in the loop bench
Nrd_p1 ref_mid ref_src vdd_bench vdd_bench pmos_lvt l=20n nfin=4
Nrd_n1 ref_mid ref_src 0 0 nmos_lvt l=20n nfin=4
Cref_mid ref_mid 0 0.5f
Nrd_p2 ref ref_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=8
Nrd_n2 ref ref_mid 0 0 nmos_lvt l=20n nfin=8
Cref ref 0 2f

* fb driver, ending in the divider's 6/4-fin output stage
Nfd_p1 fb_mid fb_src vdd_bench vdd_bench pmos_lvt l=20n nfin=4
Nfd_n1 fb_mid fb_src 0 0 nmos_lvt l=20n nfin=4
Cfb_mid fb_mid 0 0.5f
Nfd_p2 fb fb_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=6
Nfd_n2 fb fb_mid 0 0 nmos_lvt l=20n nfin=4

* the loop's bias, PFD, pump, filter, compensator and lock window
xbias vdd vdd 0 iref_cp iref_comp iref_dcc vref vdd 0 bias
Niref_dcc iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=2
xpfd ref fb vdd up upb dn dnb vdd 0 pfd
xcp up upb dn dnb iref_cp vctrl vdd 0 cp
xlpf vctrl vc1 vref 0 vdd 0 lpf
xcomp vctrl vc1 up dn 0 inwin iref_comp tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd 0 comp
xlockwin ref fb inwin vdd 0 lockwin

* mid trim codes, the compensator disarmed as in the lock runs
Vtp5 tp5 0 {vdd}
Vtp4 tp4 0 0
Vtp3 tp3 0 0
Vtp2 tp2 0 0
Vtp1 tp1 0 0
Vtp0 tp0 0 0
Vtn5 tn5 0 {vdd}
Vtn4 tn4 0 0
Vtn3 tn3 0 0
Vtn2 tn2 0 0
Vtn1 tn1 0 0
Vtn0 tn0 0 0

* filter nodes held at the control voltage
Vctrl vctrl 0 {vhold}
Vc1 vc1 0 {vhold}

.end
