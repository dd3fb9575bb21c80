* bias: current reference and vref
.subckt bias en vsel0 vsel1 iref_cp iref_comp iref_dcc vref vdd vss

* beta-multiplier core
Nb1 vbn vbn vss vss nmos_lvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 2.5 uA per fin, moderate inversion
Nb2 vbp vbn rsn vss nmos_lvt l=40n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ four times Nb1, sets the PTAT step
Rs rsn vss {6.2k*rscale}
Nb3 vbp vbp vdd vdd pmos_lvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 10 uA diode, long for matching
Nb4 vbn vbp vdd vdd pmos_lvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ same as Nb3

* current outputs
No1 iref_cp vbn vss vss nmos_lvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ copy of Nb1, 10 uA
No2 iref_comp vbn vss vss nmos_lvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ copy of Nb1, 10 uA
No3 iref_dcc vbn vss vss nmos_lvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ copy of Nb1, 10 uA

* start-up and power-down
* Ns2 follows vbp from the en pin, so the kick is gone once vbp falls to its running level.
Ns2 en vbp kick vss nmos_rvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ high Vt keeps kick near ground in operation
Rkick kick vss {500k*rscale}
Ns1 vbp kick vss vss nmos_rvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ a few uA is enough to leave the zero state
Npd vbp en vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ holds the core off while en is low

* vref ladder
Rl45 vdd t45 {25k*rscale}
Rl325 t45 t325 {12.5k*rscale}
Rl20 t325 t20 {12.5k*rscale}
Rlbot t20 lbot {19.35k*rscale}
Nlen lbot en vss vss nmos_lvt l=20n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ about 0.65 kohm on, taken out of Rlbot

* vref select
Nis0p vsel0b vsel0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ static select, minimum size
Nis0n vsel0b vsel0 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ static select, minimum size
Nis1p vsel1b vsel1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ static select, minimum size
Nis1n vsel1b vsel1 vss vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ static select, minimum size
Nx20 t20 vsel0b low vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 0.5 V overdrive, small next to the tap resistance
Nx325 t325 vsel0 low vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ 0.375 V overdrive
Nxlow low vsel1b tap vss nmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ passes up to 0.325 V
Nx45 t45 vsel1b tap vdd pmos_slvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ passes 0.45 V with 0.45 V overdrive

* vref buffer
* The filter is charged through the pass device, which mirrors Nvd. Nvd matches the amplifier's
* load in type and density, so the amplifier's output rests at the load's own gate voltage
* and the systematic offset stays near 1 mV.
* The pass device overshoots C1 by up to 0.12 V when the filter starts from 0 V, and only Nsink
* pulls it back. Nsink is four times the bias current because its current falls with rscale, and
* at ff with large passives a single copy took 180 ns to bring the filter back to vref.
Nvt vtail vbp vdd vdd pmos_lvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 10 uA tail, copy of Nb3
Nvi1 vmir tap vtail vdd pmos_slvt l=40n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ low Vt leaves the tail some headroom at 0.45 V
Nvi2 vamp vref vtail vdd pmos_slvt l=40n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ matches Nvi1
Nvl1 vmir vmir vss vss nmos_slvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ load, 1.25 uA a fin
Nvl2 vamp vmir vss vss nmos_slvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ matches Nvl1
Nvd pg vamp vss vss nmos_slvt l=40n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ 5 uA at the load's density, an eighth of the sink
Npl pg pg vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ mirror input, one fin so that Nvd needs only 5 uA
Npass vref pg vdd vdd pmos_lvt l=20n nfin=8 asej=8.84e-16 adej=8.84e-16 psej=2.72e-07 pdej=2.72e-07 $ eight times Npl, sources up to about 300 uA while C1 charges
Nsink vref vbn vss vss nmos_lvt l=40n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ 40 uA standing load, four copies of Nb1
Noff pg en vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ holds the pass device off while en is low
Cc vamp vss {0.1p*cscale}

* wire load
Cw_en en vss {0.15f*wscale}
Cw_vsel0 vsel0 vss {0.15f*wscale}
Cw_vsel1 vsel1 vss {0.15f*wscale}
Cw_iref_cp iref_cp vss {0.15f*wscale}
Cw_iref_comp iref_comp vss {0.15f*wscale}
Cw_iref_dcc iref_dcc vss {0.15f*wscale}
Cw_vref vref vss {0.15f*wscale}
Cw_vbn vbn vss {0.15f*wscale}
Cw_vbp vbp vss {0.15f*wscale}
Cw_rsn rsn vss {0.15f*wscale}
Cw_kick kick vss {0.15f*wscale}
Cw_t45 t45 vss {0.15f*wscale}
Cw_t325 t325 vss {0.15f*wscale}
Cw_t20 t20 vss {0.15f*wscale}
Cw_lbot lbot vss {0.15f*wscale}
Cw_vsel0b vsel0b vss {0.15f*wscale}
Cw_vsel1b vsel1b vss {0.15f*wscale}
Cw_low low vss {0.15f*wscale}
Cw_tap tap vss {0.15f*wscale}
Cw_vtail vtail vss {0.15f*wscale}
Cw_vmir vmir vss {0.15f*wscale}
Cw_vamp vamp vss {0.15f*wscale}
Cw_pg pg vss {0.15f*wscale}
.ends bias
