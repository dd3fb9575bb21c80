* lpf whose R1 has no corner scale
.subckt lpf vctrl vc1 vref cal vdd vss
R1 vctrl vc1 13.4k
C1 vc1 vss {4.5p*cscale}
C2 vctrl vss {0.22p*cscale}
.ends lpf
