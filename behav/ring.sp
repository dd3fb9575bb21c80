* ring: behavioural banded oscillator
.subckt ring vctrl b0 b1 b2 b3 b4 b5 b6 en out vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/10m))}

* band frequency at vctrl = 0.325 V, from 1.85 GHz at code 0 to 11.1 GHz at code 127
* Each code removes the same capacitance, as in the transistor bank, so the steps grow towards the
* fast end.
Bcode code vss V = high(v(b0,vss)) + 2*high(v(b1,vss)) + 4*high(v(b2,vss)) + 8*high(v(b3,vss)) + 16*high(v(b4,vss)) + 32*high(v(b5,vss)) + 64*high(v(b6,vss))
Bband band vss V = 11.1/(6.0 - 5.0*v(code,vss)/127)

* phase in cycles
* 1 pA per Hz into 1 pF makes the node voltage count cycles. The source is held at zero in the operating point so that the phase starts at 0.
Bphase vss phase I = u(time)*high(v(en,vss))*1e-3*v(band,vss)*(1+0.60*(v(vctrl,vss)-0.325))
Cphase phase vss 1p
Rphase phase vss 1e15

* output, 15 ps edges at every band
* The tanh gain scales with the band period so that the 10-90 % time stays near 15 ps. The output starts low and rises at a quarter cycle.
Bout out_drv vss V = vdd*high(v(en,vss))*0.5*(1-tanh(0.35/(15p*1g*v(band,vss))*cos(2*pi*v(phase,vss)))/tanh(0.35/(15p*1g*v(band,vss))))
Rout out_drv out 100

* input load
Cen en vss 0.5f
.ends ring
