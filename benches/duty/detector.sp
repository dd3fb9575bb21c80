* BORET duty bench: the detector's output against a slow sweep of its input
.include setup.spice

Vdd vdd 0 {vdd}
Vin in 0 {vdd/2}
xdet in hi vdd 0 dcdet
Cw_hi hi 0 {0.15f*wscale}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata detector.txt v(in) v(hi)
echo "sweep_done = 1"
.endc
.end
