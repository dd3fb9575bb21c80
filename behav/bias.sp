* bias: behavioural current and voltage reference
.subckt bias en vsel0 vsel1 iref_cp iref_comp iref_dcc vref vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/10m))}

* current sinks
* Each sink falls off below about 50 mV so that an open iref pin settles near 0 V.
Bsink_cp iref_cp vss I = 10u*high(v(en,vss))*tanh(v(iref_cp,vss)/30m)
Bsink_comp iref_comp vss I = 10u*high(v(en,vss))*tanh(v(iref_comp,vss)/30m)
Bsink_dcc iref_dcc vss I = 10u*high(v(en,vss))*tanh(v(iref_dcc,vss)/30m)

* vref select
Bvref vref_drv vss V = high(v(en,vss))*(0.20 + 0.125*high(v(vsel0,vss))*(1-high(v(vsel1,vss))) + 0.25*high(v(vsel1,vss)))
Rvref vref_drv vref 3k

* pin capacitance
Ciref_cp iref_cp vss 1f
Ciref_comp iref_comp vss 1f
Ciref_dcc iref_dcc vss 1f
Cen en vss 0.5f
Cvsel0 vsel0 vss 0.5f
Cvsel1 vsel1 vss 0.5f
.ends bias
