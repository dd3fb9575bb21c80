* BORET loop bench: the whole loop on transistors
.include setup.spice

* supplies, the loop's own measured alone
Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* reference driver
Vref_src ref_src 0 PULSE(0 {vdd} {tref_src} 20p 20p 1.98n 4n)
Nrd_p1 ref_mid ref_src vdd_bench vdd_bench pmos_lvt l=20n nfin=4
Nrd_n1 ref_mid ref_src 0 0 nmos_lvt l=20n nfin=4
Cref_mid ref_mid 0 0.5f
Nrd_p2 ref ref_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=8
Nrd_n2 ref ref_mid 0 0 nmos_lvt l=20n nfin=8
Cref ref 0 2f

* loop
xdut ref en cal vsel0 vsel1 pfd_en arm b0 b1 b2 b3 b4 b5 m0 m1 m2 m3 m4
+ t0 t1 t2 t3 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ clk_out fb inwin dc_hi trip_p trip_n fire_p fire_n vctrl vc1 vdd 0 pll_top
Cload clk_out 0 {20f*cscale}

* logic levels held by the bench
Ven en 0 {vdd}
Vcal cal 0 0
Vvsel0 vsel0 0 {vdd}
Vvsel1 vsel1 0 0
Vpfd_en pfd_en 0 PWL(0 0 {tpfd_en} 0 {tpfd_en+20p} {vdd})
Varm arm 0 PWL(0 0 {tpfd_en} 0 {tpfd_en+20p} {arm*vdd})

* strike at the pump output
Istrike 0 vctrl EXP(0 {strike_peak} {tstrike} 10p {tstrike} 100p)

.control
run
let tend = time[length(time)-1]
echo "tend = $&tend"
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(fb) v(clk_out) v(vctrl) v(vc1) v(inwin) v(fire_p) v(fire_n) v(trip_p) v(trip_n) i(vdd)
.endc
.end
