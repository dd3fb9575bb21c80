* comp: strike charge compensator
.subckt comp vctrl vc1 up dn arm inwin iref tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd vss

* bias
Nbias iref iref vdd vdd pmos_slvt l=40n nfin=40 asej=4.42e-15 adej=4.42e-15 psej=1.36e-06 pdej=1.36e-06 $ 0.25 uA/fin, long and weakly inverted for headroom
Nnb nbias iref vdd vdd pmos_slvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 1 uA into the nmos bias
Nnd nbias nbias vss vss nmos_slvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ nmos bias diode, 0.25 uA/fin
* The tail is a stacked pair so its current, and with it the pair's gm and the trim step, holds
* within about 4 % from vctrl 0.20 to 0.45 V. A single 40 nm tail lost 8 % at 0.45 V, where it has 0.1 V.
Ntail src_m iref vdd vdd pmos_slvt l=40n nfin=184 asej=2.033e-14 adej=2.033e-14 psej=6.256e-06 pdej=6.256e-06 $ upper half of the stacked tail, about 32 uA
Ntail2 src iref src_m vdd pmos_slvt l=40n nfin=368 asej=4.066e-14 adej=4.066e-14 psej=1.251e-05 pdej=1.251e-05 $ lower half, wide so it takes little of the drop

* input stage, one pair with split drains
Nin_ap a_p vctrl src vdd pmos_lvt l=20n nfin=96 asej=1.061e-14 adej=1.061e-14 psej=3.264e-06 pdej=3.264e-06 $ amplifier p, 96 fins for 3.1 mV rms a device, lvt for Vsg at 0.20 V
Nin_bp b_p vc1 src vdd pmos_lvt l=20n nfin=96 asej=1.061e-14 adej=1.061e-14 psej=3.264e-06 pdej=3.264e-06 $ matches Nin_ap
Nin_an a_n vctrl src vdd pmos_lvt l=20n nfin=96 asej=1.061e-14 adej=1.061e-14 psej=3.264e-06 pdej=3.264e-06 $ amplifier n, as amplifier p
Nin_bn b_n vc1 src vdd pmos_lvt l=20n nfin=96 asej=1.061e-14 adej=1.061e-14 psej=3.264e-06 pdej=3.264e-06 $ matches Nin_an

* loads of amplifier p
* The loads keep the drains near 0.14 V at ss, so the input pair keeps 0.17 V across it at
* vctrl = 0.20 V. With 15 kohm and the 36-fin slvt pair it kept under 0.1 V there, and an
* amplifier trimmed far from mid-code lost up to 5 mV of threshold at ss.
* The pair's drain junctions put about 1.3 fF on each output, so the loads are 9.6 kohm on a
* 32 uA tail, which keeps the gain near 2 and the pole at 2.6 GHz at tt, fast enough that the pull
* releases before it runs past zero after a strike.
Rload_ap a_p vss {9.6k*rscale}
Rload_bp b_p vss {9.6k*rscale}

* offset trim p, binary weighted from the code lines
* The code lines drive these resistors directly, so a step is vdd / 2.88 Mohm over the pair's gm,
* 0.91 to 0.98 mV from ss to ff. The bias is a beta multiplier with the same resistors, which holds
* the step over the corners. Each balance side has the same total conductance as the trim ladder,
* so the drains move together and the trip code stays put over the window. Rhys lowers the
* threshold while the pull acts, and fire is low during the trim search.
Rtp0 tp0 a_p {2.88meg*rscale}
Rtp1 tp1 a_p {1.44meg*rscale}
Rtp2 tp2 a_p {720k*rscale}
Rtp3 tp3 a_p {360k*rscale}
Rtp4 tp4 a_p {180k*rscale}
Rtp5 tp5 a_p {90k*rscale}
Rbal_up_p vdd b_p {111.92k*rscale}
Rbal_dn_p b_p vss {83.92k*rscale}
Rhys_p fire_p b_p {946.64k*rscale}

* loads of amplifier n
Rload_an a_n vss {9.6k*rscale}
Rload_bn b_n vss {9.6k*rscale}

