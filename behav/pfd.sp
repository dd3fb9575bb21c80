* pfd: behavioural tri-state phase-frequency detector
.subckt pfd ref fb en up upb dn dnb vdd vss
.func ramp(x, lo, hi) {min(1, max(0, (x-lo)/(hi-lo)))}
.func high(x) {0.5*(1+tanh((x-vdd/2)/10m))}

* up flop, clocked by ref, d = 1
* Gates and resets are linear in the input voltages so that edge times fall between time points instead of on them.
Bup_master vss up_master I = 1m*((1-ramp(v(ref,vss), 0.15*vdd, 0.45*vdd))*(1-v(reset,vss))*(vdd-v(up_master,vss)) - v(reset,vss)*v(up_master,vss))
Cup_master up_master vss 4f
Rup_master up_master vss 1e12
Bup_slave vss up_state I = 1m*(ramp(v(ref,vss), 0.55*vdd, 0.85*vdd)*(1-v(reset,vss))*(vdd*high(v(up_master,vss))-v(up_state,vss)) - v(reset,vss)*v(up_state,vss))
Cup_state up_state vss 4f
Rup_state up_state vss 1e12

* dn flop, clocked by fb
Bdn_master vss dn_master I = 1m*((1-ramp(v(fb,vss), 0.15*vdd, 0.45*vdd))*(1-v(reset,vss))*(vdd-v(dn_master,vss)) - v(reset,vss)*v(dn_master,vss))
Cdn_master dn_master vss 4f
Rdn_master dn_master vss 1e12
Bdn_slave vss dn_state I = 1m*(ramp(v(fb,vss), 0.55*vdd, 0.85*vdd)*(1-v(reset,vss))*(vdd*high(v(dn_master,vss))-v(dn_state,vss)) - v(reset,vss)*v(dn_state,vss))
Cdn_state dn_state vss 4f
Rdn_state dn_state vss 1e12

* reset delay for a 40 ps overlap, forced while en is low
Bboth both vss V = vdd*ramp(v(up_state,vss), 0.3*vdd, 0.7*vdd)*ramp(v(dn_state,vss), 0.3*vdd, 0.7*vdd)
Rdelay both delayed 1k
Cdelay delayed vss 56f
Breset reset vss V = 1-(1-ramp(v(delayed,vss), 0.4*vdd, 0.6*vdd))*ramp(v(en,vss), 0.3*vdd, 0.7*vdd)

* outputs
Bup up_drv vss V = v(up_state,vss)
Rup up_drv up 1k
Cup up vss 4f
Bupb upb_drv vss V = vdd-v(up_state,vss)
Rupb upb_drv upb 1k
Cupb upb vss 4f
Bdn dn_drv vss V = v(dn_state,vss)
Rdn dn_drv dn 1k
Cdn dn vss 4f
Bdnb dnb_drv vss V = vdd-v(dn_state,vss)
Rdnb dnb_drv dnb 1k
Cdnb dnb vss 4f

* input load
Cref ref vss 1f
Cfb fb vss 1f
Cen en vss 0.5f
.ends pfd
