* BORET ring bench: one band under a vctrl staircase, with the loop's loads
.include setup.spice

* supplies, the ring on its own so that its power can be read
Vdd vdd 0 {vdd}
Vring vdd_ring 0 {vdd}

* ring and its loads as in the loop
xring vctrl b0 b1 b2 b3 b4 b5 b6 vdd ring_out vdd_ring 0 ring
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

* divider ratio 16 and dcc code 16, as in lock at 8 GHz
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 0
Vm4 m4 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}

.control
run
wrdata ring_out.txt v(ring_out)
let tend = time[length(time)-1]
echo "tend = $&tend"
* in batch mode ngspice runs the analysis once more after this section when the deck
* holds .meas lines, so the run ends here
quit
.endc
.end