* offset trim n
Rtn0 tn0 b_n {2.88meg*rscale}
Rtn1 tn1 b_n {1.44meg*rscale}
Rtn2 tn2 b_n {720k*rscale}
Rtn3 tn3 b_n {360k*rscale}
Rtn4 tn4 b_n {180k*rscale}
Rtn5 tn5 b_n {90k*rscale}
Rbal_up_n vdd a_n {111.92k*rscale}
Rbal_dn_n a_n vss {83.92k*rscale}
Rhys_n fire_n a_n {946.64k*rscale}

* second stage p
* The rvt mirror rests o2p near the decision inverter's switching point, so the second stage
* trips close to balance. With slvt loads it needed 13 to 20 mV from the first stage, and that
* offset, divided by a first-stage gain that falls at both ends of the window, bowed the threshold.
Ns2t_p s2p iref vdd vdd pmos_slvt l=40n nfin=320 asej=3.536e-14 adej=3.536e-14 psej=1.088e-05 pdej=1.088e-05 $ 80 uA, twice the current for twice the fins
Ns2a_p o2p a_p s2p vdd pmos_rvt l=20n nfin=24 asej=2.652e-15 adej=2.652e-15 psej=8.16e-07 pdej=8.16e-07 $ 24 fins for offset, 48 slowed delay_on by about 16 ps
Ns2b_p k_p b_p s2p vdd pmos_rvt l=20n nfin=24 asej=2.652e-15 adej=2.652e-15 psej=8.16e-07 pdej=8.16e-07 $ matches Ns2a_p
Nk_p k_p k_p vss vss nmos_rvt l=20n nfin=24 asej=2.652e-15 adej=2.652e-15 psej=8.16e-07 pdej=8.16e-07 $ mirror load, rvt puts k_p near 0.35 V
No_p o2p k_p vss vss nmos_rvt l=20n nfin=24 asej=2.652e-15 adej=2.652e-15 psej=8.16e-07 pdej=8.16e-07 $ matches Nk_p

* second stage n
Ns2t_n s2n iref vdd vdd pmos_slvt l=40n nfin=320 asej=3.536e-14 adej=3.536e-14 psej=1.088e-05 pdej=1.088e-05 $ as amplifier p
Ns2a_n o2n b_n s2n vdd pmos_rvt l=20n nfin=24 asej=2.652e-15 adej=2.652e-15 psej=8.16e-07 pdej=8.16e-07 $ as amplifier p
Ns2b_n k_n a_n s2n vdd pmos_rvt l=20n nfin=24 asej=2.652e-15 adej=2.652e-15 psej=8.16e-07 pdej=8.16e-07 $ matches Ns2a_n
Nk_n k_n k_n vss vss nmos_rvt l=20n nfin=24 asej=2.652e-15 adej=2.652e-15 psej=8.16e-07 pdej=8.16e-07 $ mirror load
No_n o2n k_n vss vss nmos_rvt l=20n nfin=24 asej=2.652e-15 adej=2.652e-15 psej=8.16e-07 pdej=8.16e-07 $ matches Nk_n

* decision buffers
Ni1p_n trip_pb o2p vss vss nmos_slvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ switching point near 0.3 V, where the mirror rests
Ni1p_p trip_pb o2p vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ lvt against slvt for that switching point
Ni2p_n trip_p trip_pb vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ drives the port
Ni2p_p trip_p trip_pb vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ drives the port
Ni1n_n trip_nb o2n vss vss nmos_slvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ as amplifier p
Ni1n_p trip_nb o2n vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ as amplifier p
Ni2n_n trip_n trip_nb vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ drives the port
Ni2n_p trip_n trip_nb vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ drives the port

* blanking with a slow release
* The pull-up of this NOR runs through Rtail into Ctail, so quiet rises about 0.1 ns after the
* last of up and dn falls, while the fall at the next pump pulse stays fast.
Nbl_pu bl1 up vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ series pull-up, speed set by Rtail
Nbl_pd bl2 dn bl1 vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ series pull-up
Rtail bl2 quiet {40k*rscale}
Ctail quiet vss {2f*cscale}
Nbl_nu quiet up vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ fast blanking start
Nbl_nd quiet dn vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ fast blanking start

