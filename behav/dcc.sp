* dcc: behavioural duty-cycle corrector
.subckt dcc in iref t0 t1 t2 t3 t4 out vdd vss
.func ramp(x, lo, hi) {min(1, max(0, (x-lo)/(hi-lo)))}
.func high(x) {0.5*(1+tanh((x-vdd/2)/10m))}
.func diode(vsg) {444u*(20m*ln(1+exp((vsg-0.25)/20m)))**2}

* reference diode
Bdiode vdd iref I = diode(v(vdd,iref))

* time high and time low, 1 V/ns
* The high ramp is held at zero below 0.2 vdd and the low ramp above 0.8 vdd. Each is sampled at the
* 0.5 vdd crossing that ends it, before its own reset starts, so the sample holds the whole phase.
* The low sample is copied once more while in is high, because it is still tracking when the falling
* edge is placed.
Bhigh_age vss high_age I = 1u*ramp(v(in,vss), 0.2*vdd, 0.4*vdd)*(1-ramp(v(high_age,vss), 1.9, 2)) - 1m*(1-ramp(v(in,vss), 0.2*vdd, 0.4*vdd))*v(high_age,vss)
Chigh_age high_age vss 1f
Rhigh_age high_age vss 1e12
Blow_age vss low_age I = 1u*(1-ramp(v(in,vss), 0.6*vdd, 0.8*vdd))*(1-ramp(v(low_age,vss), 1.9, 2)) - 1m*ramp(v(in,vss), 0.6*vdd, 0.8*vdd)*v(low_age,vss)
Clow_age low_age vss 1f
Rlow_age low_age vss 1e12
Bhigh_time vss high_time I = ramp(v(in,vss), 0.45*vdd, 0.55*vdd)*v(high_age,high_time)*1m
Chigh_time high_time vss 1f
Rhigh_time high_time vss 1e12
Blow_time vss low_time I = (1-ramp(v(in,vss), 0.45*vdd, 0.55*vdd))*v(low_age,low_time)*1m
Clow_time low_time vss 1f
Rlow_time low_time vss 1e12
Blow_hold vss low_hold I = ramp(v(in,vss), 0.45*vdd, 0.55*vdd)*v(low_time,low_hold)*1m
Clow_hold low_hold vss 1f
Rlow_hold low_hold vss 1e12

* edge delays
* Both edges are delayed by about 17 ps and the falling edge by a further (t - 16) x 0.5 % of the period.
Bshift shift vss V = 0.005*(high(v(t0,vss)) + 2*high(v(t1,vss)) + 4*high(v(t2,vss)) + 8*high(v(t3,vss)) + 16*high(v(t4,vss)) - 16)*(v(high_time,vss)+v(low_hold,vss))
Bset set vss V = ramp(v(high_age,vss), 12m, 17m)
Bclear clear vss V = ramp(v(low_age,vss), 12m+v(shift,vss), 17m+v(shift,vss))
Bstate state_drv vss V = vdd*(1-(1-v(set,vss))*(1-high(v(state,vss))*(1-v(clear,vss))))
Rstate state_drv state 1k
Cstate state vss 2f

Bout out_drv vss V = v(state,vss)
Rout out_drv out 1k
Cout out vss 4f

Cin in vss 1f
Ct0 t0 vss 0.5f
Ct1 t1 vss 0.5f
Ct2 t2 vss 0.5f
Ct3 t3 vss 0.5f
Ct4 t4 vss 0.5f
.ends dcc
