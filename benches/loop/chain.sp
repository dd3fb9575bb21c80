* BORET loop bench: ring and feedback divider at a fixed vctrl
.include setup.spice

* supplies
Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* ring, its loads and the divider chain
xring vctrl b0 b1 b2 b3 b4 b5 b6 vdd ring_out vdd 0 ring
xdiv2 ring_out div2_out vdd 0 div2
xdivm div2_out m0 m1 m2 m3 m4 fb vdd 0 divm
xdcc ring_out iref_dcc t0 t1 t2 t3 t4 dcc_out vdd 0 dcc
xobuf dcc_out clk_out vdd 0 obuf
Cload clk_out 0 {20f*cscale}
Iref_dcc iref_dcc 0 10u

* fb's loads in the loop: PFD and lock window inputs
Nfb_p1 fb_load1 fb vdd vdd pmos_lvt l=20n nfin=2
Nfb_n1 fb_load1 fb 0 0 nmos_lvt l=20n nfin=2
Nfb_p2 fb_load2 fb vdd vdd pmos_lvt l=20n nfin=2
Nfb_n2 fb_load2 fb 0 0 nmos_lvt l=20n nfin=2
Cfb_load1 fb_load1 0 1f
Cfb_load2 fb_load2 0 1f

* reference driver as in the loop decks, idle here
Vref_src ref_src 0 PULSE(0 {vdd} {tref_src} 20p 20p 1.98n 4n)
Nrd_p1 ref_mid ref_src vdd_bench vdd_bench pmos_lvt l=20n nfin=4
Nrd_n1 ref_mid ref_src 0 0 nmos_lvt l=20n nfin=4
Cref_mid ref_mid 0 0.5f
Nrd_p2 ref ref_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=8
Nrd_n2 ref ref_mid 0 0 nmos_lvt l=20n nfin=8
Cref ref 0 2f

* fixed control
Vctrl vctrl 0 {vctrl}

.control
run
let tend = time[length(time)-1]
echo "tend = $&tend"
* in batch mode ngspice runs the analysis once more after this section when the deck
* holds .meas lines, so the run ends here
quit
.endc
.end
