* BORET comp bench: offset trim as the sequencer runs it, continuing the filter's settling
.include setup.spice
.include core.sp

.model bench_switch sw vt=0.35 vh=0 ron=100 roff=1e13

* offset trim, MSB first, one decision every five reference cycles
* The bench stands in for the sequencer here. Bit b is set for its trial (trial_b), trip is
* sampled onto hold at the trial's end (sample_b), and the bit then keeps that decision (after_b)
* until the codes in use, the trip code plus 1 plus extra, are applied (final). The RC on each line
* stands in for the logic's output. trip is copied before the sample switch, so the hold
* capacitor's charge never lands on the amplifier's output.

Ecopy_p copy_p 0 trip_p 0 1
Ssample_p0 copy_p hold_p0 sample0 0 bench_switch
Chold_p0 hold_p0 0 10f
Ssample_p1 copy_p hold_p1 sample1 0 bench_switch
Chold_p1 hold_p1 0 10f
Ssample_p2 copy_p hold_p2 sample2 0 bench_switch
Chold_p2 hold_p2 0 10f
Ssample_p3 copy_p hold_p3 sample3 0 bench_switch
Chold_p3 hold_p3 0 10f
Ssample_p4 copy_p hold_p4 sample4 0 bench_switch
Chold_p4 hold_p4 0 10f
Ssample_p5 copy_p hold_p5 sample5 0 bench_switch
Chold_p5 hold_p5 0 10f
Bcode_p code_p 0 V = 1*u(v(hold_p0)-{vdd/2}) + 2*u(v(hold_p1)-{vdd/2}) + 4*u(v(hold_p2)-{vdd/2}) + 8*u(v(hold_p3)-{vdd/2}) + 16*u(v(hold_p4)-{vdd/2}) + 32*u(v(hold_p5)-{vdd/2})
Btp0 tp0_set 0 V = {vdd}*(v(trial0) + v(after0)*u(v(hold_p0)-{vdd/2}) + v(final)*(floor((v(code_p)+1+{extra})/1+0.001)-2*floor((v(code_p)+1+{extra})/2+0.001)))
Rtp0 tp0_set tp0 1k
Ctp0 tp0 0 20f
Btp1 tp1_set 0 V = {vdd}*(v(trial1) + v(after1)*u(v(hold_p1)-{vdd/2}) + v(final)*(floor((v(code_p)+1+{extra})/2+0.001)-2*floor((v(code_p)+1+{extra})/4+0.001)))
Rtp1 tp1_set tp1 1k
Ctp1 tp1 0 20f
Btp2 tp2_set 0 V = {vdd}*(v(trial2) + v(after2)*u(v(hold_p2)-{vdd/2}) + v(final)*(floor((v(code_p)+1+{extra})/4+0.001)-2*floor((v(code_p)+1+{extra})/8+0.001)))
Rtp2 tp2_set tp2 1k
Ctp2 tp2 0 20f
Btp3 tp3_set 0 V = {vdd}*(v(trial3) + v(after3)*u(v(hold_p3)-{vdd/2}) + v(final)*(floor((v(code_p)+1+{extra})/8+0.001)-2*floor((v(code_p)+1+{extra})/16+0.001)))
Rtp3 tp3_set tp3 1k
Ctp3 tp3 0 20f
Btp4 tp4_set 0 V = {vdd}*(v(trial4) + v(after4)*u(v(hold_p4)-{vdd/2}) + v(final)*(floor((v(code_p)+1+{extra})/16+0.001)-2*floor((v(code_p)+1+{extra})/32+0.001)))
Rtp4 tp4_set tp4 1k
Ctp4 tp4 0 20f
Btp5 tp5_set 0 V = {vdd}*(v(trial5) + v(after5)*u(v(hold_p5)-{vdd/2}) + v(final)*(floor((v(code_p)+1+{extra})/32+0.001)-2*floor((v(code_p)+1+{extra})/64+0.001)))
Rtp5 tp5_set tp5 1k
Ctp5 tp5 0 20f

Ecopy_n copy_n 0 trip_n 0 1
Ssample_n0 copy_n hold_n0 sample0 0 bench_switch
Chold_n0 hold_n0 0 10f
Ssample_n1 copy_n hold_n1 sample1 0 bench_switch
Chold_n1 hold_n1 0 10f
Ssample_n2 copy_n hold_n2 sample2 0 bench_switch
Chold_n2 hold_n2 0 10f
Ssample_n3 copy_n hold_n3 sample3 0 bench_switch
Chold_n3 hold_n3 0 10f
Ssample_n4 copy_n hold_n4 sample4 0 bench_switch
Chold_n4 hold_n4 0 10f
Ssample_n5 copy_n hold_n5 sample5 0 bench_switch
Chold_n5 hold_n5 0 10f
Bcode_n code_n 0 V = 1*u(v(hold_n0)-{vdd/2}) + 2*u(v(hold_n1)-{vdd/2}) + 4*u(v(hold_n2)-{vdd/2}) + 8*u(v(hold_n3)-{vdd/2}) + 16*u(v(hold_n4)-{vdd/2}) + 32*u(v(hold_n5)-{vdd/2})
Btn0 tn0_set 0 V = {vdd}*(v(trial0) + v(after0)*u(v(hold_n0)-{vdd/2}) + v(final)*(floor((v(code_n)+1+{extra})/1+0.001)-2*floor((v(code_n)+1+{extra})/2+0.001)))
Rtn0 tn0_set tn0 1k
Ctn0 tn0 0 20f
Btn1 tn1_set 0 V = {vdd}*(v(trial1) + v(after1)*u(v(hold_n1)-{vdd/2}) + v(final)*(floor((v(code_n)+1+{extra})/2+0.001)-2*floor((v(code_n)+1+{extra})/4+0.001)))
Rtn1 tn1_set tn1 1k
Ctn1 tn1 0 20f
Btn2 tn2_set 0 V = {vdd}*(v(trial2) + v(after2)*u(v(hold_n2)-{vdd/2}) + v(final)*(floor((v(code_n)+1+{extra})/4+0.001)-2*floor((v(code_n)+1+{extra})/8+0.001)))
Rtn2 tn2_set tn2 1k
Ctn2 tn2 0 20f
Btn3 tn3_set 0 V = {vdd}*(v(trial3) + v(after3)*u(v(hold_n3)-{vdd/2}) + v(final)*(floor((v(code_n)+1+{extra})/8+0.001)-2*floor((v(code_n)+1+{extra})/16+0.001)))
Rtn3 tn3_set tn3 1k
Ctn3 tn3 0 20f
Btn4 tn4_set 0 V = {vdd}*(v(trial4) + v(after4)*u(v(hold_n4)-{vdd/2}) + v(final)*(floor((v(code_n)+1+{extra})/16+0.001)-2*floor((v(code_n)+1+{extra})/32+0.001)))
Rtn4 tn4_set tn4 1k
Ctn4 tn4 0 20f
Btn5 tn5_set 0 V = {vdd}*(v(trial5) + v(after5)*u(v(hold_n5)-{vdd/2}) + v(final)*(floor((v(code_n)+1+{extra})/32+0.001)-2*floor((v(code_n)+1+{extra})/64+0.001)))
Rtn5 tn5_set tn5 1k
Ctn5 tn5 0 20f

.control
run
let tend = time[length(time) - 1]
echo "tend = $&tend"
set numdgt = 12
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vctrl) v(vc1) v(vref) v(trip_p) v(trip_n) v(code_p) v(code_n) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5)
.endc
.end
