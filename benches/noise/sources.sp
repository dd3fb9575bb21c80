* BORET noise bench: noise current into each ring stage node, the nodes held at one phase's voltages
.include setup.spice

* supplies
Vdd vdd 0 {vdd}

* ring with its stage nodes held through zero-volt sources, whose currents the CCVSs turn into outputs
xring vctrl b0 b1 b2 b3 b4 b5 b6 vdd ring_out vdd 0 s1 s2 s3 ring_nodes
Vsense_s1 s1 s1_held 0
Vsense_s2 s2 s2_held 0
Vsense_s3 s3 s3_held 0
Hnoise_s1 noise_s1 0 Vsense_s1 1
Hnoise_s2 noise_s2 0 Vsense_s2 1
Hnoise_s3 noise_s3 0 Vsense_s3 1
.end
