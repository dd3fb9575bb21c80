* obuf: clock output buffer
.subckt obuf in out vdd vss

* predriver
* The predriver's weak pull-up delays clk_out's fall and lifts its duty cycle, which centres the
* corrector's trim on the ring's own duty cycle at ring_out (46 % at tt, 44.3 % at ss, 47.3 % at
* ff). Being a gate delay, the lift grows at ss and shrinks at ff, as the ring's shortfall does.
Nm1n mid in vss vss nmos_lvt l=20n nfin=7        $ 7 fins: with Nm1p, sets the lift at each corner
Nm1p mid in vdd vdd pmos_lvt l=20n nfin=4        $ 4 fins: slow rise of mid delays clk_out's fall

* output stage
Nm2n out mid vss vss nmos_lvt l=20n nfin=28      $ 28 fins: 20 fF falls 90-10 in 17 ps at tt
Nm2p out mid vdd vdd pmos_lvt l=20n nfin=32      $ 32 fins: rise nearly as fast as the fall

* wire load
Cw_in in vss {0.15f*wscale}
Cw_mid mid vss {0.15f*wscale}
Cw_out out vss {0.15f*wscale}
.ends obuf
