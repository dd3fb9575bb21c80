dcdet duty error at nominal devices: clk_out from the corrector and buffer at 8 GHz
.include header.spice
.include cells.spice
.include run.spice
.param period=125p edge=15p

Vdd vdd 0 {vdd}

* clock driver with real edges
Vsrc src 0 PULSE(0 {vdd} 0 {edge} {edge} {duty*period-edge} {period})
Ndrv1n drv1 src 0 0 nmos_lvt l=20n nfin=2
Ndrv1p drv1 src vdd vdd pmos_lvt l=20n nfin=2
Ndrv2n drv2 drv1 0 0 nmos_lvt l=20n nfin=4
Ndrv2p drv2 drv1 vdd vdd pmos_lvt l=20n nfin=4

* output path at trim code 16, as in the loop
xdcc drv2 iref_dcc 0 0 0 0 vdd dcc_out vdd 0 dcc
Iref_dcc iref_dcc 0 10u
xobuf dcc_out clk_out vdd 0 obuf
Cload clk_out 0 {20f*cscale}
xdet clk_out hi vdd 0 dcdet

* averages preset near their end values to shorten the run
.ic v(xdet.avg)={duty*vdd} v(xdet.mid)={vdd*200/402}
.tran 1p {tstop} {tstart} 1p

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk_out) v(xdet.avg) v(xdet.mid) v(hi)
let tend = time[length(time)-1]
echo "tend = $&tend"
.endc
.end
