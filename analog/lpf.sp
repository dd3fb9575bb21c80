* lpf: loop filter with cal switches
.subckt lpf vctrl vc1 vref cal vdd vss

* filter
R1 vctrl vc1 {13.4k*rscale}
C1 vc1 vss {4.5p*cscale}
C2 vctrl vss {0.22p*cscale}

* cal inverter
Nmcn calb cal vss vss nmos_rvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: drives four switch gates, DC only
Nmcp calb cal vdd vdd pmos_rvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: drives four switch gates, DC only

* vctrl switch
Nmsn1 vctrl cal vref vss nmos_rvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 4 fins: C2 settles in ns, little junction cap on vctrl
Nmsp1 vctrl calb vref vdd pmos_rvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 4 fins: carries the switch at vref 0.45 V

* vc1 switch
Nmsn2 vc1 cal vref vss nmos_rvt l=20n nfin=12 asej=1.326e-15 adej=1.326e-15 psej=4.08e-07 pdej=4.08e-07 $ 12 fins: C1 settles within 100 ns at ss and 0.45 V
Nmsp2 vc1 calb vref vdd pmos_rvt l=20n nfin=12 asej=1.326e-15 adej=1.326e-15 psej=4.08e-07 pdej=4.08e-07 $ 12 fins: carries the switch at vref 0.45 V

* wire load
Cw_vctrl vctrl vss {0.15f*wscale}
Cw_vc1 vc1 vss {0.15f*wscale}
Cw_vref vref vss {0.15f*wscale}
Cw_cal cal vss {0.15f*wscale}
Cw_calb calb vss {0.15f*wscale}
.ends lpf
