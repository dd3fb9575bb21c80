* divm: programmable counter, divide by 8 to 16
.subckt divm clk m0 m1 m2 m3 m4 out vdd vss

* bit 0, toggles on clk and loads one at terminal count
Nb0p1 b0a q0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: three-high pull-up must close within half a 6 GHz cycle
Nb0p2 b0b det b0a vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: load term, in series with b0p1
Nb0p3 b0b m3 b0a vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: m3 low (M = 16) keeps plain toggling
Nb0p4 x0 clk b0b vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: clock gate of the input stage
Nb0n1 x0 q0 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: x0 only needs to fall
Nb0n2 x0 det b0c vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: load path
Nb0n3 b0c m3 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: load path
Nb0p5 y0 clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: precharge
Nb0n4 y0 x0 b0d vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: evaluate early in the high half
Nb0n5 b0d clk vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: foot
Nb0p6 q0 y0 vdd vdd pmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3 fins: q0 clocks bit 1 and feeds the compare
Nb0n6 q0 clk b0e vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3 fins: stacked pull-down of q0
Nb0n7 b0e y0 vss vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3 fins: stacked pull-down of q0

* bit 1, ripple from q0
Nb1p1 b1a q1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: runs at a quarter of clk
Nb1p2 x1 q0 b1a vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: clock gate
Nb1n1 x1 q1 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: minimum
Nb1p3 y1 q0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: precharge
Nb1n2 y1 x1 b1b vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: evaluate
Nb1n3 b1b q0 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: foot
Nb1p4 q1 y1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: q1 clocks bit 2 and feeds the compare
Nb1n4 q1 q0 b1c vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: stacked pull-down
Nb1n5 b1c y1 vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: stacked pull-down
Nb1p5 q1 rstb vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: clears the bit while q0 is low
Nb1n6 y1 rst vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: clears the bit while q0 is high, beats the 1-fin precharge

* bit 2, ripple from q1
Nb2p1 b2a q2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: runs at an eighth of clk
Nb2p2 x2 q1 b2a vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: clock gate
Nb2n1 x2 q2 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: minimum
Nb2p3 y2 q1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: precharge
Nb2n2 y2 x2 b2b vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: evaluate
Nb2n3 b2b q1 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: foot
Nb2p4 q2 y2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: q2 clocks bit 3 and feeds the compare
Nb2n4 q2 q1 b2c vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: stacked pull-down
Nb2n5 b2c y2 vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: stacked pull-down
Nb2n6 y2 rst vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: clears the bit, q1 is high by then

* bit 3, ripple from q2
Nb3p1 b3a q3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: runs at a sixteenth of clk
Nb3p2 x3 q2 b3a vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: clock gate
Nb3n1 x3 q3 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: minimum
Nb3p3 y3 q2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: precharge
Nb3n2 y3 x3 b3b vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: evaluate
Nb3n3 b3b q2 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: foot
Nb3p4 q3 y3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: q3 feeds the compare
Nb3n4 q3 q2 b3c vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: stacked pull-down
Nb3n5 b3c y3 vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: stacked pull-down
Nb3n6 y3 rst vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: clears the bit, q2 is high by then

* terminal count compare
* det is high once q3 and every compared bit of q0 to q2 are low. A bit is compared when its m bit
* or m4 is set, so for M = 16 det marks count 15 and the counter simply wraps. The compare is split
* into two levels of two-high stacks so that det settles well inside a clk cycle after q3, which
* ripples in last at M = 8.

* bit selects, static
Ns0p1 s0a m0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns0p2 sel0b m4 s0a vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns0n1 sel0b m0 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns0n2 sel0b m4 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns0p3 sel0 sel0b vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns0n3 sel0 sel0b vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns1p1 s1a m1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns1p2 sel1b m4 s1a vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns1n1 sel1b m1 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns1n2 sel1b m4 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns1p3 sel1 sel1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns1n3 sel1 sel1b vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns2p1 s2a m2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns2p2 sel2b m4 s2a vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns2n1 sel2b m2 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns2n2 sel2b m4 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns2p3 sel2 sel2b vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static
Ns2n3 sel2 sel2b vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: static

* bits 3 and 2, hi = not (q3 or q2 and sel2)
Nhp2 hu q2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: two-high pull-up sets the settle time
Nhp2s hu sel2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: bypass when bit 2 is not compared
Nhp3 hi q3 hu vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: q3 next to the output, it settles last at M = 8
Nhn3 hi q3 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: hi only needs to fall before the next edge
Nhn2 hi q2 hd vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: as above
Nhn2s hd sel2 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: as above

* bits 1 and 0, lo = not (q1 and sel1 or q0 and sel0)
Nlp1 lu q1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: two-high pull-up, as in hi
Nlp1s lu sel1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: bypass when bit 1 is not compared
Nlp0 lo q0 lu vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: as above
Nlp0s lo sel0 lu vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: bypass when bit 0 is not compared
Nln1 lo q1 ld1 vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: lo only needs to fall before the next edge
Nln1s ld1 sel1 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: as above
Nln0 lo q0 ld0 vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: as above
Nln0s ld0 sel0 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: as above

