* div2: behavioural divide-by-2
.subckt div2 clk out vdd vss
.func ramp(x, lo, hi) {min(1, max(0, (x-lo)/(hi-lo)))}

* master-slave flop, d = not q
* The master closes between 0.15 and 0.45 vdd and the slave opens between 0.55 and 0.85 vdd, so the two are
* never transparent together. The gates are linear in clk so that the output edge moves smoothly with the clock edge.
Bmaster vss master I = 1m*(1-ramp(v(clk,vss), 0.15*vdd, 0.45*vdd))*(vdd-v(slave,vss)-v(master,vss))
Cmaster master vss 4f
Rmaster master vss 1e12
Bslave vss slave I = 1m*ramp(v(clk,vss), 0.55*vdd, 0.85*vdd)*(v(master,vss)-v(slave,vss))
Cslave slave vss 4f
Rslave slave vss 1e12

Bout out_drv vss V = v(slave,vss)
Rout out_drv out 1k
Cout out vss 4f

Cclk clk vss 1f
.ends div2
