* dcdet: behavioural duty detector
.subckt dcdet in hi vdd vss
.func high(x) {0.5*(1+tanh((x-vdd/2)/10m))}

* three 1 ns averages of the squared-up input
* Three poles keep the 8 GHz ripple near 4 uV, so the output does not chatter at exactly 50 %.
Bsquare square vss V = vdd*high(v(in,vss))
Raverage1 square average1 1k
Caverage1 average1 vss 1p
Bbuffer1 buffer1 vss V = v(average1,vss)
Raverage2 buffer1 average2 1k
Caverage2 average2 vss 1p
Bbuffer2 buffer2 vss V = v(average2,vss)
Raverage3 buffer2 average3 1k
Caverage3 average3 vss 1p

Bhi hi_drv vss V = vdd*0.5*(1+tanh((v(average3,vss)-vdd/2)/0.1m))
Rhi hi_drv hi 1k
Chi hi vss 5f

Cin in vss 1f
.ends dcdet
