* cp: behavioural charge pump
.subckt cp up upb dn dnb iref vctrl vdd vss
.func switch(x) {0.5*(1+tanh((x-vdd/2)/50m))}
.func diode(vsg) {444u*(20m*ln(1+exp((vsg-0.25)/20m)))**2}

* reference diode
* A square-law PMOS diode carries the bias current at about 0.4 V below vdd, and the pump mirrors it 5 times.
Bdiode vdd iref I = diode(v(vdd,iref))

* up and down sources
* Each source is steered by the mean of its true and complement inputs and loses its current within about 50 mV of the rails.
Bup vdd vctrl I = 5*diode(v(vdd,iref))*0.5*(switch(v(up,vss))+1-switch(v(upb,vss)))*tanh(v(vdd,vctrl)/50m)
Bdn vctrl vss I = 5*diode(v(vdd,iref))*0.5*(switch(v(dn,vss))+1-switch(v(dnb,vss)))*tanh(v(vctrl,vss)/50m)

* switch gate load
Cup up vss 0.5f
Cupb upb vss 0.5f
Cdn dn vss 0.5f
Cdnb dnb vss 0.5f
.ends cp
