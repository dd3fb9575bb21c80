* BORET loop bench: the whole loop on transistors, the bench's fixed parts

* supplies, the loop's own measured alone
Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* reference driver
Nrd_p1 ref_mid ref_src vdd_bench vdd_bench pmos_lvt l=20n nfin=4
Nrd_n1 ref_mid ref_src 0 0 nmos_lvt l=20n nfin=4
Cref_mid ref_mid 0 0.5f
Nrd_p2 ref ref_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=8
Nrd_n2 ref ref_mid 0 0 nmos_lvt l=20n nfin=8
Cref ref 0 2f

* loop
xdut ref en cal vsel0 vsel1 pfd_en arm b0 b1 b2 b3 b4 b5 b6 m0 m1 m2 m3 m4
+ t0 t1 t2 t3 t4 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ clk_out fb inwin dc_hi trip_p trip_n fire_p fire_n vctrl vc1 vdd 0 pll_top
Cload clk_out 0 {20f*cscale}

* logic levels held by the bench
Ven en 0 {vdd}
Vcal cal 0 0
Vvsel0 vsel0 0 {vdd}
Vvsel1 vsel1 0 0
