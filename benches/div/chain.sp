* BORET div bench: ring at a fixed band and control driving the feedback divider
.include setup.spice

.subckt load in vdd vss
Nlp out in vdd vdd pmos_lvt l=20n nfin=2
Nln out in vss vss nmos_lvt l=20n nfin=2
Cl out vss 0.5f
.ends load

Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* ring and its loads as in the loop
xring vctrl b0 b1 b2 b3 b4 b5 b6 vdd ring_out vdd 0 ring
xdiv2 ring_out div2_out vdd 0 div2
xdivm div2_out m0 m1 m2 m3 m4 fb vdd 0 divm
xdcc ring_out iref_dcc t0 t1 t2 t3 t4 dcc_out vdd 0 dcc
xobuf dcc_out clk_out vdd 0 obuf
Cload clk_out 0 {20f*cscale}
Iref_dcc iref_dcc 0 10u

* fb loaded by the PFD and the lock window, the reference held low
Vref_src ref_src 0 0
Nrd_p1 ref_mid ref_src vdd_bench vdd_bench pmos_lvt l=20n nfin=4
Nrd_n1 ref_mid ref_src 0 0 nmos_lvt l=20n nfin=4
Nrd_p2 ref ref_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=8
Nrd_n2 ref ref_mid 0 0 nmos_lvt l=20n nfin=8
Cref ref 0 2f
xpfd ref fb vdd up upb dn dnb vdd 0 pfd
xlockwin ref fb inwin vdd 0 lockwin
xload_up up vdd_bench 0 load
xload_upb upb vdd_bench 0 load
xload_dn dn vdd_bench 0 load
xload_dnb dnb vdd_bench 0 load
xload_inwin inwin vdd_bench 0 load

Vctrl vctrl 0 {vctrl}

.control
run
let tend = time[length(time) - 1]
echo "tend = $&tend"
set numdgt = 12
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ring_out) v(div2_out) v(fb)
.endc
.end
