* BORET case: strike on vctrl at a common mode, armed and held off, with quiet twins
.include header.spice
.include setup.spice

.param i0={11f/90p} tstrike=1.02n tstop=11.02n

* The operating point of the six copies failed at ff with the default solver and converges with KLU.
.options klu

* one filter and compensator with its own bias, up/dn drivers and strike source
.subckt strike_bench vdd pulse vctrl vc1 up dn trip_p trip_n fire_p fire_n
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 armed=0 charge=0
xbias vdd vsel0 vsel1 iref_cp iref_comp iref_dcc vref vdd 0 bias
Vsel0 vsel0 0 {vdd*vsel0}
Vsel1 vsel1 0 {vdd*vsel1}
Nload_cp iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=8
Nload_dcc iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=8
xlpf vctrl vc1 vref 0 vdd 0 lpf
xcomp vctrl vc1 up dn arm vdd iref_comp tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd 0 comp
* arm rises after the operating point, because an armed op can fail to converge through the
* fire-to-threshold feedback
Varm arm 0 PWL(0 0 0.2n 0 0.25n {vdd*armed})

* up and dn drivers
Nup_p1 up_mid pulse vdd vdd pmos_lvt l=20n nfin=4
Nup_n1 up_mid pulse 0 0 nmos_lvt l=20n nfin=4
Nup_p2 up up_mid vdd vdd pmos_lvt l=20n nfin=4
Nup_n2 up up_mid 0 0 nmos_lvt l=20n nfin=4
Ndn_p1 dn_mid pulse vdd vdd pmos_lvt l=20n nfin=4
Ndn_n1 dn_mid pulse 0 0 nmos_lvt l=20n nfin=4
Ndn_p2 dn dn_mid vdd vdd pmos_lvt l=20n nfin=4
Ndn_n2 dn dn_mid 0 0 nmos_lvt l=20n nfin=4
Cw_up up 0 {0.15f*wscale}
Cw_dn dn 0 {0.15f*wscale}
Cw_iref_comp iref_comp 0 {0.15f*wscale}
Cw_vref vref 0 {0.15f*wscale}

Is 0 vctrl EXP(0 {charge*i0} {tstrike} 10p {tstrike} 100p)
.ends strike_bench


Vdd vdd 0 {vdd}
Vpulse pulse 0 PULSE(0 {vdd} 1n 20p 20p 40p 100n)

Vtp0 tp0 0 {vdd*tp0}
Vtp1 tp1 0 {vdd*tp1}
Vtp2 tp2 0 {vdd*tp2}
Vtp3 tp3 0 {vdd*tp3}
Vtp4 tp4 0 {vdd*tp4}
Vtp5 tp5 0 {vdd*tp5}
Vtn0 tn0 0 {vdd*tn0}
Vtn1 tn1 0 {vdd*tn1}
Vtn2 tn2 0 {vdd*tn2}
Vtn3 tn3 0 {vdd*tn3}
Vtn4 tn4 0 {vdd*tn4}
Vtn5 tn5 0 {vdd*tn5}

* armed (a1) and held off (a0), strike up (p), down (n) and none (q)
xa1p vdd pulse vctrl_a1p vc1_a1p up_a1p dn_a1p trip_p_a1p trip_n_a1p fire_p_a1p fire_n_a1p
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 strike_bench armed=1 charge=1
xa1n vdd pulse vctrl_a1n vc1_a1n up_a1n dn_a1n trip_p_a1n trip_n_a1n fire_p_a1n fire_n_a1n
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 strike_bench armed=1 charge=-1
xa1q vdd pulse vctrl_a1q vc1_a1q up_a1q dn_a1q trip_p_a1q trip_n_a1q fire_p_a1q fire_n_a1q
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 strike_bench armed=1 charge=0
xa0p vdd pulse vctrl_a0p vc1_a0p up_a0p dn_a0p trip_p_a0p trip_n_a0p fire_p_a0p fire_n_a0p
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 strike_bench armed=0 charge=1
xa0n vdd pulse vctrl_a0n vc1_a0n up_a0n dn_a0n trip_p_a0n trip_n_a0n fire_p_a0n fire_n_a0n
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 strike_bench armed=0 charge=-1
xa0q vdd pulse vctrl_a0q vc1_a0q up_a0q dn_a0q trip_p_a0q trip_n_a0q fire_p_a0q fire_n_a0q
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 strike_bench armed=0 charge=0
.ic v(vctrl_a1p)={vcm} v(vc1_a1p)={vcm} v(vctrl_a1n)={vcm} v(vc1_a1n)={vcm}
.ic v(vctrl_a1q)={vcm} v(vc1_a1q)={vcm} v(vctrl_a0p)={vcm} v(vc1_a0p)={vcm}
.ic v(vctrl_a0n)={vcm} v(vc1_a0n)={vcm} v(vctrl_a0q)={vcm} v(vc1_a0q)={vcm}

.tran 1p {tstop} 0 2.5p
.csparam tstrike={tstrike}
.csparam tstop={tstop}
.csparam supply={vdd}

