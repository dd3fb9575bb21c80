* BORET spur bench: gate capacitance of the ring's vctrl input at the lock point
.include setup.spice

Vdd vdd 0 {vdd}

.control
run
let tend = time[length(time)-1]
echo "tend = $&tend"
* in batch mode ngspice runs the analysis once more after this section when the deck
* holds .meas lines, so the run ends here
quit
.endc
.end
