* BORET loop bench: compensator trip at zero input for one trial code
.include setup.spice

Vdd vdd 0 {vdd}

* references and the pump that shares them
xbias vdd vdd 0 iref_cp iref_comp iref_dcc vref vdd 0 bias
xcp 0 vdd 0 vdd iref_cp vctrl vdd 0 cp
Niref_dcc iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=2 $ stands in for the corrector's 10 uA diode

* compensator held off, vctrl = vc1 at the lock point
xcomp vctrl vc1 0 0 0 0 iref_comp tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd 0 comp
Vctrl vctrl 0 {vctrl}
Vc1 vc1 0 {vctrl}

.control
op
echo "trip_p = $&v(trip_p)"
echo "trip_n = $&v(trip_n)"
.endc
.end
