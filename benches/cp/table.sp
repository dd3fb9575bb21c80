* cp bench: pump current against a staircase on vctrl, one switch state a run
.include setup.spice

.subckt drv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
.ends drv

* supplies, the pump on its own
Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}

* static controls through drivers
Ven en_n 0 0
Vs0 vsel0_n 0 0
Vs1 vsel1_n 0 {vdd}
Vcal cal_n 0 {vdd}
Vup up_n 0 {up_n}
Vdn dn_n 0 {dn_n}
xden en_n en vdd 0 drv
xds0 vsel0_n vsel0 vdd 0 drv
xds1 vsel1_n vsel1 vdd 0 drv
xdcal cal_n cal vdd 0 drv
xdup up_n up vdd 0 drv
xdupb up upb vdd 0 drv
xddn dn_n dn vdd 0 drv
xddnb dn dnb vdd 0 drv

* bias and its loads
xbias en vsel0 vsel1 iref_cp iref_comp iref_dcc vref vdd 0 bias
Nlcomp iref_comp iref_comp vdd vdd pmos_lvt l=40n nfin=4
Nldcc iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=4
xlpf fvctrl fvc1 vref cal vdd 0 lpf

* pump, vctrl held by the staircase source
xcp up upb dn dnb iref_cp vctrl vddcp 0 cp

.control
run
let icp = -i(vddcp)
wrdata table.txt i(vc) icp
.endc
.end
