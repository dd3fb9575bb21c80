* BORET loop bench: bias, PFD, pump, filter and compensator settling from zero at the lock point
.include setup.spice

Vdd vdd 0 {vdd}

* references, and the pump driven by the idle PFD
xbias vdd vdd 0 iref_cp iref_comp iref_dcc vref vdd 0 bias
xpfd 0 0 0 up upb dn dnb vdd 0 pfd
xcp up upb dn dnb iref_cp vctrl vdd 0 cp
Niref_dcc iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=2 $ stands in for the corrector's 10 uA diode

* filter with cal low, compensator held off
xlpf vctrl vc1 vref 0 vdd 0 lpf
xcomp vctrl vc1 up dn 0 0 iref_comp tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd 0 comp
Vctrl vctrl 0 {vctrl}
Vc1 vc1 0 {vctrl}

.control
run
let tend = time[length(time)-1]
echo "tend = $&tend"
set filetype=ascii
set numdgt=12
write state.raw
.endc
.end
