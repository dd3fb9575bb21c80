* BORET noise bench: the pump's output current noise with up and dn both on, vctrl held
.include setup.spice

.subckt drv in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in vss vss nmos_lvt l=20n nfin=2
.ends drv

* supplies, the pump on its own
Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}

* static controls through drivers, up and dn both on as in the PFD's reset pulse
Ven en_n 0 0
Vs0 vsel0_n 0 0
Vs1 vsel1_n 0 {vdd}
Vcal cal_n 0 {vdd}
Vup up_n 0 0
Vdn dn_n 0 0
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

* pump, its output held by Vc (written into setup.spice with the lock point's vctrl)
xcp up upb dn dnb iref_cp vctrl_pump vddcp 0 cp
Vsense vctrl_pump vctrl 0
Hnoise pump_noise 0 Vsense 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
op
let supply = vddcp#branch
echo "pump_supply = $&supply"
noise v(pump_noise) Vc dec 5 1e3 1e9
wrdata pump.txt noise1.onoise_spectrum
echo "pump_done = 1"
.endc
.end
