* pfd: tri-state phase-frequency detector
.subckt pfd ref fb en up upb dn dnb vdd vss

* ref flop
Nrp1 rpre rst vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ precharge, off during reset
Nrp2 rarm ref rpre vdd pmos_rvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ high Vt so rarm holds low while ref is high
Nrn1 rarm rst vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ reset discharge, sets pulse end
Nrp3 rset rarm vdd vdd pmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ restores rset on reset
Nrn2 rset ref rmid vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ ref edge to up, fast pull-down
Nrn3 rmid rarm vss vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ in series with Nrn2
Nrkeep rset upbuf vdd vdd pmos_lvt l=40n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ weak keeper, rset floats between edges

* fb flop
Nfp1 fpre rst vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ precharge, off during reset
Nfp2 farm fb fpre vdd pmos_rvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ high Vt so farm holds low while fb is high
Nfn1 farm rst vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ reset discharge, sets pulse end
Nfp3 fset farm vdd vdd pmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ restores fset on reset
Nfn2 fset fb fmid vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ fb edge to dn, fast pull-down
Nfn3 fmid farm vss vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ in series with Nfn2
Nfkeep fset dnbuf vdd vdd pmos_lvt l=40n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ weak keeper, fset floats between edges

* output drivers
* Both pump pairs break before they make at both edges, by one stage: the dump switch turns off
* before the pump switch turns on, and the pump switch turns off before the dump switch turns on.
* The source node's junctions hold the current through each gap, so a pulse runs from its dump
* switch turning off to its pump switch turning off. Those are both rising edges for up and both
* falling edges for dn, so the switch thresholds, which follow vctrl, move both ends of a pulse alike.
Nuap upbuf rset vdd vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07
Nuan upbuf rset vss vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07
Nubp upb upbuf vdd vdd pmos_lvt l=20n nfin=5 asej=5.525e-16 adej=5.525e-16 psej=1.7e-07 pdej=1.7e-07 $ slow rise ends up late, against Ndnn
Nubn upb upbuf vss vss nmos_lvt l=20n nfin=11 asej=1.215e-15 adej=1.215e-15 psej=3.74e-07 pdej=3.74e-07 $ sets the zero at tt

* up = NAND(rset, upb), so up falls only after upb has risen
Nupp1 up rset vdd vdd pmos_lvt l=20n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07 $ fast rise into the 32-fin dump switch starts the up current
Nupp2 up upb vdd vdd pmos_lvt l=20n nfin=16 asej=1.768e-15 adej=1.768e-15 psej=5.44e-07 pdej=5.44e-07
Nupn1 up upb upstack vss nmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ slow fall, the dump switch takes the current late
Nupn2 upstack rset vss vss nmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07

Ndap dnbuf fset vdd vdd pmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07
Ndan dnbuf fset vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08
Ndcp dnbufb dnbuf vdd vdd pmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07
Ndcn dnbufb dnbuf vss vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07
Ndnp dn dnbufb vdd vdd pmos_lvt l=20n nfin=6 asej=6.63e-16 adej=6.63e-16 psej=2.04e-07 pdej=2.04e-07 $ drives pump switch, blanking gate and 1 fF
Ndnn dn dnbufb vss vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ slow fall ends dn late, against Nubp

* dnb = NOR(dnbuf, dn), so dnb rises only after dn has fallen
Ndbp1 dnstack dnbuf vdd vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07
Ndbp2 dnb dn dnstack vdd pmos_lvt l=20n nfin=4 asej=4.42e-16 adej=4.42e-16 psej=1.36e-07 pdej=1.36e-07 $ slow rise, as Nupn1
Ndbn1 dnb dnbuf vss vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07 $ dnb fall starts the dn current
Ndbn2 dnb dn vss vss nmos_lvt l=20n nfin=3 asej=3.315e-16 adej=3.315e-16 psej=1.02e-07 pdej=1.02e-07

* reset, forced while en is low
Nrsp1 rsts upb vdd vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ series pull-up of the NOR
Nrsp2 rst dnbufb rsts vdd pmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ series pull-up of the NOR
Nrsp3 rst en vdd vdd pmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ holds reset while disabled
Nrsn1 rst upb rstd vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ weak pull-down stretches the reset pulse
Nrsn2 rst dnbufb rstd vss nmos_lvt l=20n nfin=1 asej=1.105e-16 adej=1.105e-16 psej=3.4e-08 pdej=3.4e-08 $ weak pull-down stretches the reset pulse
Nrsn3 rstd en vss vss nmos_lvt l=20n nfin=2 asej=2.21e-16 adej=2.21e-16 psej=6.8e-08 pdej=6.8e-08 $ opens the pull-down while disabled
Crst rst vss {1f*cscale} $ sets the reset pulse near 40 ps

* wire load
Cw_ref ref vss {0.15f*wscale}
Cw_fb fb vss {0.15f*wscale}
Cw_en en vss {0.15f*wscale}
Cw_up up vss {0.15f*wscale}
Cw_upb upb vss {0.15f*wscale}
Cw_dn dn vss {0.15f*wscale}
Cw_dnb dnb vss {0.15f*wscale}
Cw_upbuf upbuf vss {0.15f*wscale}
Cw_upstack upstack vss {0.15f*wscale}
Cw_dnbuf dnbuf vss {0.15f*wscale}
Cw_dnbufb dnbufb vss {0.15f*wscale}
Cw_dnstack dnstack vss {0.15f*wscale}
Cw_rpre rpre vss {0.15f*wscale}
Cw_rarm rarm vss {0.15f*wscale}
Cw_rset rset vss {0.15f*wscale}
Cw_rmid rmid vss {0.15f*wscale}
Cw_fpre fpre vss {0.15f*wscale}
Cw_farm farm vss {0.15f*wscale}
Cw_fset fset vss {0.15f*wscale}
Cw_fmid fmid vss {0.15f*wscale}
Cw_rsts rsts vss {0.15f*wscale}
Cw_rstd rstd vss {0.15f*wscale}
Cw_rst rst vss {0.15f*wscale}
.ends pfd