* enable, low while armed, in window and quiet
Nen_p1 en_b arm vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ NAND3 pull-up
Nen_p2 en_b inwin vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ NAND3 pull-up
Nen_p3 en_b quiet vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ NAND3 pull-up
Nen_n1 en_b arm en1 vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3-high stack
Nen_n2 en1 inwin en2 vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3-high stack
Nen_n3 en2 quiet vss vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ 3-high stack

* fire p
Nfp_p1 fp1 trip_pb vdd vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ NOR2 series pull-up into the switch gate
Nfp_p2 fire_p en_b fp1 vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ NOR2 series pull-up
Nfp_n1 fire_p trip_pb vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ NOR2 pull-down
Nfp_n2 fire_p en_b vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ NOR2 pull-down

* fire n
Nfn_p1 fn1 trip_nb vdd vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ NOR2 series pull-up
Nfn_p2 fire_n en_b fn1 vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ NOR2 series pull-up
Nfn_n1 fire_n trip_nb vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ NOR2 pull-down
Nfn_n2 fire_n en_b vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ NOR2 pull-down
Nfnb_n fire_nb fire_n vss vss nmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ drives the n pull switch
Nfnb_p fire_nb fire_n vdd vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ drives the n pull switch

* pull p, driven from the trimmed first stage
* Taking the drive from a_p and b_p ties the pull's zero to the trimmed threshold. Ndz_p sets it
* just under the release point so the pull fades out instead of running through it. The drive runs
* at 9 uA into a 2-fin diode, 1:16 into the pull, so gp stays fast against the junctions on it.
Npt_p gt_p iref vdd vdd pmos_slvt l=40n nfin=36 asej=3.978e-15 adej=3.978e-15 psej=1.224e-06 pdej=1.224e-06 $ 9 uA sets the full pull
Npa_p gp a_p gt_p vdd pmos_slvt l=20n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ output side, a_p falls as vctrl rises
Npb_p c1 b_p gt_p vdd pmos_slvt l=20n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ matches Npa_p
Nmc_d c1 c1 vss vss nmos_slvt l=40n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ mirror, long against DIBL
Nmc_o gp c1 vss vss nmos_slvt l=40n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ gp takes the difference
Ndz_p gp nbias vss vss nmos_slvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 1 uA puts the pull's zero about 4 mV above release, twice that left 2.2 mV on C2
Ngp gp gp vss vss nmos_slvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ diode into the pull
Npull_p vctrl gp sp vss nmos_slvt l=20n nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06 $ about 50 uA at 50 mV error at ss and vctrl 0.20 V
Nsw_p sp fire_p vss vss nmos_rvt l=20n nfin=22 asej=2.431e-15 adej=2.431e-15 psej=7.48e-07 pdej=7.48e-07 $ source switch, rvt against the off leak into vctrl at 125 C

* pull n
Npt_n gt_n iref vdd vdd pmos_slvt l=40n nfin=36 asej=3.978e-15 adej=3.978e-15 psej=1.224e-06 pdej=1.224e-06 $ as Npt_p
Npa_n dn1 b_n gt_n vdd pmos_slvt l=20n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ output side, b_n falls as vctrl falls
Npb_n d2 a_n gt_n vdd pmos_slvt l=20n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ matches Npa_n
Nmd_d d2 d2 vss vss nmos_slvt l=40n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ mirror, long against DIBL
Nmd_o dn1 d2 vss vss nmos_slvt l=40n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ dn1 takes the difference
Ndz_n dn1 nbias vss vss nmos_slvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ as Ndz_p
Ndn1 dn1 dn1 vss vss nmos_slvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ diode
Ndn2 gn dn1 vss vss nmos_slvt l=20n nfin=6 asej=6.63e-16 adej=6.63e-16 psej=2.04e-07 pdej=2.04e-07 $ 1:3 into the pmos diode
Ngn gn gn vdd vdd pmos_slvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ diode into the pull
Npull_n vctrl gn sn vdd pmos_slvt l=20n nfin=10 asej=1.105e-15 adej=1.105e-15 psej=3.4e-07 pdej=3.4e-07 $ 10 fins at most, the ff overshoot past zero limits it
Nsw_n sn fire_nb vdd vdd pmos_rvt l=20n nfin=20 asej=2.21e-15 adej=2.21e-15 psej=6.8e-07 pdej=6.8e-07 $ source switch, rvt as Nsw_p

