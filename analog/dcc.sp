* dcc: duty-cycle corrector
.subckt dcc in iref t0 t1 t2 t3 out vdd vss

* bias from iref_dcc
Nmbias iref iref vdd vdd pmos_lvt l=40n nfin=2   $ diode for the 10 uA the bias block sinks, 40n for matching
Nmsrc sp iref vdd vdd pmos_lvt l=40n nfin=20     $ 10x mirror: about 100 uA sets the slow rise of a

* skew stage
Nmpi a in sp vdd pmos_lvt l=20n nfin=4           $ 4 fins: switch only, the mirror limits the current
Nmni a in vss vss nmos_lvt l=20n nfin=4          $ 4 fins: fast fall of a, so the trim acts on the rise

* trim capacitors on a
Nms0 a t0 c0 vss nmos_lvt l=20n nfin=1           $ switch fins scale with the capacitor, same RC per bit
Nms1 a t1 c1 vss nmos_lvt l=20n nfin=2           $ 2 fins
Nms2 a t2 c2 vss nmos_lvt l=20n nfin=4           $ 4 fins
Nms3 a t3 c3 vss nmos_lvt l=20n nfin=8           $ 8 fins
Nmk0 c0 t0 vdd vdd pmos_lvt l=20n nfin=1         $ minimum: parks an unused capacitor at vdd
Nmk1 c1 t1 vdd vdd pmos_lvt l=20n nfin=1         $ minimum
Nmk2 c2 t2 vdd vdd pmos_lvt l=20n nfin=1         $ minimum
Nmk3 c3 t3 vdd vdd pmos_lvt l=20n nfin=1         $ minimum
* Each capacitor is 0.12 fF under its binary value, because that much switch and wire
* capacitance is always present on its plate and would make the low bits too heavy.
Ct0 c0 vss {0.238f*cscale}
Ct1 c1 vss {0.575f*cscale}
Ct2 c2 vss {1.249f*cscale}
Ct3 c3 vss {2.596f*cscale}

* output inverter, skewed to centre the trim
Nmon out a vss vss nmos_lvt l=20n nfin=12        $ 12 fins: sets code 8 near 50 % at clk_out
Nmop out a vdd vdd pmos_lvt l=20n nfin=2         $ 2 fins: slow rise of out shortens the high time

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
