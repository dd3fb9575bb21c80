* loop_behav: BORET loop closed on behavioural blocks, N = 32, 100 ps phase step
.include ../build/behav/header.spice
.include ../analog/pll_top.sp
.include bias.sp
.include pfd.sp
.include cp.sp
.include lpf.sp
.include comp.sp
.include ring.sp
.include div2.sp
.include divm.sp
.include lockwin.sp
.include dcc.sp
.include dcdet.sp
.include obuf.sp

* supplies and static controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcal cal 0 0
Varm arm 0 {vdd}

* vsel = 01, vref 0.325 V
Vvsel0 vsel0 0 {vdd}
Vvsel1 vsel1 0 0

* band 117
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Vb2 b2 0 {vdd}
Vb3 b3 0 0
Vb4 b4 0 {vdd}
Vb5 b5 0 {vdd}
Vb6 b6 0 {vdd}

* M = 16
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 0
Vm4 m4 0 {vdd}

* duty trim 16
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}

* offset trims 37
Vtp0 tp0 0 {vdd}
Vtp1 tp1 0 0
Vtp2 tp2 0 {vdd}
Vtp3 tp3 0 0
Vtp4 tp4 0 0
Vtp5 tp5 0 {vdd}
Vtn0 tn0 0 {vdd}
Vtn1 tn1 0 0
Vtn2 tn2 0 {vdd}
Vtn3 tn3 0 0
Vtn4 tn4 0 0
Vtn5 tn5 0 {vdd}

* reference, first rising edge 100 ps after the first fb edge (3.804 ns)
Vref ref_source 0 PULSE(0 {vdd} 3.8937n 20p 20p 1.98n 4n)
Rref ref_source ref 50

* pfd held idle until 3 ns
* The divider starts in count 0, so fb rises once right after time zero. Holding the pfd off until
* 3 ns keeps that edge from opening a 3.8 ns dn pulse before the first compared edge.
Vpfd_en pfd_en 0 PWL(0 0 3n 0 3.02n {vdd})

xtop ref en cal vsel0 vsel1 pfd_en arm b0 b1 b2 b3 b4 b5 b6 m0 m1 m2 m3 m4
+ t0 t1 t2 t3 t4 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ clk_out fb inwin dc_hi trip_p trip_n fire_p fire_n vctrl vc1 vdd 0 pll_top
Cload clk_out 0 20f

* lock voltage of band 117 at 8.0 GHz
* The filter has no DC path while cal is low, so the run starts from these values with uic.
.ic v(vctrl)=0.332448 v(vc1)=0.332448
.tran 2.5p 258n 0 2.5p uic

.control
set numdgt=15
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata loop_behav.dat v(ref) v(fb) v(clk_out) v(vctrl) v(vc1) v(fire_p) v(fire_n)
.endc
.end
