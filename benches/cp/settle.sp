* cp bench: filter settling at vref from cal rising, bias started from zero
.include setup.spice

.subckt drv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
.ends drv

* supplies, the bias on its own
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* controls through drivers
Ven en_n 0 0
Vs0 vsel0_n 0 {vsel0_n}
Vs1 vsel1_n 0 {vsel1_n}
Vcal cal_n 0 pwl(0 {vdd} {tcal} {vdd} {tcal+20p} 0)
Vup up_n 0 {vdd}
Vdn dn_n 0 {vdd}
xden en_n en vdd 0 drv
xds0 vsel0_n vsel0 vdd 0 drv
xds1 vsel1_n vsel1 vdd 0 drv
xdcal cal_n cal vdd 0 drv
xdup up_n up vdd 0 drv
xdupb up upb vdd 0 drv
xddn dn_n dn vdd 0 drv
xddnb dn dnb vdd 0 drv

* bias, filter and the idle pump
xbias en vsel0 vsel1 iref_cp iref_comp iref_dcc vref vddb 0 bias
Nlcomp iref_comp iref_comp vdd vdd pmos_lvt l=40n nfin=4
Nldcc iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=4
xlpf vctrl vc1 vref cal vdd 0 lpf
xcp up upb dn dnb iref_cp vctrl vdd 0 cp

.control
run
let ibias = -i(vddb)
wrdata settle.txt v(vctrl) v(vc1) v(vref) ibias
.endc
.end
