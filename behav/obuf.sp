* obuf: behavioural output buffer
.subckt obuf in out vdd vss
.func soft(x) {0.5*(1+tanh((x-vdd/2)/150m)/tanh(vdd/2/150m))}

* 340 ohm into the 20 fF serializer load gives about 15 ps edges
* A soft transfer curve keeps the edge time continuous between time points.
Bout out_drv vss V = vdd*soft(v(in,vss))
Rout out_drv out 340

Cin in vss 1f
.ends obuf
