* div2: TSPC divide-by-two
.subckt div2 clk out vdd vss

* input stage, open while clk is low
Nmp1 a q vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: precharges x inside the low phase at 12 GHz
Nmp2 x clk a vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: in series with mp1
Nmn1 x q vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: x only needs to fall, pmos pair sets the speed

* dynamic stage, evaluates while clk is high
Nmp3 y clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: restores y in the low half
Nmn2 y x b vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: discharges y early in the high half
Nmn3 b clk vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: foot, matches mn2

* output stage
Nmp4 q y vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: q feeds back and drives the buffer
Nmn4 q clk c vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: clocked pull-down
Nmn5 c y vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: stacked with mn4

* output buffer
Nmp6 out q vdd vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 4 fins: drives the divm clock tree, about 3 fF
Nmn6 out q vss vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3 fins: balances the rise and fall of out

Cw_clk clk vss {0.15f*wscale}
Cw_out out vss {0.15f*wscale}
Cw_a a vss {0.15f*wscale}
Cw_b b vss {0.15f*wscale}
Cw_c c vss {0.15f*wscale}
Cw_x x vss {0.15f*wscale}
Cw_y y vss {0.15f*wscale}
Cw_q q vss {0.15f*wscale}
.ends div2
