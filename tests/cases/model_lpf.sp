* lpf as the model bench reads it, typed in for its tests
.subckt other a vss
R1 a vss {1k*rscale}
.ends other
.subckt lpf vctrl vc1 vref cal vdd vss
R1 vctrl vc1 {13.4k*rscale}
C1 vc1 vss {4.5p*cscale}
C2 vctrl vss {0.22p*cscale}
Cw_vctrl vctrl vss {0.15f*wscale}
.ends lpf
