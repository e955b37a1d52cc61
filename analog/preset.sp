* preset
.subckt preset preset1 preset0 vctrl vc1 vmid hold vdd vss

* decode: rel for code 00, hib low for 11, lo high for 01
Nen1 enn preset1 vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nen2 rel preset0 enn vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nen3 rel preset1 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nen4 rel preset0 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nho1 hold rel vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)} $ own driver, so the switch gates do not slow hold
Nho2 hold rel vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nen5 en rel vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)} $ small on purpose, the switch gates need no speed
Nen6 en rel vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nen7 enb en vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nen8 enb en vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nen9 ren enb vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)} $ the rails follow the pass gates, so a release never unbalances the ladder
Nen10 ren enb vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nen11 renb ren vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nen12 renb ren vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nhi1 hib preset1 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nhi2 hib preset0 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nhi3 hib preset1 hin vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nhi4 hin preset0 vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nlo1 p0b preset0 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nlo2 p0b preset0 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nlo3 lon preset1 vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nlo4 lo p0b lon vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nlo5 lo preset1 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nlo6 lo p0b vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}

* ladder: 2 units up and 2 down give 0.50, one more up or down gives 0.60 or 0.40
* each rail switch is a stacked pair whose middle is clamped to the far rail when off,
* so the released ladder floats between the off pass gates and leaks nothing into vctrl
Nub1 ubs renb vdd vdd pmos_lvt nfin=352 m=1 delvtrand={mismatch*0.020/sqrt(352*1)*agauss(0,1,1)} $ 352 fins in series pairs keep each switch near 4 % of its resistor
Nub2 ub renb ubs vdd pmos_lvt nfin=352 m=1 delvtrand={mismatch*0.020/sqrt(352*1)*agauss(0,1,1)}
Nub3 ubs renb vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nux1 uxs hib vdd vdd pmos_lvt nfin=176 m=1 delvtrand={mismatch*0.020/sqrt(176*1)*agauss(0,1,1)}
Nux2 ux hib uxs vdd pmos_lvt nfin=176 m=1 delvtrand={mismatch*0.020/sqrt(176*1)*agauss(0,1,1)}
Nux3 uxs hib vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ndb1 dbs ren vss vss nmos_lvt nfin=256 m=1 delvtrand={mismatch*0.020/sqrt(256*1)*agauss(0,1,1)}
Ndb2 db ren dbs vss nmos_lvt nfin=256 m=1 delvtrand={mismatch*0.020/sqrt(256*1)*agauss(0,1,1)}
Ndb3 dbs ren vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ndx1 dxs lo vss vss nmos_lvt nfin=128 m=1 delvtrand={mismatch*0.020/sqrt(128*1)*agauss(0,1,1)}
Ndx2 dx lo dxs vss nmos_lvt nfin=128 m=1 delvtrand={mismatch*0.020/sqrt(128*1)*agauss(0,1,1)}
Ndx3 dxs lo vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
R1 ub tap {1k*rscale}
R2 ux tap {2k*rscale}
R3 tap db {1k*rscale}
R4 tap dx {2k*rscale}

* pass gates onto vctrl and vc1
Nov1 vctrl en tap vss nmos_lvt nfin=64 m=1 delvtrand={mismatch*0.020/sqrt(64*1)*agauss(0,1,1)} $ 64 fins, 250 ohm at mid supply at ss
Nov2 vctrl enb tap vdd pmos_lvt nfin=64 m=1 delvtrand={mismatch*0.020/sqrt(64*1)*agauss(0,1,1)}
Noc1 vc1 en tap vss nmos_lvt nfin=64 m=1 delvtrand={mismatch*0.020/sqrt(64*1)*agauss(0,1,1)}
Noc2 vc1 enb tap vdd pmos_lvt nfin=64 m=1 delvtrand={mismatch*0.020/sqrt(64*1)*agauss(0,1,1)}

* vtoi reference
R5 vdd vmid {1meg*rscale}
R6 vmid vss {1meg*rscale}

* wire loads
Cw_enn enn vss {0.15f*wirescale}
Cw_rel rel vss {0.15f*wirescale}
Cw_en en vss {0.15f*wirescale}
Cw_enb enb vss {0.15f*wirescale}
Cw_ren ren vss {0.15f*wirescale}
Cw_renb renb vss {0.15f*wirescale}
Cw_hib hib vss {0.15f*wirescale}
Cw_hin hin vss {0.15f*wirescale}
Cw_p0b p0b vss {0.15f*wirescale}
Cw_lon lon vss {0.15f*wirescale}
Cw_lo lo vss {0.15f*wirescale}
Cw_ubs ubs vss {0.15f*wirescale}
Cw_ub ub vss {0.15f*wirescale}
Cw_uxs uxs vss {0.15f*wirescale}
Cw_ux ux vss {0.15f*wirescale}
Cw_dbs dbs vss {0.15f*wirescale}
Cw_db db vss {0.15f*wirescale}
Cw_dxs dxs vss {0.15f*wirescale}
Cw_dx dx vss {0.15f*wirescale}
Cw_tap tap vss {0.15f*wirescale}
.ends preset
