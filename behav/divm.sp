* divm: behavioural divide-by-M counter
.subckt divm clk m0 m1 m2 m3 m4 out vdd vss
.func ramp(x, lo, hi) {min(1, max(0, (x-lo)/(hi-lo)))}
.func high(x) {0.5*(1+tanh((x-vdd/2)/10m))}

Bmodulus modulus vss V = high(v(m0,vss)) + 2*high(v(m1,vss)) + 4*high(v(m2,vss)) + 8*high(v(m3,vss)) + 16*high(v(m4,vss))

* count register, one volt a count
* Masters load while clk is low and slaves copy while clk is high, as in div2. The count wraps from M-1 to 0.
Bnext next vss V = v(count,vss) > v(modulus,vss)-1.5 ? 0 : floor(v(count,vss)+0.5)+1
Bmaster vss master I = 1m*(1-ramp(v(clk,vss), 0.15*vdd, 0.45*vdd))*(v(next,vss)-v(master,vss))
Cmaster master vss 4f
Rmaster master vss 1e12
Bslave vss count I = 1m*ramp(v(clk,vss), 0.55*vdd, 0.85*vdd)*(v(master,vss)-v(count,vss))
Ccount count vss 4f
Rcount count vss 1e12

* output register, high for counts below M/2
* The output has its own flop rather than a compare on the count, because the count sweeps through
* several values in a fraction of its edge and a compare would give a step-sized edge.
Bout_master vss out_master I = 1m*(1-ramp(v(clk,vss), 0.15*vdd, 0.45*vdd))*(vdd*(v(next,vss) < v(modulus,vss)/2-0.25)-v(out_master,vss))
Cout_master out_master vss 4f
Rout_master out_master vss 1e12
Bout_slave vss out_state I = 1m*ramp(v(clk,vss), 0.55*vdd, 0.85*vdd)*(v(out_master,vss)-v(out_state,vss))
Cout_state out_state vss 4f
Rout_state out_state vss 1e12

Bout out_drv vss V = v(out_state,vss)
Rout out_drv out 1k
Cout out vss 4f

Cclk clk vss 1f
Cm0 m0 vss 0.5f
Cm1 m1 vss 0.5f
Cm2 m2 vss 0.5f
Cm3 m3 vss 0.5f
Cm4 m4 vss 0.5f
.ends divm
