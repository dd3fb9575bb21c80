* BORET spur bench: the ring at the lock point with its loads, for the bias of its vctrl input
.include setup.spice

Vdd vdd 0 {vdd}

* ring and its loads as joined in pll_top, the divider at M = 16 and the corrector at code 8
xring vctrl b0 b1 b2 b3 b4 b5 b6 vdd ring_out vdd 0 ring
xdiv2 ring_out div2_out vdd 0 div2
xdivm div2_out 0 0 0 0 vdd fb vdd 0 divm
xdcc ring_out iref_dcc 0 0 0 0 vdd dcc_out vdd 0 dcc
xobuf dcc_out clk_out vdd 0 obuf
Cload clk_out 0 {20f*cscale}
Iref_dcc iref_dcc 0 10u
Cw_ring_out ring_out 0 {0.15f*wscale}
Cw_div2_out div2_out 0 {0.15f*wscale}
Cw_dcc_out dcc_out 0 {0.15f*wscale}
Cfb_load fb 0 2f

Vctrl vctrl 0 {vctrl}

.control
run
let tend = time[length(time)-1]
echo "tend = $&tend"
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(ring_out) v(ring_d) v(ring_s) v(ring_b)
.endc
.end
