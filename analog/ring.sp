* ring: banded three-stage ring oscillator
.subckt ring vctrl b0 b1 b2 b3 b4 b5 b6 en out vdd vss

* inverter stages
Nn1 s1 s3 tail vss nmos_lvt l=70n nfin=330 asej=3.646e-14 adej=3.646e-14 psej=1.122e-05 pdej=1.122e-05 $ with its junctions, sets the top band near 12.3 GHz at 3 mW, long for flicker
Np1 s1 s3 vdd vdd pmos_lvt l=70n nfin=330 asej=3.646e-14 adej=3.646e-14 psej=1.122e-05 pdej=1.122e-05 $ same drive as the NMOS, long for flicker
Nn2 s2 s1 tail vss nmos_lvt l=70n nfin=330 asej=3.646e-14 adej=3.646e-14 psej=1.122e-05 pdej=1.122e-05 $ with its junctions, sets the top band near 12.3 GHz at 3 mW, long for flicker
Np2 s2 s1 vdd vdd pmos_lvt l=70n nfin=330 asej=3.646e-14 adej=3.646e-14 psej=1.122e-05 pdej=1.122e-05 $ same drive as the NMOS, long for flicker
Nn3 s3 s2 tail vss nmos_lvt l=70n nfin=330 asej=3.646e-14 adej=3.646e-14 psej=1.122e-05 pdej=1.122e-05 $ with its junctions, sets the top band near 12.3 GHz at 3 mW, long for flicker
Np3 s3 s2 vdd vdd pmos_lvt l=70n nfin=330 asej=3.646e-14 adej=3.646e-14 psej=1.122e-05 pdej=1.122e-05 $ same drive as the NMOS, long for flicker

* hold every node high while en is low
Nhold1 s1 en vdd vdd pmos_lvt l=20n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ pulls a stopped node up within a few ns
Nhold2 s2 en vdd vdd pmos_lvt l=20n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ pulls a stopped node up within a few ns
Nhold3 s3 en vdd vdd pmos_lvt l=20n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ pulls a stopped node up within a few ns

* main pull-down
Nbase tail en vss vss nmos_lvt l=20n nfin=660 asej=7.293e-14 adej=7.293e-14 psej=2.244e-05 pdej=2.244e-05 $ 2x the NMOS fins, so the main pull-down is barely starved

* tuning pull-down
* A small vctrl-set current is added in parallel with each pull-down rather than starving it in
* series. This keeps the gain within a factor of two over the window.
Naux1 s1 s3 aux vss nmos_lvt l=50n nfin=660 asej=7.293e-14 adej=7.293e-14 psej=2.244e-05 pdej=2.244e-05 $ 50 nm passes the tuning current with a small drain and gate load on the stage
Naux2 s2 s1 aux vss nmos_lvt l=50n nfin=660 asej=7.293e-14 adej=7.293e-14 psej=2.244e-05 pdej=2.244e-05 $ 50 nm passes the tuning current with a small drain and gate load on the stage
Naux3 s3 s2 aux vss nmos_lvt l=50n nfin=660 asej=7.293e-14 adej=7.293e-14 psej=2.244e-05 pdej=2.244e-05 $ 50 nm passes the tuning current with a small drain and gate load on the stage
Nctrl aux vctrl ctrl_en vss nmos_slvt l=40n nfin=198 asej=2.188e-14 adej=2.188e-14 psej=6.732e-06 pdej=6.732e-06 $ slvt conducts from 0.2 V, about 12 % span a band
Nen ctrl_en en vss vss nmos_lvt l=20n nfin=528 asej=5.834e-14 adej=5.834e-14 psej=1.795e-05 pdej=1.795e-05 $ wide, so it drops only a few mV

* Bit i switches 2^i x 9 fF onto each stage, and code 127 (every capacitor off) is the
* fastest. There is no fixed load, so the device capacitance alone sets the top band, and with
* every junction drawn most of it is drain sidewall: the inverters' and the aux devices' own, and
* the off switches' in series with their capacitors. The resistor on each plate (R C about 4.5 ns)
* holds an off plate near vss, so its swing stays inside the rails and never turns the off switch
* on from the drain side.

