* lockwin: behavioural lock window detector
.subckt lockwin ref fb inwin vdd vss
.func ramp(x, lo, hi) {min(1, max(0, (x-lo)/(hi-lo)))}
.func high(x) {0.5*(1+tanh((x-vdd/2)/10m))}

* delayed clocks, W about 10 ps
Bref_copy ref_copy vss V = v(ref,vss)
Rref_delay ref_copy ref_delayed 1k
Cref_delay ref_delayed vss 16.5f
Bfb_copy fb_copy vss V = v(fb,vss)
Rfb_delay fb_copy fb_delayed 1k
Cfb_delay fb_delayed vss 16.5f

* fb sampled at ref + W
* The masters follow d within 1 ps and freeze as the delayed clock passes 0.4 to 0.5 vdd, so W is set by the RC alone.
Bfb_master vss fb_master I = 1m*(1-ramp(v(ref_delayed,vss), 0.4*vdd, 0.5*vdd))*(v(fb,vss)-v(fb_master,vss))
Cfb_master fb_master vss 1f
Rfb_master fb_master vss 1e12
Bfb_slave vss fb_early I = 1m*ramp(v(ref_delayed,vss), 0.5*vdd, 0.6*vdd)*(vdd*high(v(fb_master,vss))-v(fb_early,vss))
Cfb_early fb_early vss 4f
Rfb_early fb_early vss 1e12

* ref sampled at fb + W
Bref_master vss ref_master I = 1m*(1-ramp(v(fb_delayed,vss), 0.4*vdd, 0.5*vdd))*(v(ref,vss)-v(ref_master,vss))
Cref_master ref_master vss 1f
Rref_master ref_master vss 1e12
Bref_slave vss ref_early I = 1m*ramp(v(fb_delayed,vss), 0.5*vdd, 0.6*vdd)*(vdd*high(v(ref_master,vss))-v(ref_early,vss))
Cref_early ref_early vss 4f
Rref_early ref_early vss 1e12

* in window when each edge came no later than W after the other
Binwin inwin_drv vss V = vdd*ramp(v(fb_early,vss), 0.3*vdd, 0.7*vdd)*ramp(v(ref_early,vss), 0.3*vdd, 0.7*vdd)
Rinwin inwin_drv inwin 1k
Cinwin inwin vss 6f

Cref ref vss 1f
Cfb fb vss 1f
.ends lockwin
