* BORET div bench: PFD and lock window driven with known edge offsets
.include setup.spice

.subckt drv in out vdd vss
Nd_p1 mid in vdd vdd pmos_lvt l=20n nfin=4
Nd_n1 mid in vss vss nmos_lvt l=20n nfin=4
Cmid mid vss 0.5f
Nd_p2 out mid vdd vdd pmos_lvt l=20n nfin=8
Nd_n2 out mid vss vss nmos_lvt l=20n nfin=8
Cout out vss 2f
.ends drv

.subckt load in vdd vss
Nlp out in vdd vdd pmos_lvt l=20n nfin=2
Nln out in vss vss nmos_lvt l=20n nfin=2
Cl out vss 0.5f
.ends load

Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* the same driver for both inputs, so the offsets at the pins follow the sources
xdrv_ref ref_src ref vdd_bench 0 drv
xdrv_fb fb_src fb vdd_bench 0 drv
xpfd ref fb vdd up upb dn dnb vdd 0 pfd
xlockwin ref fb inwin vdd 0 lockwin
xload_up up vdd_bench 0 load
xload_upb upb vdd_bench 0 load
xload_dn dn vdd_bench 0 load
xload_dnb dnb vdd_bench 0 load
xload_inwin inwin vdd_bench 0 load

.control
run
let tend = time[length(time) - 1]
echo "tend = $&tend"
set numdgt = 12
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(fb) v(up) v(dn) v(inwin)
.endc
.end