* band bank, stage 1
Nsw1_0 plate1_0 b0 vdd vdd pmos_lvt l=20n nfin=10 asej=1.105e-15 adej=1.105e-15 psej=3.4e-07 pdej=3.4e-07 $ Ron C about 7 ps, and each off switch's drain sidewall loads the stage through its capacitor
Cb1_0 s1 plate1_0 {9f*cscale}
Rb1_0 plate1_0 vss {500k*rscale}
Nsw1_1 plate1_1 b1 vdd vdd pmos_lvt l=20n nfin=20 asej=2.21e-15 adej=2.21e-15 psej=6.8e-07 pdej=6.8e-07 $ 2x the LSB switch, same Ron C
Cb1_1 s1 plate1_1 {18f*cscale}
Rb1_1 plate1_1 vss {250k*rscale}
Nsw1_2 plate1_2 b2 vdd vdd pmos_lvt l=20n nfin=40 asej=4.42e-15 adej=4.42e-15 psej=1.36e-06 pdej=1.36e-06 $ 4x the LSB switch, same Ron C
Cb1_2 s1 plate1_2 {36f*cscale}
Rb1_2 plate1_2 vss {125k*rscale}
Nsw1_3 plate1_3 b3 vdd vdd pmos_lvt l=20n nfin=80 asej=8.84e-15 adej=8.84e-15 psej=2.72e-06 pdej=2.72e-06 $ 8x the LSB switch, same Ron C
Cb1_3 s1 plate1_3 {72f*cscale}
Rb1_3 plate1_3 vss {62.5k*rscale}
Nsw1_4 plate1_4 b4 vdd vdd pmos_lvt l=20n nfin=160 asej=1.768e-14 adej=1.768e-14 psej=5.44e-06 pdej=5.44e-06 $ 16x the LSB switch, same Ron C
Cb1_4 s1 plate1_4 {144f*cscale}
Rb1_4 plate1_4 vss {31.25k*rscale}
Nsw1_5 plate1_5 b5 vdd vdd pmos_lvt l=20n nfin=320 asej=3.536e-14 adej=3.536e-14 psej=1.088e-05 pdej=1.088e-05 $ 32x the LSB switch, same Ron C
Cb1_5 s1 plate1_5 {288f*cscale}
Rb1_5 plate1_5 vss {15.625k*rscale}
Nsw1_6 plate1_6 b6 vdd vdd pmos_lvt l=20n nfin=640 asej=7.072e-14 adej=7.072e-14 psej=2.176e-05 pdej=2.176e-05 $ 64x the LSB switch, same Ron C
Cb1_6 s1 plate1_6 {576f*cscale}
Rb1_6 plate1_6 vss {7.8125k*rscale}

* band bank, stage 2
Nsw2_0 plate2_0 b0 vdd vdd pmos_lvt l=20n nfin=10 asej=1.105e-15 adej=1.105e-15 psej=3.4e-07 pdej=3.4e-07 $ Ron C about 7 ps, and each off switch's drain sidewall loads the stage through its capacitor
Cb2_0 s2 plate2_0 {9f*cscale}
Rb2_0 plate2_0 vss {500k*rscale}
Nsw2_1 plate2_1 b1 vdd vdd pmos_lvt l=20n nfin=20 asej=2.21e-15 adej=2.21e-15 psej=6.8e-07 pdej=6.8e-07 $ 2x the LSB switch, same Ron C
Cb2_1 s2 plate2_1 {18f*cscale}
Rb2_1 plate2_1 vss {250k*rscale}
Nsw2_2 plate2_2 b2 vdd vdd pmos_lvt l=20n nfin=40 asej=4.42e-15 adej=4.42e-15 psej=1.36e-06 pdej=1.36e-06 $ 4x the LSB switch, same Ron C
Cb2_2 s2 plate2_2 {36f*cscale}
Rb2_2 plate2_2 vss {125k*rscale}
Nsw2_3 plate2_3 b3 vdd vdd pmos_lvt l=20n nfin=80 asej=8.84e-15 adej=8.84e-15 psej=2.72e-06 pdej=2.72e-06 $ 8x the LSB switch, same Ron C
Cb2_3 s2 plate2_3 {72f*cscale}
Rb2_3 plate2_3 vss {62.5k*rscale}
Nsw2_4 plate2_4 b4 vdd vdd pmos_lvt l=20n nfin=160 asej=1.768e-14 adej=1.768e-14 psej=5.44e-06 pdej=5.44e-06 $ 16x the LSB switch, same Ron C
Cb2_4 s2 plate2_4 {144f*cscale}
Rb2_4 plate2_4 vss {31.25k*rscale}
Nsw2_5 plate2_5 b5 vdd vdd pmos_lvt l=20n nfin=320 asej=3.536e-14 adej=3.536e-14 psej=1.088e-05 pdej=1.088e-05 $ 32x the LSB switch, same Ron C
Cb2_5 s2 plate2_5 {288f*cscale}
Rb2_5 plate2_5 vss {15.625k*rscale}
Nsw2_6 plate2_6 b6 vdd vdd pmos_lvt l=20n nfin=640 asej=7.072e-14 adej=7.072e-14 psej=2.176e-05 pdej=2.176e-05 $ 64x the LSB switch, same Ron C
Cb2_6 s2 plate2_6 {576f*cscale}
Rb2_6 plate2_6 vss {7.8125k*rscale}

