* BORET comp bench: thresholds, hysteresis, delays, tail and pull current with the trimmed codes
.include setup.spice
.include core.sp

.control
run
let tend = time[length(time) - 1]
echo "tend = $&tend"
set numdgt = 12
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vctrl) v(vc1) v(trip_p) v(trip_n) v(fire_p) v(fire_n) v(up) v(dn) i(vforce)
.endc
.end
