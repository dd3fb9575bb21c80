* divm: programmable counter, divide by 8 to 16
.subckt divm clk m0 m1 m2 m3 m4 out vdd vss

* bit 0, toggles on clk and loads one at terminal count
Nb0p1 b0a q0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: three-high pull-up must close within half a 6 GHz cycle
Nb0p2 b0b det b0a vdd pmos_lvt l=20n nfin=2 $ 2 fins: load term, in series with b0p1
Nb0p3 b0b m3 b0a vdd pmos_lvt l=20n nfin=2 $ 2 fins: m3 low (M = 16) keeps plain toggling
Nb0p4 x0 clk b0b vdd pmos_lvt l=20n nfin=2 $ 2 fins: clock gate of the input stage
Nb0n1 x0 q0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: x0 only needs to fall
Nb0n2 x0 det b0c vss nmos_lvt l=20n nfin=1 $ 1 fin: load path
Nb0n3 b0c m3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: load path
Nb0p5 y0 clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: precharge
Nb0n4 y0 x0 b0d vss nmos_lvt l=20n nfin=2 $ 2 fins: evaluate early in the high half
Nb0n5 b0d clk vss vss nmos_lvt l=20n nfin=2 $ 2 fins: foot
Nb0p6 q0 y0 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: q0 clocks bit 1 and feeds the compare
Nb0n6 q0 clk b0e vss nmos_lvt l=20n nfin=3 $ 3 fins: stacked pull-down of q0
Nb0n7 b0e y0 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: stacked pull-down of q0

* bit 1, ripple from q0
Nb1p1 b1a q1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: runs at a quarter of clk
Nb1p2 x1 q0 b1a vdd pmos_lvt l=20n nfin=1 $ 1 fin: clock gate
Nb1n1 x1 q1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: minimum
Nb1p3 y1 q0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge
Nb1n2 y1 x1 b1b vss nmos_lvt l=20n nfin=1 $ 1 fin: evaluate
Nb1n3 b1b q0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: foot
Nb1p4 q1 y1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: q1 clocks bit 2 and feeds the compare
Nb1n4 q1 q0 b1c vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Nb1n5 b1c y1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Nb1p5 q1 rstb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: clears the bit while q0 is low
Nb1n6 y1 rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: clears the bit while q0 is high, beats the 1-fin precharge

* bit 2, ripple from q1
Nb2p1 b2a q2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: runs at an eighth of clk
Nb2p2 x2 q1 b2a vdd pmos_lvt l=20n nfin=1 $ 1 fin: clock gate
Nb2n1 x2 q2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: minimum
Nb2p3 y2 q1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge
Nb2n2 y2 x2 b2b vss nmos_lvt l=20n nfin=1 $ 1 fin: evaluate
Nb2n3 b2b q1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: foot
Nb2p4 q2 y2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: q2 clocks bit 3 and feeds the compare
Nb2n4 q2 q1 b2c vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Nb2n5 b2c y2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Nb2n6 y2 rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: clears the bit, q1 is high by then

* bit 3, ripple from q2
Nb3p1 b3a q3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: runs at a sixteenth of clk
Nb3p2 x3 q2 b3a vdd pmos_lvt l=20n nfin=1 $ 1 fin: clock gate
Nb3n1 x3 q3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: minimum
Nb3p3 y3 q2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge
Nb3n2 y3 x3 b3b vss nmos_lvt l=20n nfin=1 $ 1 fin: evaluate
Nb3n3 b3b q2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: foot
Nb3p4 q3 y3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: q3 feeds the compare
Nb3n4 q3 q2 b3c vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Nb3n5 b3c y3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Nb3n6 y3 rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: clears the bit, q2 is high by then

* terminal count compare
* det is high once every set bit of M is set in the count. For M = 16 the m4 legs
* select all four bits, so det marks count 15 and the counter simply wraps.
Ncn3 det q3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: pull-down only has to win the pmos stack
Ncn2 det q2 cd2 vss nmos_lvt l=20n nfin=1 $ 1 fin: as above
Ncn2m cd2 m2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Ncn2f cd2 m4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Ncn1 det q1 cd1 vss nmos_lvt l=20n nfin=1 $ 1 fin: as above
Ncn1m cd1 m1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Ncn1f cd1 m4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Ncn0 det q0 cd0 vss nmos_lvt l=20n nfin=1 $ 1 fin: as above
Ncn0m cd0 m0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Ncn0f cd0 m4 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Ncp3 cu3 q3 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: pull-up is up to seven high and sets the settle time
Ncp2 cu2 q2 cu3 vdd pmos_lvt l=20n nfin=3 $ 3 fins: as above
Ncp2m cs2 m2 cu3 vdd pmos_lvt l=20n nfin=3 $ 3 fins: static bypass of bit 2
Ncp2f cu2 m4 cs2 vdd pmos_lvt l=20n nfin=3 $ 3 fins: static bypass of bit 2
Ncp1 cu1 q1 cu2 vdd pmos_lvt l=20n nfin=3 $ 3 fins: as above
Ncp1m cs1 m1 cu2 vdd pmos_lvt l=20n nfin=3 $ 3 fins: static bypass of bit 1
Ncp1f cu1 m4 cs1 vdd pmos_lvt l=20n nfin=3 $ 3 fins: static bypass of bit 1
Ncp0 det q0 cu1 vdd pmos_lvt l=20n nfin=3 $ 3 fins: q0 last, it settles first
Ncp0m cs0 m0 cu1 vdd pmos_lvt l=20n nfin=3 $ 3 fins: static bypass of bit 0
Ncp0f det m4 cs0 vdd pmos_lvt l=20n nfin=3 $ 3 fins: static bypass of bit 0
Ndip detb det vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the retime input
Ndin detb det vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as above

* retime flop, its dynamic node gives the clear pulse
* rstb is low only in the high half of clk after det is taken, so bits 1 to 3 are
* released well before the next edge, which is when q0 may clock bit 1 again.
Nrp1 ra detb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: xr must rise inside the low half
Nrp2 xr clk ra vdd pmos_lvt l=20n nfin=2 $ 2 fins: clock gate
Nrn1 xr detb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: xr only needs to fall
Nrp3 rstb clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: ends the clear pulse when clk falls
Nrn2 rstb xr rb vss nmos_lvt l=20n nfin=3 $ 3 fins: starts the clear pulse, rstb carries 5 fins of load
Nrn3 rb clk vss vss nmos_lvt l=20n nfin=3 $ 3 fins: foot
Nrp4 qr rstb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the output inverter
Nrn4 qr clk rc vss nmos_lvt l=20n nfin=4 $ 4 fins: falling qr is the rising out edge
Nrn5 rc rstb vss vss nmos_lvt l=20n nfin=4 $ 4 fins: stacked with rn4
Nrsp rst rstb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives three clear devices
Nrsn rst rstb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as above

* output driver
Nop out qr vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: PFD and lock-window inputs, about 6 fF, rise under 20 ps
Non out qr vss vss nmos_lvt l=20n nfin=4 $ 4 fins: as above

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
Cw_cd2 cd2 vss {0.15f*wscale}
Cw_cd1 cd1 vss {0.15f*wscale}
Cw_cd0 cd0 vss {0.15f*wscale}
Cw_cu3 cu3 vss {0.15f*wscale}
Cw_cu2 cu2 vss {0.15f*wscale}
Cw_cu1 cu1 vss {0.15f*wscale}
Cw_cs2 cs2 vss {0.15f*wscale}
Cw_cs1 cs1 vss {0.15f*wscale}
Cw_cs0 cs0 vss {0.15f*wscale}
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
