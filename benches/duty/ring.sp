* BORET duty bench: the ring at its 8 GHz band, loaded as in the loop
.include setup.spice

Vdd vdd 0 {vdd}

* ring and its loads
xring vctrl b0 b1 b2 b3 b4 b5 b6 vdd ring_out vdd 0 ring
xdiv2 ring_out div2_out vdd 0 div2
xdivm div2_out 0 0 0 0 vdd fb vdd 0 divm
xdcc ring_out iref_dcc 0 0 0 0 vdd dcc_out vdd 0 dcc
Iref_dcc iref_dcc 0 10u
xobuf dcc_out clk_out vdd 0 obuf
Cload clk_out 0 {20f*cscale}
xdet clk_out dc_hi vdd 0 dcdet
Cw_ring_out ring_out 0 {0.15f*wscale}
Cw_div2_out div2_out 0 {0.15f*wscale}
Cw_dcc_out dcc_out 0 {0.15f*wscale}
Cw_iref_dcc iref_dcc 0 {0.15f*wscale}

.ic v(xring.s1)=0

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata ring.txt v(xring.s3) v(ring_out)
let tend = time[length(time)-1]
echo "tend = $&tend"
.endc
.end
