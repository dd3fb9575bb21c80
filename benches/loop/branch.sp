* BORET loop bench: a run whose waveforms are written and whose last point starts later runs
.include setup.spice

.control
run
let tend = time[length(time)-1]
echo "tend = $&tend"
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(fb) v(clk_out) v(vctrl) v(vc1) v(inwin) v(arm) v(fire_p) v(fire_n) v(trip_p) v(trip_n) i(vdd)
* the .tran print step is half the saved record, so this leaves three points
linearize
set filetype=ascii
set numdgt=12
write state.raw
.endc
.end
