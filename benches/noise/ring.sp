* BORET noise bench: the ring with its loads at a fixed vctrl, charge kicks on its stage nodes
.include setup.spice

* supplies
Vdd vdd 0 {vdd}

* ring with its stage nodes brought out, loaded by div2 and dcc as in the loop
* divm loads only div2's output, which does not reach the ring, so it is left out
xring vctrl b0 b1 b2 b3 b4 b5 b6 vdd ring_out vdd 0 s1 s2 s3 ring_nodes
xdiv2 ring_out div2_out vdd 0 div2
xdcc ring_out iref_dcc t0 t1 t2 t3 t4 dcc_out vdd 0 dcc
xobuf dcc_out clk_out vdd 0 obuf
Cload clk_out 0 {20f*cscale}
Iref_dcc iref_dcc 0 10u

* dcc code 16, as in lock
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
run
wrdata wave.txt v(s1) v(s2) v(s3)
let tend = time[length(time)-1]
echo "tend = $&tend"
.endc
.end
