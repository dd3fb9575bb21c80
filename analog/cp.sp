* cp: current-steering charge pump
.subckt cp up upb dn dnb iref vctrl vdd vss

* current references
* Icp is set by the fin ratio of Nupsrc and Ndnsrc to Npref and Nrepn (75/20 = 3.75, 37.5 uA).
* Change both source counts together; 120 fins each gives 60 uA with the same headroom.
Npref iref iref vdd vdd pmos_lvt l=60n nfin=20 asej=2.21e-15 adej=2.21e-15 psej=6.8e-07 pdej=6.8e-07 $ 0.5 uA a fin, weak inversion at every corner
Nupsrc usrc iref vdd vdd pmos_lvt l=60n nfin=75 asej=8.287e-15 adej=8.287e-15 psej=2.55e-06 pdej=2.55e-06 $ 3.75 times Npref, in saturation down to about 0.15 V
Ndnsrc dsrc vbn vss vss nmos_lvt l=60n nfin=75 asej=8.287e-15 adej=8.287e-15 psej=2.55e-06 pdej=2.55e-06 $ 3.75 times Nrepn

* steering switches
Nupon vctrl upb usrc vdd pmos_slvt l=20n nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06 $ 28 mV drop at 60 uA and vctrl 0.45 V at ss, 18 mV at 37.5 uA
Nupoff dump up usrc vdd pmos_slvt l=20n nfin=32 asej=3.536e-15 adej=3.536e-15 psej=1.088e-06 pdej=1.088e-06 $ same as Nupon
Ndnon vctrl dn dsrc vss nmos_slvt l=20n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ weakest at 0.45 V, where headroom is large
Ndnoff dump dnb dsrc vss nmos_slvt l=20n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ same as Ndnon

* replica branch
* The replica carries 10 uA through always-on switch copies, so Nrepn
* sees the same drain voltage as Ndnsrc and the amplifier sets vbn for equal up and dn.
Nreps rps iref vdd vdd pmos_lvt l=60n nfin=20 asej=2.21e-15 adej=2.21e-15 psej=6.8e-07 pdej=6.8e-07 $ copy of Npref
Nrepswp rep vss rps vdd pmos_slvt l=20n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ a quarter of Nupon, near the 10 to 37.5 uA ratio
Nrepswn rep vdd rns vss nmos_slvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ a quarter of Ndnon
Nrepn rns vbn vss vss nmos_lvt l=60n nfin=20 asej=2.21e-15 adej=2.21e-15 psej=6.8e-07 pdej=6.8e-07 $ 10 uA, same density as Ndnsrc

* replica amplifier, rep to vctrl
Nrtail rtail iref vdd vdd pmos_lvt l=60n nfin=10 asej=1.105e-15 adej=1.105e-15 psej=3.4e-07 pdej=3.4e-07 $ 5 uA tail
Nrin1 rmir rep rtail vdd pmos_slvt l=20n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ weak inversion for headroom at 0.45 V
Nrin2 vbn vctrl rtail vdd pmos_slvt l=20n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ matches Nrin1
Nrld1 rmir rmir vss vss nmos_lvt l=40n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ mirror load
Nrld2 vbn rmir vss vss nmos_lvt l=40n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ mirror load
Cvbn vbn vss {0.5p*cscale}

* dump buffer, dump follows vctrl
Nbtail btail iref vdd vdd pmos_lvt l=60n nfin=20 asej=2.21e-15 adej=2.21e-15 psej=6.8e-07 pdej=6.8e-07 $ 10 uA tail
Nbin1 bmir vctrl btail vdd pmos_slvt l=20n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ weak inversion for headroom at 0.45 V
Nbin2 dump dump btail vdd pmos_slvt l=20n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ matches Nbin1
Nbld1 bmir bmir vss vss nmos_lvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ mirror load
Nbld2 dump bmir vss vss nmos_lvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ mirror load
Cdump dump vss {0.2p*cscale}

* wire load
Cw_up up vss {0.15f*wscale}
Cw_upb upb vss {0.15f*wscale}
Cw_dn dn vss {0.15f*wscale}
Cw_dnb dnb vss {0.15f*wscale}
Cw_iref iref vss {0.15f*wscale}
Cw_vctrl vctrl vss {0.15f*wscale}
Cw_usrc usrc vss {0.15f*wscale}
Cw_dsrc dsrc vss {0.15f*wscale}
Cw_vbn vbn vss {0.15f*wscale}
Cw_dump dump vss {0.15f*wscale}
Cw_rps rps vss {0.15f*wscale}
Cw_rep rep vss {0.15f*wscale}
Cw_rns rns vss {0.15f*wscale}
Cw_rtail rtail vss {0.15f*wscale}
Cw_rmir rmir vss {0.15f*wscale}
Cw_btail btail vss {0.15f*wscale}
Cw_bmir bmir vss {0.15f*wscale}
.ends cp
