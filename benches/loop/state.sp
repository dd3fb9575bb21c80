* BORET loop bench: a run whose last point starts later runs
.include setup.spice

.control
run
let tend = time[length(time)-1]
echo "tend = $&tend"
set filetype=ascii
set numdgt=12
write state.raw
.endc
.end
