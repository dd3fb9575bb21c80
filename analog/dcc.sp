* dcc: duty-cycle corrector
.subckt dcc in iref t0 t1 t2 t3 t4 out vdd vss

* bias from iref_dcc
Nmbias iref iref vdd vdd pmos_lvt l=40n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ diode for the 10 uA the bias block sinks; 8 fins, its spread moves the ramp most
Nmsrc sp iref vdd vdd pmos_lvt l=40n nfin=120 asej=1.326e-14 adej=1.326e-14 psej=4.08e-06 pdej=4.08e-06 $ 15x mirror: about 150 uA sets the slow rise of a, scaled with the 5-bit ladder

* skew stage
Nmpi a in sp vdd pmos_lvt l=20n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ 8 fins: switch only, wide for a small share of the duty spread
Nmni a in vss vss nmos_lvt l=20n nfin=10 asej=1.105e-15 adej=1.105e-15 psej=3.4e-07 pdej=3.4e-07 $ 10 fins: fast fall of a, so the trim acts on the rise; fewer let the fall cancel the trim at ss

* trim switches on a
Nms0 a t0 c0 vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ switch fins follow the bit's capacitance, same RC per bit
Nms1 a t1 c1 vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3 fins
Nms2 a t2 c2 vss nmos_lvt l=20n nfin=6 asej=6.63e-16 adej=6.63e-16 psej=2.04e-07 pdej=2.04e-07 $ 6 fins
Nms3 a t3 c3 vss nmos_lvt l=20n nfin=12 asej=1.326e-15 adej=1.326e-15 psej=4.08e-07 pdej=4.08e-07 $ 12 fins
Nms4 a t4 c4 vss nmos_lvt l=20n nfin=24 asej=2.652e-15 adej=2.652e-15 psej=8.16e-07 pdej=8.16e-07 $ 24 fins
Nmk0 c0 t0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ minimum: parks an unused capacitor at vdd
Nmk1 c1 t1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ minimum
Nmk2 c2 t2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ minimum
Nmk3 c3 t3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ minimum
Nmk4 c4 t4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ minimum

* trim capacitors
* Each bit is split between a metal capacitor and a PMOS gate capacitor of about the same size. The
* metal one grows with cscale at ss, while the gate capacitance shrinks there (0.14 fF a fin at ss,
* 0.19 at tt and 0.26 at ff with l=80n and the gate near 0.1 V), so a step keeps about the same size
* at every corner. The 31 steps then fit the range under the step limit, which a metal ladder alone
* cannot do. The values come from the measured steps rather than binary ratios, because about
* 0.25 fF of switch and wire capacitance is always present on each plate.
Ct0 c0 vss {0.14f*cscale}
Ct1 c1 vss {0.47f*cscale}
Ct2 c2 vss {1.06f*cscale}
Ct3 c3 vss {2.15f*cscale}
Ct4 c4 vss {4.47f*cscale}
Nmc0 vdd c0 vdd vdd pmos_lvt l=80n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ gate half of bit 0, one fin as the smallest
Nmc1 vdd c1 vdd vdd pmos_lvt l=80n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins
Nmc2 vdd c2 vdd vdd pmos_lvt l=80n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 4 fins
Nmc3 vdd c3 vdd vdd pmos_lvt l=80n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ 8 fins
Nmc4 vdd c4 vdd vdd pmos_lvt l=80n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ 16 fins

* fixed load on a
* The gate capacitance on a (the output inverter's and the ladder's own) shrinks at ss, and without
* this capacitor code 16 gave 49.4 % at ss against 53.1 % at ff. Being metal, it grows with cscale
* instead, and with the ladder trimmed to suit, code 16 gives 51.0 % at ss and 53.5 % at ff, so more
* of the ring's shortfall at ss is made up.
Cfix a vss {2.5f*cscale}

* output inverter, skewed to centre the trim
Nmon out a vss vss nmos_lvt l=20n nfin=36 asej=3.978e-15 adej=3.978e-15 psej=1.224e-06 pdej=1.224e-06 $ 36 fins: low threshold, so out falls early on the rise of a
Nmop out a vdd vdd pmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3 fins: slow rise of out shortens the high time, which sets the mid code's duty

* wire load
Cw_in in vss {0.15f*wscale}
Cw_iref iref vss {0.15f*wscale}
Cw_t0 t0 vss {0.15f*wscale}
Cw_t1 t1 vss {0.15f*wscale}
Cw_t2 t2 vss {0.15f*wscale}
Cw_t3 t3 vss {0.15f*wscale}
Cw_t4 t4 vss {0.15f*wscale}
Cw_out out vss {0.15f*wscale}
Cw_sp sp vss {0.15f*wscale}
Cw_a a vss {0.15f*wscale}
Cw_c0 c0 vss {0.15f*wscale}
Cw_c1 c1 vss {0.15f*wscale}
Cw_c2 c2 vss {0.15f*wscale}
Cw_c3 c3 vss {0.15f*wscale}
Cw_c4 c4 vss {0.15f*wscale}
.ends dcc
