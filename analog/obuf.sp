* obuf: clock output buffer
.subckt obuf in out vdd vss

* predriver
* The predriver's weak pull-up delays clk_out's fall and lifts its duty cycle, which centres the
* corrector's trim on the ring's own duty cycle at ring_out (46 % at tt, 44.3 % at ss, 47.3 % at
* ff). Being a gate delay, the lift grows at ss and shrinks at ff, as the ring's shortfall does.
Nm1n mid in vss vss nmos_lvt l=20n nfin=7 asej=7.735e-16 adej=7.735e-16 psej=2.38e-07 pdej=2.38e-07 $ 7 fins: with Nm1p, sets the lift at each corner
Nm1p mid in vdd vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 4 fins: slow rise of mid delays clk_out's fall

* output stage
Nm2n out mid vss vss nmos_lvt l=20n nfin=28 asej=3.094e-15 adej=3.094e-15 psej=9.52e-07 pdej=9.52e-07 $ 28 fins: 20 fF falls 90-10 in 17 ps at tt
Nm2p out mid vdd vdd pmos_lvt l=20n nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06 $ 32 fins: rise nearly as fast as the fall

* wire load
Cw_in in vss {0.15f*wscale}
Cw_mid mid vss {0.15f*wscale}
Cw_out out vss {0.15f*wscale}
.ends obuf
