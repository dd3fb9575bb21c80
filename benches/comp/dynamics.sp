* BORET comp pull dynamics: pull step response and switch delays with the trimmed codes
.include setup.spice

.subckt dyn_drv in out vdd vss
Ndp1 mid in vdd vdd pmos_lvt l=20n nfin=2
Ndn1 mid in vss vss nmos_lvt l=20n nfin=2
Ndp2 out mid vdd vdd pmos_lvt l=20n nfin=4
Ndn2 out mid vss vss nmos_lvt l=20n nfin=3
.ends dyn_drv

.subckt dyn_load in vdd vss
Nlp out in vdd vdd pmos_lvt l=20n nfin=1
Nln out in vss vss nmos_lvt l=20n nfin=1
Cl out vss 0.5f
.ends dyn_load

Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* bias
xbias en vsel0 vsel1 iref_cp iref_comp iref_dcc vref vdd 0 bias
Nload_cp iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=8 $ stands in for the pump's bias input
Nload_dcc iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=8 $ stands in for the corrector's bias input

* vctrl forced against vc1, pull current sensed in Vsense
Vsense force vctrl 0

* compensator
xdrv_up up_src up vdd_bench 0 dyn_drv
xdrv_dn dn_src dn vdd_bench 0 dyn_drv
xdrv_arm arm_src arm vdd_bench 0 dyn_drv
xdrv_inwin inwin_src inwin vdd_bench 0 dyn_drv
xcomp vctrl vc1 up dn arm inwin iref_comp tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd 0 comp
xload_tp trip_p vdd_bench 0 dyn_load
xload_tn trip_n vdd_bench 0 dyn_load
xload_fp fire_p vdd_bench 0 dyn_load
xload_fn fire_n vdd_bench 0 dyn_load

.control
run
let tend = time[length(time) - 1]
echo "tend = $&tend"
set numdgt = 12
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vctrl) v(vc1) v(fire_p) v(fire_n) v(up) v(dn) i(vsense)
.endc
.end
