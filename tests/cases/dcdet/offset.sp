dcdet input offset: hi against a .dc sweep of in
.include header.spice
.include instances.spice

Vin in 0 {vdd/2}
.dc Vin {vdd/2-0.12} {vdd/2+0.12} 0.1m

.control
set filetype=ascii
run
write sweep.raw
echo "sweep_done = 1"
.endc
.end