* detb = not (hi and lo), and det for the load of bit 0
Ndbp1 detb hi vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: rising detb ends the clear request
Ndbp2 detb lo vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: as above
Ndbn1 detb hi dbm vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: falling detb must reach the retime flop inside a clk cycle
Ndbn2 dbm lo vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: as above
Ndip det detb vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: det loads bit 0 before the next edge
Ndin det detb vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: as above

* retime flop, its dynamic node gives the clear pulse
* rstb is low only in the high half of clk after det is taken, so bits 1 to 3 are
* released well before the next edge, which is when q0 may clock bit 1 again.
Nrp1 ra detb vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: xr must rise inside the low half
Nrp2 xr clk ra vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: clock gate
Nrn1 xr detb vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ 1 fin: xr only needs to fall
Nrp3 rstb clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: ends the clear pulse when clk falls
Nrn2 rstb xr rb vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3 fins: starts the clear pulse, rstb carries 5 fins of load
Nrn3 rb clk vss vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3 fins: foot
Nrp4 qr rstb vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: drives the output inverter
Nrn4 qr clk rc vss nmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 4 fins: falling qr is the rising out edge
Nrn5 rc rstb vss vss nmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 4 fins: stacked with rn4
Nrsp rst rstb vdd vdd pmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3 fins: drives three clear devices
Nrsn rst rstb vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: as above

* output driver
Nop out qr vdd vdd pmos_lvt l=20n nfin=6 asej=6.63e-16 adej=6.63e-16 psej=2.04e-07 pdej=2.04e-07 $ 6 fins: PFD and lock-window inputs, about 6 fF, rise under 20 ps
Non out qr vss vss nmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 4 fins: as above

Cw_clk clk vss {0.15f*wscale}
Cw_m0 m0 vss {0.15f*wscale}
Cw_m1 m1 vss {0.15f*wscale}
Cw_m2 m2 vss {0.15f*wscale}
Cw_m3 m3 vss {0.15f*wscale}
Cw_m4 m4 vss {0.15f*wscale}
Cw_out out vss {0.15f*wscale}
Cw_b0a b0a vss {0.15f*wscale}
Cw_b0b b0b vss {0.15f*wscale}
Cw_b0c b0c vss {0.15f*wscale}
Cw_b0d b0d vss {0.15f*wscale}
Cw_b0e b0e vss {0.15f*wscale}
Cw_x0 x0 vss {0.15f*wscale}
Cw_y0 y0 vss {0.15f*wscale}
Cw_q0 q0 vss {0.15f*wscale}
Cw_b1a b1a vss {0.15f*wscale}
Cw_b1b b1b vss {0.15f*wscale}
Cw_b1c b1c vss {0.15f*wscale}
Cw_x1 x1 vss {0.15f*wscale}
Cw_y1 y1 vss {0.15f*wscale}
Cw_q1 q1 vss {0.15f*wscale}
Cw_b2a b2a vss {0.15f*wscale}
Cw_b2b b2b vss {0.15f*wscale}
Cw_b2c b2c vss {0.15f*wscale}
Cw_x2 x2 vss {0.15f*wscale}
Cw_y2 y2 vss {0.15f*wscale}
Cw_q2 q2 vss {0.15f*wscale}
Cw_b3a b3a vss {0.15f*wscale}
Cw_b3b b3b vss {0.15f*wscale}
Cw_b3c b3c vss {0.15f*wscale}
Cw_x3 x3 vss {0.15f*wscale}
Cw_y3 y3 vss {0.15f*wscale}
Cw_q3 q3 vss {0.15f*wscale}
Cw_s0a s0a vss {0.15f*wscale}
Cw_s1a s1a vss {0.15f*wscale}
Cw_s2a s2a vss {0.15f*wscale}
Cw_sel0b sel0b vss {0.15f*wscale}
Cw_sel1b sel1b vss {0.15f*wscale}
Cw_sel2b sel2b vss {0.15f*wscale}
Cw_sel0 sel0 vss {0.15f*wscale}
Cw_sel1 sel1 vss {0.15f*wscale}
Cw_sel2 sel2 vss {0.15f*wscale}
Cw_hu hu vss {0.15f*wscale}
Cw_hd hd vss {0.15f*wscale}
Cw_hi hi vss {0.15f*wscale}
Cw_lu lu vss {0.15f*wscale}
Cw_ld1 ld1 vss {0.15f*wscale}
Cw_ld0 ld0 vss {0.15f*wscale}
Cw_lo lo vss {0.15f*wscale}
Cw_dbm dbm vss {0.15f*wscale}
Cw_det det vss {0.15f*wscale}
Cw_detb detb vss {0.15f*wscale}
Cw_ra ra vss {0.15f*wscale}
Cw_rb rb vss {0.15f*wscale}
Cw_rc rc vss {0.15f*wscale}
Cw_xr xr vss {0.15f*wscale}
Cw_rstb rstb vss {0.15f*wscale}
Cw_rst rst vss {0.15f*wscale}
Cw_qr qr vss {0.15f*wscale}
.ends divm
