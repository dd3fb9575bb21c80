* dcdet: duty detector
.subckt dcdet in hi vdd vss

* duty average and reference
* Rtop is 1 % high to put mid 2 mV under vdd/2, which cancels the offset that the
* unequal edge shapes of clk_out give its average.
Ravg in avg {100k*rscale}
Cavg avg vss {50f*cscale}
Rtop vdd mid {202k*rscale}
Rbot mid vss {200k*rscale}
Cmid mid vss {50f*cscale}

* bias
Rbias vdd vbn {80k*rscale}
Nmb vbn vbn vss vss nmos_lvt l=40n nfin=2        $ diode for about 5 uA

* input stage
Nmt tail vbn vss vss nmos_lvt l=40n nfin=4       $ twice the diode: 10 uA tail
Nm1 d1 avg tail vss nmos_lvt l=40n nfin=8        $ 8 fins, 40n: offset well under 2 mV before mismatch
Nm2 o1 mid tail vss nmos_lvt l=40n nfin=8        $ same as Nm1
Nm3 d1 d1 vdd vdd pmos_lvt l=40n nfin=2          $ mirror load, 40n for output resistance
Nm4 o1 d1 vdd vdd pmos_lvt l=40n nfin=2          $ same as Nm3

* gain stage
Nm5 o2 o1 vdd vdd pmos_lvt l=40n nfin=4          $ twice Nm4, so it balances Nm6 with no systematic offset
Nm6 o2 vbn vss vss nmos_lvt l=40n nfin=4         $ same as the tail

* output inverter
Nm7 hi o2 vss vss nmos_lvt l=20n nfin=1          $ 1 fin: hi is read at 250 MHz
Nm8 hi o2 vdd vdd pmos_lvt l=20n nfin=1          $ 1 fin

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