* wire load
Cw_vctrl vctrl vss {0.15f*wscale}
Cw_vc1 vc1 vss {0.15f*wscale}
Cw_up up vss {0.15f*wscale}
Cw_dn dn vss {0.15f*wscale}
Cw_arm arm vss {0.15f*wscale}
Cw_inwin inwin vss {0.15f*wscale}
Cw_iref iref vss {0.15f*wscale}
Cw_tp0 tp0 vss {0.15f*wscale}
Cw_tp1 tp1 vss {0.15f*wscale}
Cw_tp2 tp2 vss {0.15f*wscale}
Cw_tp3 tp3 vss {0.15f*wscale}
Cw_tp4 tp4 vss {0.15f*wscale}
Cw_tp5 tp5 vss {0.15f*wscale}
Cw_tn0 tn0 vss {0.15f*wscale}
Cw_tn1 tn1 vss {0.15f*wscale}
Cw_tn2 tn2 vss {0.15f*wscale}
Cw_tn3 tn3 vss {0.15f*wscale}
Cw_tn4 tn4 vss {0.15f*wscale}
Cw_tn5 tn5 vss {0.15f*wscale}
Cw_trip_p trip_p vss {0.15f*wscale}
Cw_trip_n trip_n vss {0.15f*wscale}
Cw_fire_p fire_p vss {0.15f*wscale}
Cw_fire_n fire_n vss {0.15f*wscale}
Cw_nbias nbias vss {0.15f*wscale}
Cw_src src vss {0.15f*wscale}
Cw_src_m src_m vss {0.15f*wscale}
Cw_a_p a_p vss {0.15f*wscale}
Cw_b_p b_p vss {0.15f*wscale}
Cw_a_n a_n vss {0.15f*wscale}
Cw_b_n b_n vss {0.15f*wscale}
Cw_c1 c1 vss {0.15f*wscale}
Cw_d2 d2 vss {0.15f*wscale}
Cw_s2p s2p vss {0.15f*wscale}
Cw_k_p k_p vss {0.15f*wscale}
Cw_o2p o2p vss {0.15f*wscale}
Cw_s2n s2n vss {0.15f*wscale}
Cw_k_n k_n vss {0.15f*wscale}
Cw_o2n o2n vss {0.15f*wscale}
Cw_trip_pb trip_pb vss {0.15f*wscale}
Cw_trip_nb trip_nb vss {0.15f*wscale}
Cw_bl1 bl1 vss {0.15f*wscale}
Cw_bl2 bl2 vss {0.15f*wscale}
Cw_quiet quiet vss {0.15f*wscale}
Cw_en_b en_b vss {0.15f*wscale}
Cw_en1 en1 vss {0.15f*wscale}
Cw_en2 en2 vss {0.15f*wscale}
Cw_fp1 fp1 vss {0.15f*wscale}
Cw_fn1 fn1 vss {0.15f*wscale}
Cw_fire_nb fire_nb vss {0.15f*wscale}
Cw_gt_p gt_p vss {0.15f*wscale}
Cw_gt_n gt_n vss {0.15f*wscale}
Cw_gp gp vss {0.15f*wscale}
Cw_sp sp vss {0.15f*wscale}
Cw_dn1 dn1 vss {0.15f*wscale}
Cw_gn gn vss {0.15f*wscale}
Cw_sn sn vss {0.15f*wscale}
.ends comp