.control
run
let tend = time[length(time)-1]
echo "tend = $&tend"
let n = length(time)
let half = supply/2

* error integral of each strike run against its quiet twin
let e_a1p = abs(v(vctrl_a1p) - v(vctrl_a1q))
let e_a1n = abs(v(vctrl_a1n) - v(vctrl_a1q))
let e_a0p = abs(v(vctrl_a0p) - v(vctrl_a0q))
let e_a0n = abs(v(vctrl_a0n) - v(vctrl_a0q))
meas tran int_a1p integ e_a1p from=$&tstrike to=$&tstop
meas tran int_a1n integ e_a1n from=$&tstrike to=$&tstop
meas tran int_a0p integ e_a0p from=$&tstrike to=$&tstop
meas tran int_a0n integ e_a0n from=$&tstrike to=$&tstop
let ratio_p = int_a1p / int_a0p
let ratio_n = int_a1n / int_a0n
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"

* quiet twins must stay quiet
let q_a1 = 1e3*vecmax(abs(v(vctrl_a1q) - v(vc1_a1q)))
let q_a0 = 1e3*vecmax(abs(v(vctrl_a0q) - v(vc1_a0q)))
echo "quiet_a1_mv = $&q_a1"
echo "quiet_a0_mv = $&q_a0"
let fq = vecmax(v(fire_p_a1q)) + vecmax(v(fire_n_a1q))
echo "quiet_fire_level = $&fq"

* blanking end, taken from dn
meas tran dn_fall when v(dn_a1p)=$&half fall=1

foreach run a1p a1n a0p a0n
  let d = v(vctrl_$run) - v(vc1_$run)
  let ad = abs(d)
  let peak = -1
  let back = -1
  meas tran peak max ad from=$&tstrike to=$&tstop
  meas tran back when ad=5m fall=last
  let back_ns = 1e9*(back - tstrike)
  let residue = d[n-1]
  let hp = v(fire_p_$run) gt half
  let hn = v(fire_n_$run) gt half
  let fires_p = mean(hp[1,n-1] gt hp[0,n-2])*(n-1)
  let fires_n = mean(hn[1,n-1] gt hn[0,n-2])*(n-1)
  let peak_mv = 1e3*peak
  let residue_mv = 1e3*residue
  echo "$run peak_mv = $&peak_mv"
  echo "$run back_ns = $&back_ns"
  echo "$run residue_mv = $&residue_mv"
  echo "$run fires_p = $&fires_p"
  echo "$run fires_n = $&fires_n"
end

* decision and release of the pulls
let dp = v(vctrl_a1p) - v(vc1_a1p)
let dn = v(vc1_a1n) - v(vctrl_a1n)
meas tran cross_p when dp=5m rise=1
meas tran cross_n when dn=5m rise=1
meas tran trip_p_on when v(trip_p_a1p)=$&half rise=1
meas tran trip_n_on when v(trip_n_a1n)=$&half rise=1
meas tran fire_p_on when v(fire_p_a1p)=$&half rise=1
meas tran fire_n_on when v(fire_n_a1n)=$&half rise=1
meas tran fire_p_off when v(fire_p_a1p)=$&half fall=1
meas tran fire_n_off when v(fire_n_a1n)=$&half fall=1
meas tran release_p find dp at=$&fire_p_off
meas tran release_n find dn at=$&fire_n_off
meas tran under_p min dp from=$&fire_p_off to=$&tstop
meas tran under_n min dn from=$&fire_n_off to=$&tstop
let a1p_trip_delay_ps = 1e12*(trip_p_on - cross_p)
let a1n_trip_delay_ps = 1e12*(trip_n_on - cross_n)
let a1p_fire_after_blanking_ps = 1e12*(fire_p_on - dn_fall)
let a1n_fire_after_blanking_ps = 1e12*(fire_n_on - dn_fall)
let a1p_pull_ns = 1e9*(fire_p_off - fire_p_on)
let a1n_pull_ns = 1e9*(fire_n_off - fire_n_on)
let a1p_release_mv = 1e3*release_p
let a1n_release_mv = 1e3*release_n
let a1p_overshoot_mv = -1e3*under_p
let a1n_overshoot_mv = -1e3*under_n
echo "a1p_trip_delay_ps = $&a1p_trip_delay_ps"
echo "a1n_trip_delay_ps = $&a1n_trip_delay_ps"
echo "a1p_fire_after_blanking_ps = $&a1p_fire_after_blanking_ps"
echo "a1n_fire_after_blanking_ps = $&a1n_fire_after_blanking_ps"
echo "a1p_pull_ns = $&a1p_pull_ns"
echo "a1n_pull_ns = $&a1n_pull_ns"
echo "a1p_release_mv = $&a1p_release_mv"
echo "a1n_release_mv = $&a1n_release_mv"
echo "a1p_overshoot_mv = $&a1p_overshoot_mv"
echo "a1n_overshoot_mv = $&a1n_overshoot_mv"
.endc
.end
