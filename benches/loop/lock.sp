* BORET loop bench: one whole-loop run, waveforms written
.include setup.spice

.control
run
let tend = time[length(time)-1]
echo "tend = $&tend"
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(fb) v(clk_out) v(vctrl) v(vc1) v(inwin) v(arm) v(fire_p) v(fire_n) v(trip_p) v(trip_n) i(vdd)
* in batch mode ngspice runs the analysis once more after this section when the deck
* holds .meas lines, so the run ends here
quit
.endc
.end
