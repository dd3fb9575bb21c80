* comp: behavioural charge compensator
.subckt comp vctrl vc1 up dn arm inwin iref tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/10m))}
.func ramp(x, lo, hi) {min(1, max(0, (x-lo)/(hi-lo)))}
.func diode(vsg) {444u*(20m*ln(1+exp((vsg-0.25)/20m)))**2}

* reference diode
Bdiode vdd iref I = diode(v(vdd,iref))

* trimmed thresholds, 1 mV a code, code 32 at zero
Bthreshold_p threshold_p vss V = 1m*(high(v(tp0,vss)) + 2*high(v(tp1,vss)) + 4*high(v(tp2,vss)) + 8*high(v(tp3,vss)) + 16*high(v(tp4,vss)) + 32*high(v(tp5,vss)) - 32)
Bthreshold_n threshold_n vss V = 1m*(high(v(tn0,vss)) + 2*high(v(tn1,vss)) + 4*high(v(tn2,vss)) + 8*high(v(tn3,vss)) + 16*high(v(tn4,vss)) + 32*high(v(tn5,vss)) - 32)

* amplifiers
* The 144 fF RC puts 0.1 ns between a step of vctrl - vc1 across the threshold and the decision, on and off.
Bamp_p decide_p_drv vss V = vdd*0.5*(1+tanh((v(vctrl,vc1)-v(threshold_p,vss))/0.1m))
Rdecide_p decide_p_drv decide_p 1k
Cdecide_p decide_p vss 144f
Bamp_n decide_n_drv vss V = vdd*0.5*(1+tanh((v(vc1,vctrl)-v(threshold_n,vss))/0.1m))
Rdecide_n decide_n_drv decide_n 1k
Cdecide_n decide_n vss 144f

* blanking while up or dn is high, 0.1 ns tail
* Charge in 1 ps, discharge through 144 kohm so that the node crosses vdd/2 0.1 ns after up and dn fall.
Bblank_charge vss blank I = (1-(1-ramp(v(up,vss), 0.3*vdd, 0.7*vdd))*(1-ramp(v(dn,vss), 0.3*vdd, 0.7*vdd)))*v(vdd,blank)*1m
Rblank blank vss 144k
Cblank blank vss 1f

* fire logic
Bfire_p fire_p_drv vss V = vdd*ramp(v(decide_p,vss), 0.48*vdd, 0.52*vdd)*ramp(v(arm,vss), 0.3*vdd, 0.7*vdd)*ramp(v(inwin,vss), 0.3*vdd, 0.7*vdd)*(1-ramp(v(blank,vss), 0.48*vdd, 0.52*vdd))
Rfire_p fire_p_drv fire_p 1k
Cfire_p fire_p vss 5f
Bfire_n fire_n_drv vss V = vdd*ramp(v(decide_n,vss), 0.48*vdd, 0.52*vdd)*ramp(v(arm,vss), 0.3*vdd, 0.7*vdd)*ramp(v(inwin,vss), 0.3*vdd, 0.7*vdd)*(1-ramp(v(blank,vss), 0.48*vdd, 0.52*vdd))
Rfire_n fire_n_drv fire_n 1k
Cfire_n fire_n vss 5f

* pulls, 5 times the reference current at 20 mV and above
* Each pull follows its own side's error and stops at vctrl = vc1. This stands in for the hysteresis, so the
* run-on after the 0.1 ns release ends near 1.5 mV instead of at the opposite threshold.
Bpull_p vctrl vss I = 5*diode(v(vdd,iref))*min(1, max(v(vctrl,vc1), 0)/20m)*v(fire_p,vss)/vdd*tanh(v(vctrl,vss)/50m)
Bpull_n vdd vctrl I = 5*diode(v(vdd,iref))*min(1, max(v(vc1,vctrl), 0)/20m)*v(fire_n,vss)/vdd*tanh(v(vdd,vctrl)/50m)

* trip outputs
Btrip_p trip_p_drv vss V = vdd*ramp(v(decide_p,vss), 0.48*vdd, 0.52*vdd)
Rtrip_p trip_p_drv trip_p 1k
Ctrip_p trip_p vss 5f
Btrip_n trip_n_drv vss V = vdd*ramp(v(decide_n,vss), 0.48*vdd, 0.52*vdd)
Rtrip_n trip_n_drv trip_n 1k
Ctrip_n trip_n vss 5f

* input load
Cup up vss 0.5f
Cdn dn vss 0.5f
Carm arm vss 0.5f
Cinwin inwin vss 0.5f
.ends comp