* band bank, stage 3
Nsw3_0 plate3_0 b0 vdd vdd pmos_lvt l=20n nfin=10 asej=1.105e-15 adej=1.105e-15 psej=3.4e-07 pdej=3.4e-07 $ Ron C about 7 ps, and each off switch's drain sidewall loads the stage through its capacitor
Cb3_0 s3 plate3_0 {9f*cscale}
Rb3_0 plate3_0 vss {500k*rscale}
Nsw3_1 plate3_1 b1 vdd vdd pmos_lvt l=20n nfin=20 asej=2.21e-15 adej=2.21e-15 psej=6.8e-07 pdej=6.8e-07 $ 2x the LSB switch, same Ron C
Cb3_1 s3 plate3_1 {18f*cscale}
Rb3_1 plate3_1 vss {250k*rscale}
Nsw3_2 plate3_2 b2 vdd vdd pmos_lvt l=20n nfin=40 asej=4.42e-15 adej=4.42e-15 psej=1.36e-06 pdej=1.36e-06 $ 4x the LSB switch, same Ron C
Cb3_2 s3 plate3_2 {36f*cscale}
Rb3_2 plate3_2 vss {125k*rscale}
Nsw3_3 plate3_3 b3 vdd vdd pmos_lvt l=20n nfin=80 asej=8.84e-15 adej=8.84e-15 psej=2.72e-06 pdej=2.72e-06 $ 8x the LSB switch, same Ron C
Cb3_3 s3 plate3_3 {72f*cscale}
Rb3_3 plate3_3 vss {62.5k*rscale}
Nsw3_4 plate3_4 b4 vdd vdd pmos_lvt l=20n nfin=160 asej=1.768e-14 adej=1.768e-14 psej=5.44e-06 pdej=5.44e-06 $ 16x the LSB switch, same Ron C
Cb3_4 s3 plate3_4 {144f*cscale}
Rb3_4 plate3_4 vss {31.25k*rscale}
Nsw3_5 plate3_5 b5 vdd vdd pmos_lvt l=20n nfin=320 asej=3.536e-14 adej=3.536e-14 psej=1.088e-05 pdej=1.088e-05 $ 32x the LSB switch, same Ron C
Cb3_5 s3 plate3_5 {288f*cscale}
Rb3_5 plate3_5 vss {15.625k*rscale}
Nsw3_6 plate3_6 b6 vdd vdd pmos_lvt l=20n nfin=640 asej=7.072e-14 adej=7.072e-14 psej=2.176e-05 pdej=2.176e-05 $ 64x the LSB switch, same Ron C
Cb3_6 s3 plate3_6 {576f*cscale}
Rb3_6 plate3_6 vss {7.8125k*rscale}

* output buffer
Nb1n buf_mid s3 vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ small next to the ring load on s3
Nb1p buf_mid s3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ small next to the ring load on s3
Nb2n out buf_mid vss vss nmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ drives the div2 and dcc inputs
Nb2p out buf_mid vdd vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ drives the div2 and dcc inputs

* wire load
Cw_vctrl vctrl vss {0.15f*wscale}
Cw_b0 b0 vss {0.15f*wscale}
Cw_b1 b1 vss {0.15f*wscale}
Cw_b2 b2 vss {0.15f*wscale}
Cw_b3 b3 vss {0.15f*wscale}
Cw_b4 b4 vss {0.15f*wscale}
Cw_b5 b5 vss {0.15f*wscale}
Cw_b6 b6 vss {0.15f*wscale}
Cw_en en vss {0.15f*wscale}
Cw_out out vss {0.15f*wscale}
Cw_s1 s1 vss {0.15f*wscale}
Cw_s2 s2 vss {0.15f*wscale}
Cw_s3 s3 vss {0.15f*wscale}
Cw_tail tail vss {0.15f*wscale}
Cw_aux aux vss {0.15f*wscale}
Cw_ctrl_en ctrl_en vss {0.15f*wscale}
Cw_plate1_0 plate1_0 vss {0.15f*wscale}
Cw_plate1_1 plate1_1 vss {0.15f*wscale}
Cw_plate1_2 plate1_2 vss {0.15f*wscale}
Cw_plate1_3 plate1_3 vss {0.15f*wscale}
Cw_plate1_4 plate1_4 vss {0.15f*wscale}
Cw_plate1_5 plate1_5 vss {0.15f*wscale}
Cw_plate1_6 plate1_6 vss {0.15f*wscale}
Cw_plate2_0 plate2_0 vss {0.15f*wscale}
Cw_plate2_1 plate2_1 vss {0.15f*wscale}
Cw_plate2_2 plate2_2 vss {0.15f*wscale}
Cw_plate2_3 plate2_3 vss {0.15f*wscale}
Cw_plate2_4 plate2_4 vss {0.15f*wscale}
Cw_plate2_5 plate2_5 vss {0.15f*wscale}
Cw_plate2_6 plate2_6 vss {0.15f*wscale}
Cw_plate3_0 plate3_0 vss {0.15f*wscale}
Cw_plate3_1 plate3_1 vss {0.15f*wscale}
Cw_plate3_2 plate3_2 vss {0.15f*wscale}
Cw_plate3_3 plate3_3 vss {0.15f*wscale}
Cw_plate3_4 plate3_4 vss {0.15f*wscale}
Cw_plate3_5 plate3_5 vss {0.15f*wscale}
Cw_plate3_6 plate3_6 vss {0.15f*wscale}
Cw_buf_mid buf_mid vss {0.15f*wscale}
.ends ring
