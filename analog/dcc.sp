* dcc: duty-cycle corrector
.subckt dcc in iref t0 t1 t2 t3 out vdd vss

* bias from iref_dcc
Nmbias iref iref vdd vdd pmos_lvt l=40n nfin=8   $ diode for the 10 uA the bias block sinks; 8 fins, its spread moves the ramp most
Nmsrc sp iref vdd vdd pmos_lvt l=40n nfin=80     $ 10x mirror: about 100 uA sets the slow rise of a

* skew stage
Nmpi a in sp vdd pmos_lvt l=20n nfin=8           $ 8 fins: switch only, wide for a small share of the duty spread
Nmni a in vss vss nmos_lvt l=20n nfin=8          $ 8 fins: fast fall of a, so the trim acts on the rise

* trim capacitors on a
Nms0 a t0 c0 vss nmos_lvt l=20n nfin=1           $ switch fins scale with the capacitor, same RC per bit
Nms1 a t1 c1 vss nmos_lvt l=20n nfin=2           $ 2 fins
Nms2 a t2 c2 vss nmos_lvt l=20n nfin=4           $ 4 fins
Nms3 a t3 c3 vss nmos_lvt l=20n nfin=8           $ 8 fins
Nmk0 c0 t0 vdd vdd pmos_lvt l=20n nfin=1         $ minimum: parks an unused capacitor at vdd
Nmk1 c1 t1 vdd vdd pmos_lvt l=20n nfin=1         $ minimum
Nmk2 c2 t2 vdd vdd pmos_lvt l=20n nfin=1         $ minimum
Nmk3 c3 t3 vdd vdd pmos_lvt l=20n nfin=1         $ minimum
* The capacitors are sized from the measured steps rather than as binary values, because about
* 0.15 fF of switch and wire capacitance is always present on each plate.
Ct0 c0 vss {0.310f*cscale}
Ct1 c1 vss {0.711f*cscale}
Ct2 c2 vss {1.511f*cscale}
Ct3 c3 vss {3.175f*cscale}

* output inverter, skewed to centre the trim
Nmon out a vss vss nmos_lvt l=20n nfin=36        $ 36 fins with Nmop's 6: the skew of 12 to 2 at 0.58 of its spread
Nmop out a vdd vdd pmos_lvt l=20n nfin=6         $ 6 fins: slow rise of out shortens the high time

* wire load
Cw_in in vss {0.15f*wscale}
Cw_iref iref vss {0.15f*wscale}
Cw_t0 t0 vss {0.15f*wscale}
Cw_t1 t1 vss {0.15f*wscale}
Cw_t2 t2 vss {0.15f*wscale}
Cw_t3 t3 vss {0.15f*wscale}
Cw_out out vss {0.15f*wscale}
Cw_sp sp vss {0.15f*wscale}
Cw_a a vss {0.15f*wscale}
Cw_c0 c0 vss {0.15f*wscale}
Cw_c1 c1 vss {0.15f*wscale}
Cw_c2 c2 vss {0.15f*wscale}
Cw_c3 c3 vss {0.15f*wscale}
.ends dcc
