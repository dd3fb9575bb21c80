* lockwin: phase window detector
.subckt lockwin ref fb inwin vdd vss

* window delays
* W is this delay less the flop's aperture. Most of the load on refr is gate capacitance rather than
* a cscale capacitor, so W moves by 1.22 at ss and 0.85 at ff, against 1.36 and 0.74 when an RC
* carried it. With no bias input the block cannot follow C2 / Icp itself.
* Worst phase error of an armed strike run < W < ceiling (the design review, R25 and R31), in ps:
* tt 10.4 < 11.8 < 22.3, ss 10.3 < 14.3 < 15.2, ff 7.7 < 10.2 < 15.2
* At ss the ceiling is set by a 35 ps armed step that re-enters the window with C2 still charged
* while arm is still high, which fires in the model above about 15.2 ps.
Rd_ref ref refr {17.6k*rscale}
Cd_ref refr vss {0.15f*cscale}
Ncrn vss refr vss vss nmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 4 fins: gate load that grows as refr rises, evens out Ncrp's
Ncrp vdd refr vdd vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 4 fins: with Rd_ref, sets W near 12 ps at tt
Rd_fb fb fbr {17.6k*rscale}
Cd_fb fbr vss {0.15f*cscale}
Ncfn vss fbr vss vss nmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ same as the ref delay, so W is symmetric
Ncfp vdd fbr vdd vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ same as the ref delay
Nmdrn refd refr vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: sharp clock edge after the slow RC
Nmdrp refd refr vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins
Nmdfn fbd fbr vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ same as the ref delay, so W is symmetric
Nmdfp fbd fbr vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ same as the ref delay

* fb sampled on the delayed ref edge
Nma1 ax fb vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: xa must fall inside W
Nma2 xa refd ax vss nmos_rvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ rvt: leaks less than Nma3, so a floating high xa stays high
Nma3 xa fb vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ minimum
Nma4 ya refd vss vss nmos_rvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ rvt: a floating high ya stays high for 2 ns
Nma5 ay refd vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ clock device at vdd, so ay never shares charge into ya
Nma6 ya xa ay vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ minimum
Nma7 qa ya vss vss nmos_rvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ rvt: a floating high qa stays high
Nma8 qa refd aq vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: raises qa against the keeper within the 60 ps
Nma9 aq ya vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: series pair with Nma8

* ref sampled on the delayed fb edge
Nmb1 bx ref vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: xb must fall inside W
Nmb2 xb fbd bx vss nmos_rvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ rvt: leaks less than Nmb3, so a floating high xb stays high
Nmb3 xb ref vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ minimum
Nmb4 yb fbd vss vss nmos_rvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ rvt: a floating high yb stays high
Nmb5 by fbd vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ clock device at vdd, so by never shares charge into yb
Nmb6 yb xb by vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ minimum
Nmb7 qb yb vss vss nmos_rvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ rvt: a floating high qb stays high
Nmb8 qb fbd bq vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: raises qb against the keeper within the 60 ps
Nmb9 bq yb vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: series pair with Nmb8

* in-window keepers
* The flop outputs float for half a cycle or more. While inwin is high these keep
* qa and qb low against leakage, and the flops overpower them to report a miss.
Nka qa inwin vss vss nmos_rvt l=200n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ weak: holds qa low while ref is low, loses to Nma8-Nma9
Nkb qb inwin vss vss nmos_rvt l=200n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ weak: holds qb low while fb is low, loses to Nmb8-Nmb9

* both samples high
Nmo1 inwin qa vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: inwin falls within 10 ps into 1 fF
Nmo2 inwin qb vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins
Nmo3 inwin qa on vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins: rising edge has no deadline
Nmo4 on qb vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 2 fins

* wire load
Cw_ref ref vss {0.15f*wscale}
Cw_fb fb vss {0.15f*wscale}
Cw_inwin inwin vss {0.15f*wscale}
Cw_refd refd vss {0.15f*wscale}
Cw_fbd fbd vss {0.15f*wscale}
Cw_refr refr vss {0.15f*wscale}
Cw_fbr fbr vss {0.15f*wscale}
Cw_xa xa vss {0.15f*wscale}
Cw_ax ax vss {0.15f*wscale}
Cw_ya ya vss {0.15f*wscale}
Cw_ay ay vss {0.15f*wscale}
Cw_qa qa vss {0.15f*wscale}
Cw_aq aq vss {0.15f*wscale}
Cw_xb xb vss {0.15f*wscale}
Cw_bx bx vss {0.15f*wscale}
Cw_yb yb vss {0.15f*wscale}
Cw_by by vss {0.15f*wscale}
Cw_qb qb vss {0.15f*wscale}
Cw_bq bq vss {0.15f*wscale}
Cw_on on vss {0.15f*wscale}
.ends lockwin
