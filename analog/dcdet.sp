* dcdet: duty detector
.subckt dcdet in hi vdd vss

* duty average and reference
* The unequal edge shapes of clk_out put its average under vdd times its duty cycle, by 1.5 mV
* at tt, 3.9 mV at ss and 0.6 mV at ff. Rtop is 1.45 % high, so mid sits 2.5 mV under vdd/2 and
* the trip is centred on that spread rather than on tt.
* The tap is 20 kohm, not 100 kohm like the average, because the pair's 5 fF of gate-drain
* capacitance kicks mid as o1 swings and the tap must drain that within a trim decision.
* Cmid keeps the tap's time constant equal to the average's (6.1 ns with the pair's gate).
Ravg in avg {100k*rscale}
Cavg avg vss {50f*cscale}
Rtop vdd mid {40.58k*rscale}
Rbot mid vss {40k*rscale}
Cmid mid vss {290f*cscale}

* bias
Rbias vdd vbn {80k*rscale}
Nmb vbn vbn vss vss nmos_lvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ diode for about 5 uA

* input stage
* Pair and mirror both run in weak inversion at about 22 nA a fin, where gm/ID is near its ceiling
* for either type, so the mirror's offset reaches the input almost undivided and it needs as many
* fins as the pair. With 30 mV over sqrt(nfin) a device, the input sees 2.7 to 2.8 mV at one
* sigma at every corner (0.39 % of duty at tt).
Nmt tail vbn vss vss nmos_lvt l=40n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ four times the diode: 20 uA tail, 0.08 mV at the input
Nm1 d1 avg tail vss nmos_lvt l=40n nfin=448 asej=4.95e-14 adej=4.95e-14 psej=1.523e-05 pdej=1.523e-05 $ 448 fins: 30 mV / sqrt(448) = 1.42 mV at the input
Nm2 o1 mid tail vss nmos_lvt l=40n nfin=448 asej=4.95e-14 adej=4.95e-14 psej=1.523e-05 pdej=1.523e-05 $ same as Nm1
* rvt and l=80n keep the mirror's source-gate drop above 0.1 V at ss and 125 C. On lvt it fell to
* 60 mV there, left the diode out of saturation and cut the first stage's gain to about 3.
Nm3 d1 d1 vdd vdd pmos_rvt l=80n nfin=448 asej=4.95e-14 adej=4.95e-14 psej=1.523e-05 pdej=1.523e-05 $ 1.42 mV times gm3/gm1 = 0.92: 1.3 mV at the input
Nm4 o1 d1 vdd vdd pmos_rvt l=80n nfin=448 asej=4.95e-14 adej=4.95e-14 psej=1.523e-05 pdej=1.523e-05 $ same as Nm3

* gain stage
Nm5 o2 o1 vdd vdd pmos_rvt l=80n nfin=224 asej=2.475e-14 adej=2.475e-14 psej=7.616e-06 pdej=7.616e-06 $ half of Nm4 at half its current: no systematic offset
Nm6 o2 vbn vss vss nmos_lvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ same as the diode: 5 uA, 0.15 mV at the input

* output inverter
Nm7 hi o2 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: hi is read at 250 MHz
Nm8 hi o2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin

* wire load
Cw_in in vss {0.15f*wscale}
Cw_hi hi vss {0.15f*wscale}
Cw_avg avg vss {0.15f*wscale}
Cw_mid mid vss {0.15f*wscale}
Cw_vbn vbn vss {0.15f*wscale}
Cw_tail tail vss {0.15f*wscale}
Cw_d1 d1 vss {0.15f*wscale}
Cw_o1 o1 vss {0.15f*wscale}
Cw_o2 o2 vss {0.15f*wscale}
.ends dcdet
