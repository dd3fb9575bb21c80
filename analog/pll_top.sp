* pll_top: BORET loop, blocks joined
.subckt pll_top ref en cal vsel0 vsel1 pfd_en arm b0 b1 b2 b3 b4 b5 b6 m0 m1 m2 m3 m4
+ t0 t1 t2 t3 t4 tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ clk_out fb inwin dc_hi trip_p trip_n fire_p fire_n vctrl vc1 vdd vss

* references
xbias en vsel0 vsel1 iref_cp iref_comp iref_dcc vref vdd vss bias

* phase detector and pump
xpfd ref fb pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb iref_cp vctrl vdd vss cp

* loop filter and compensator
xlpf vctrl vc1 vref cal vdd vss lpf
xcomp vctrl vc1 up dn arm inwin iref_comp tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ trip_p trip_n fire_p fire_n vdd vss comp

* oscillator and feedback divider
xring vctrl b0 b1 b2 b3 b4 b5 b6 en ring_out vdd vss ring
xdiv2 ring_out div2_out vdd vss div2
xdivm div2_out m0 m1 m2 m3 m4 fb vdd vss divm
xlockwin ref fb inwin vdd vss lockwin

* output path
xdcc ring_out iref_dcc t0 t1 t2 t3 t4 dcc_out vdd vss dcc
xobuf dcc_out clk_out vdd vss obuf
xdcdet clk_out dc_hi vdd vss dcdet

* wire load on the nets joining blocks
Cw_up up vss {0.15f*wscale}
Cw_upb upb vss {0.15f*wscale}
Cw_dn dn vss {0.15f*wscale}
Cw_dnb dnb vss {0.15f*wscale}
Cw_iref_cp iref_cp vss {0.15f*wscale}
Cw_iref_comp iref_comp vss {0.15f*wscale}
Cw_iref_dcc iref_dcc vss {0.15f*wscale}
Cw_vref vref vss {0.15f*wscale}
Cw_ring_out ring_out vss {0.15f*wscale}
Cw_div2_out div2_out vss {0.15f*wscale}
Cw_dcc_out dcc_out vss {0.15f*wscale}
.ends pll_top
