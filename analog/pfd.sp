* pfd: tri-state phase-frequency detector
.subckt pfd ref fb en up upb dn dnb vdd vss

* ref flop
Nrp1 rpre rst vdd vdd pmos_lvt l=20n nfin=2 $ precharge, off during reset
Nrp2 rarm ref rpre vdd pmos_rvt l=20n nfin=2 $ high Vt so rarm holds low while ref is high
Nrn1 rarm rst vss vss nmos_lvt l=20n nfin=2 $ reset discharge, sets pulse end
Nrp3 rset rarm vdd vdd pmos_lvt l=20n nfin=3 $ restores rset on reset
Nrn2 rset ref rmid vss nmos_lvt l=20n nfin=3 $ ref edge to up, fast pull-down
Nrn3 rmid rarm vss vss nmos_lvt l=20n nfin=3 $ in series with Nrn2
Nrkeep rset up vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, rset floats between edges

* fb flop
Nfp1 fpre rst vdd vdd pmos_lvt l=20n nfin=2 $ precharge, off during reset
Nfp2 farm fb fpre vdd pmos_rvt l=20n nfin=2 $ high Vt so farm holds low while fb is high
Nfn1 farm rst vss vss nmos_lvt l=20n nfin=2 $ reset discharge, sets pulse end
Nfp3 fset farm vdd vdd pmos_lvt l=20n nfin=3 $ restores fset on reset
Nfn2 fset fb fmid vss nmos_lvt l=20n nfin=3 $ fb edge to dn, fast pull-down
Nfn3 fmid farm vss vss nmos_lvt l=20n nfin=3 $ in series with Nfn2
Nfkeep fset dn vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, fset floats between edges

* output drivers
* The up path has one inverter more than dn. Nupp and Nubn start the up current early enough
* against the 32-fin pump switches that the net charge at zero phase error is near zero at tt.
* The skew is a delay, so it grows at ss and shrinks at ff, leaving net up at ss and net dn at ff
* of 2 to 3 ps.
Nupp up rset vdd vdd pmos_lvt l=20n nfin=6 $ fast rise into the 32-fin dump switch starts the up current
Nupn up rset vss vss nmos_lvt l=20n nfin=3 $ matched fall
Nubp upb up vdd vdd pmos_lvt l=20n nfin=5 $ fast rise ends the up current with the dn current
Nubn upb up vss vss nmos_lvt l=20n nfin=8 $ fast fall into the 32-fin pump switch, with Nupp sets the up start
Ndnp dn fset vdd vdd pmos_lvt l=20n nfin=5 $ drives pump switch, blanking gate and 1 fF
Ndnn dn fset vss vss nmos_lvt l=20n nfin=2 $ slow fall waits for upb
Ndbp dnb dn vdd vdd pmos_lvt l=20n nfin=3 $ pump switch and reset gate
Ndbn dnb dn vss vss nmos_lvt l=20n nfin=2 $ matched fall

* reset, forced while en is low
Nrsp1 rsts upb vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up of the NOR
Nrsp2 rst dnb rsts vdd pmos_lvt l=20n nfin=2 $ series pull-up of the NOR
Nrsp3 rst en vdd vdd pmos_lvt l=20n nfin=1 $ holds reset while disabled
Nrsn1 rst upb rstd vss nmos_lvt l=20n nfin=1 $ weak pull-down stretches the reset pulse
Nrsn2 rst dnb rstd vss nmos_lvt l=20n nfin=1 $ weak pull-down stretches the reset pulse
Nrsn3 rstd en vss vss nmos_lvt l=20n nfin=2 $ opens the pull-down while disabled
Crst rst vss {1f*cscale} $ sets the reset pulse near 40 ps

* wire load
Cw_ref ref vss {0.15f*wscale}
Cw_fb fb vss {0.15f*wscale}
Cw_en en vss {0.15f*wscale}
Cw_up up vss {0.15f*wscale}
Cw_upb upb vss {0.15f*wscale}
Cw_dn dn vss {0.15f*wscale}
Cw_dnb dnb vss {0.15f*wscale}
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
