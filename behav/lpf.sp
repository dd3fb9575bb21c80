* lpf: loop filter with calibration switches
.subckt lpf vctrl vc1 vref cal vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/10m))}

R1 vctrl vc1 {13.4k*rscale}
C1 vc1 vss {4.5p*cscale}
C2 vctrl vss {0.22p*cscale}

* cal switches, 1 kohm each
Bcal_vctrl vref vctrl I = high(v(cal,vss))*v(vref,vctrl)/1k
Bcal_vc1 vref vc1 I = high(v(cal,vss))*v(vref,vc1)/1k

Ccal cal vss 0.5f
.ends lpf
