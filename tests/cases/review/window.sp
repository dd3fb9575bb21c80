* BORET case: pump charge of an in-window phase error against the compensator threshold
.include header.spice
.include setup.spice

Vdd vdd 0 {vdd}
Vdd_bench vdd_bench 0 {vdd}

* reference and feedback drivers
* Sine sources squared up by the inverters replace PULSE sources, whose falling-edge breakpoints
* stop the analysis (timestep too small) at offsets near and beyond W.
Vref_src ref_src 0 SIN({vdd/2} {vdd} 250meg 0 0 -90)
Nrd_p1 ref_mid ref_src vdd_bench vdd_bench pmos_lvt l=20n nfin=4
Nrd_n1 ref_mid ref_src 0 0 nmos_lvt l=20n nfin=4
Nrd_p2 ref ref_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=8
Nrd_n2 ref ref_mid 0 0 nmos_lvt l=20n nfin=8
Vfb_src fb_src 0 SIN({vdd/2} {vdd} 250meg {offset} 0 -90)
Nfd_p1 fb_mid fb_src vdd_bench vdd_bench pmos_lvt l=20n nfin=4
Nfd_n1 fb_mid fb_src 0 0 nmos_lvt l=20n nfin=4
Nfd_p2 fb fb_mid vdd_bench vdd_bench pmos_lvt l=20n nfin=8
Nfd_n2 fb fb_mid 0 0 nmos_lvt l=20n nfin=8

* blocks joined as in pll_top
xbias vdd vdd 0 iref_cp iref_comp iref_dcc vref vdd 0 bias
xpfd ref fb vdd up upb dn dnb vdd 0 pfd
xcp up upb dn dnb iref_cp vctrl vdd 0 cp
xlpf vctrl vc1 vref 0 vdd 0 lpf
xcomp vctrl vc1 up dn vdd inwin iref_comp tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd 0 comp
xlockwin ref fb inwin vdd 0 lockwin

* unused bias output, loaded as the duty corrector loads it
Ndcc_ref iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=8

* wire load between blocks
Cw_up up 0 {0.15f*wscale}
Cw_upb upb 0 {0.15f*wscale}
Cw_dn dn 0 {0.15f*wscale}
Cw_dnb dnb 0 {0.15f*wscale}
Cw_iref_cp iref_cp 0 {0.15f*wscale}
Cw_iref_comp iref_comp 0 {0.15f*wscale}
Cw_iref_dcc iref_dcc 0 {0.15f*wscale}
Cw_vref vref 0 {0.15f*wscale}

* trim codes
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

.ic v(vctrl)=0.325 v(vc1)=0.325
.tran 1p {1n+cycles*4n} 0 2.5p
.csparam cycles={cycles}
.csparam supply={vdd}

.control
run
let tend = time[length(time)-1]
echo "tend = $&tend"
let half = supply/2
let vdiff = v(vctrl) - v(vc1)
let n = length(time)

* inwin at every reference edge after the first, and at the end
let inwin_low = 0
let k = 1
while k < cycles
  let tk = 1n + k*4n - 0.1n
  meas tran level find v(inwin) at=$&tk
  if level < half
    let inwin_low = inwin_low + 1
  end
  let k = k + 1
end
let tlast = tend - 10p
meas tran inwin_end find v(inwin) at=$&tlast
echo "inwin_low_cycles = $&inwin_low"
echo "inwin_end = $&inwin_end"

* measured edge offset at the phase detector
meas tran ref_edge when v(ref)=$&half rise=2
meas tran fb_edge when v(fb)=$&half rise=2
let edge_offset = fb_edge - ref_edge
echo "edge_offset = $&edge_offset"

* peak error and error at the end of blanking, every cycle
let peak_max = -1
let peak_min = 1
let quiet_max = -1
let quiet_min = 1
let k = 0
while k < cycles
  let t1 = 1n + k*4n - 0.2n
  let t2 = t1 + 4n
  meas tran peak max vdiff from=$&t1 to=$&t2
  meas tran trough min vdiff from=$&t1 to=$&t2
  meas tran tquiet when v(xcomp.quiet)=$&half rise=1 from=$&t1
  meas tran atquiet find vdiff at=$&tquiet
  echo "cycle_$&k peak = $&peak trough = $&trough at_quiet = $&atquiet"
  if peak > peak_max
    let peak_max = peak
  end
  if trough < peak_min
    let peak_min = trough
  end
  if atquiet > quiet_max
    let quiet_max = atquiet
  end
  if atquiet < quiet_min
    let quiet_min = atquiet
  end
  let k = k + 1
end
echo "peak_max = $&peak_max"
echo "peak_min = $&peak_min"
echo "quiet_max = $&quiet_max"
echo "quiet_min = $&quiet_min"

* fire pulses, counted as rising crossings of half supply
let hp = v(fire_p) gt half
let hn = v(fire_n) gt half
let rp = hp[1,n-1] gt hp[0,n-2]
let rn = hn[1,n-1] gt hn[0,n-2]
let fires_p = mean(rp)*(n-1)
let fires_n = mean(rn)*(n-1)
let fire_p_max = vecmax(v(fire_p))
let fire_n_max = vecmax(v(fire_n))
echo "fires_p = $&fires_p"
echo "fires_n = $&fires_n"
echo "fire_p_max = $&fire_p_max"
echo "fire_n_max = $&fire_n_max"
let vctrl_end = v(vctrl)[n-1]
echo "vctrl_end = $&vctrl_end"
.endc
.end
