* BORET case: offset trims at the corner, then thresholds and pull currents with the final codes
.include header.spice
.include setup.spice

.param vtrim=0.325 extra=5
.csparam supply={vdd}
.csparam vtrim={vtrim}
.csparam extra={extra}

Vdd vdd 0 {vdd}
xbias vdd vdd 0 iref_cp iref_comp iref_dcc vref vdd 0 bias
Nload_cp iref_cp iref_cp vdd vdd pmos_lvt l=40n nfin=8 $ stands in for the pump's bias input
Nload_dcc iref_dcc iref_dcc vdd vdd pmos_lvt l=40n nfin=8 $ stands in for the duty trim's bias input
Cw_iref_comp iref_comp 0 {0.15f*wscale}
Cw_vref vref 0 {0.15f*wscale}

Vc1 vc1 0 {vtrim}
Vdiff vctrl vc1 0
Vup up 0 0
Vdn dn 0 0
Varm arm 0 0
Vinwin inwin 0 0
Vtp0 tp0 0 0
Vtp1 tp1 0 0
Vtp2 tp2 0 0
Vtp3 tp3 0 0
Vtp4 tp4 0 0
Vtp5 tp5 0 0
Vtn0 tn0 0 0
Vtn1 tn1 0 0
Vtn2 tn2 0 0
Vtn3 tn3 0 0
Vtn4 tn4 0 0
Vtn5 tn5 0 0
xcomp vctrl vc1 up dn arm inwin iref_comp tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd 0 comp

.control
set vs = "$&supply"
set vt = "$&vtrim"
set add = "$&extra"
let h = $vs / 2
set half = "$&h"

* successive approximation, MSB first, both amplifiers in one op a trial
* Plain variables carry the codes because every op starts a new plot and drops the vectors.
set code_p = 0
set code_n = 0
foreach bit 32 16 8 4 2 1
  let c = $code_p + $bit
  set try_p = "$&c"
  let c = $code_n + $bit
  set try_n = "$&c"
  let l = $vs * (floor($try_p / 1) - 2 * floor($try_p / 2))
  alter vtp0 dc = $&l
  let l = $vs * (floor($try_p / 2) - 2 * floor($try_p / 4))
  alter vtp1 dc = $&l
  let l = $vs * (floor($try_p / 4) - 2 * floor($try_p / 8))
  alter vtp2 dc = $&l
  let l = $vs * (floor($try_p / 8) - 2 * floor($try_p / 16))
  alter vtp3 dc = $&l
  let l = $vs * (floor($try_p / 16) - 2 * floor($try_p / 32))
  alter vtp4 dc = $&l
  let l = $vs * (floor($try_p / 32) - 2 * floor($try_p / 64))
  alter vtp5 dc = $&l
  let l = $vs * (floor($try_n / 1) - 2 * floor($try_n / 2))
  alter vtn0 dc = $&l
  let l = $vs * (floor($try_n / 2) - 2 * floor($try_n / 4))
  alter vtn1 dc = $&l
  let l = $vs * (floor($try_n / 4) - 2 * floor($try_n / 8))
  alter vtn2 dc = $&l
  let l = $vs * (floor($try_n / 8) - 2 * floor($try_n / 16))
  alter vtn3 dc = $&l
  let l = $vs * (floor($try_n / 16) - 2 * floor($try_n / 32))
  alter vtn4 dc = $&l
  let l = $vs * (floor($try_n / 32) - 2 * floor($try_n / 64))
  alter vtn5 dc = $&l
  op
  let tr = v(trip_p)
  if tr > $half
    set code_p = $try_p
  end
  let tr = v(trip_n)
  if tr > $half
    set code_n = $try_n
  end
end

* final codes, the first code that does not trip plus the threshold codes
let c = $code_p + 1 + $add
set fin_p = "$&c"
let c = $code_n + 1 + $add
set fin_n = "$&c"
echo "trim_p_trip_code = $code_p"
echo "trim_n_trip_code = $code_n"
echo "trim_p_code = $fin_p"
echo "trim_n_code = $fin_n"
let l = $vs * (floor($fin_p / 1) - 2 * floor($fin_p / 2))
alter vtp0 dc = $&l
let l = $vs * (floor($fin_p / 2) - 2 * floor($fin_p / 4))
alter vtp1 dc = $&l
let l = $vs * (floor($fin_p / 4) - 2 * floor($fin_p / 8))
alter vtp2 dc = $&l
let l = $vs * (floor($fin_p / 8) - 2 * floor($fin_p / 16))
alter vtp3 dc = $&l
let l = $vs * (floor($fin_p / 16) - 2 * floor($fin_p / 32))
alter vtp4 dc = $&l
let l = $vs * (floor($fin_p / 32) - 2 * floor($fin_p / 64))
alter vtp5 dc = $&l
let l = $vs * (floor($fin_n / 1) - 2 * floor($fin_n / 2))
alter vtn0 dc = $&l
let l = $vs * (floor($fin_n / 2) - 2 * floor($fin_n / 4))
alter vtn1 dc = $&l
let l = $vs * (floor($fin_n / 4) - 2 * floor($fin_n / 8))
alter vtn2 dc = $&l
let l = $vs * (floor($fin_n / 8) - 2 * floor($fin_n / 16))
alter vtn3 dc = $&l
let l = $vs * (floor($fin_n / 16) - 2 * floor($fin_n / 32))
alter vtn4 dc = $&l
let l = $vs * (floor($fin_n / 32) - 2 * floor($fin_n / 64))
alter vtn5 dc = $&l

* thresholds of the final codes, disarmed
dc vdiff -0.015 0.015 0.0001
let vd = 1000 * (v(vctrl) - v(vc1))
meas dc threshold_p_mv find vd when v(trip_p)=$half cross=1
meas dc threshold_n_mv find vd when v(trip_n)=$half cross=1
echo "threshold_p_mv = $&threshold_p_mv"
echo "threshold_n_mv = $&threshold_n_mv"

* pull currents at 50 mV error, armed, at each end of the window and mid-window
alter varm dc = $vs
alter vinwin dc = $vs
foreach vcm 0.20 0.325 0.45
  alter vc1 dc = $vcm
  alter vdiff dc = 0.05
  op
  let i = -1e6 * i(vdiff)
  echo "pull_p_ua_$vcm = $&i"
  alter vdiff dc = -0.05
  op
  let i = 1e6 * i(vdiff)
  echo "pull_n_ua_$vcm = $&i"
  let p = -1e6 * v(vdd) * i(vdd)
  echo "power_uw_$vcm = $&p"
end
echo "trim_done = 1"
.endc
.end
