* BORET duty bench: corrector, buffer and detector under a staircase of trim codes
.include setup.spice

Vdd vdd 0 {vdd}

* driver: a copy of the ring's output buffer, fed with the ring's last stage
Ndrv1n drv_mid s3 0 0 nmos_lvt l=20n nfin={drv1n}
Ndrv1p drv_mid s3 vdd vdd pmos_lvt l=20n nfin={drv1p}
Ndrv2n drv drv_mid 0 0 nmos_lvt l=20n nfin={drv2n}
Ndrv2p drv drv_mid vdd vdd pmos_lvt l=20n nfin={drv2p}
Cw_drv_mid drv_mid 0 {0.15f*wscale}

* output path and the driver's loads as in the loop
xdiv2 drv div2_out vdd 0 div2
xdcc drv iref_dcc t0 t1 t2 t3 t4 dcc_out vdd 0 dcc
Iref_dcc iref_dcc 0 10u
xobuf dcc_out clk_out vdd 0 obuf
Cload clk_out 0 {20f*cscale}
xdet clk_out dc_hi vdd 0 dcdet
Cw_drv drv 0 {0.15f*wscale}
Cw_div2_out div2_out 0 {0.15f*wscale}
Cw_dcc_out dcc_out 0 {0.15f*wscale}
Cw_iref_dcc iref_dcc 0 {0.15f*wscale}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata path.txt v(drv) v(clk_out)
let tend = time[length(time)-1]
echo "tend = $&tend"
.endc
.end
