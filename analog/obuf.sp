* obuf: clock output buffer
.subckt obuf in out vdd vss

* predriver
Nm1n mid in vss vss nmos_lvt l=20n nfin=8        $ 8 fins: fan-out of 4 into the output stage
Nm1p mid in vdd vdd pmos_lvt l=20n nfin=8        $ 8 fins: pmos_lvt is nearly as strong as nmos_lvt

* output stage
Nm2n out mid vss vss nmos_lvt l=20n nfin=28      $ 28 fins: 20 fF falls 90-10 in 15 ps
Nm2p out mid vdd vdd pmos_lvt l=20n nfin=32      $ 32 fins: rise nearly as fast as the fall

* wire load
Cw_in in vss {0.15f*wscale}
Cw_mid mid vss {0.15f*wscale}
Cw_out out vss {0.15f*wscale}
.ends obuf
