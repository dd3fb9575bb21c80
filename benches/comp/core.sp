* BORET comp bench: bias, filter and compensator with driven inputs and loaded outputs

.subckt drv in out vdd vss
Ndp1 mid in vdd vdd pmos_lvt l=20n nfin=2
Ndn1 mid in vss vss nmos_lvt l=20n nfin=2
Ndp2 out mid vdd vdd pmos_lvt l=20n nfin=4
Ndn2 out mid vss vss nmos_lvt l=20n nfin=3
.ends drv

.subckt load in vdd vss
Nlp out in vdd vdd pmos_lvt l=20n nfin=1
Nln out in vss vss nmos_lvt l=20n nfin=1
Cl out vss 0.5f
.ends load

Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* bias and filter
xbias en vsel0 vsel1 iref_cp iref_comp iref_dcc vref vdd 0 bias
Nload_cp iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=8 $ stands in for the pump's bias input
Nload_dcc iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=8 $ stands in for the corrector's bias input
xlpf vctrl vc1 vref cal vdd 0 lpf

* compensator with its inputs driven and outputs loaded
xdrv_up up_src up vdd_bench 0 drv
xdrv_dn dn_src dn vdd_bench 0 drv
xdrv_arm arm_src arm vdd_bench 0 drv
xdrv_inwin inwin_src inwin vdd_bench 0 drv
xcomp vctrl vc1 up dn arm inwin iref_comp tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd 0 comp
xload_tp trip_p vdd_bench 0 load
xload_tn trip_n vdd_bench 0 load
xload_fp fire_p vdd_bench 0 load
xload_fn fire_n vdd_bench 0 load
