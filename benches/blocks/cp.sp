* cp bench
.include corner.sp
.include analog/cp.sp
.option method=trap minbreak=1e-15

vsupply vdd 0 {vdd}
vpump vddc 0 {vdd}

* bias lines, one unit of each from 20 uA as in the bias block
ibn vdd nbias 20u
Nbn1 nbias nbias nbn 0 nmos_lvt nfin=4 delvtrand=0
Nbn2 nbn nbias 0 0 nmos_lvt nfin=4 delvtrand=0
ibp pbias 0 20u
Nbp1 pbias pbias pbp vdd pmos_lvt nfin=4 delvtrand=0
Nbp2 pbp pbias vdd vdd pmos_lvt nfin=4 delvtrand=0

* trim held from the register, vctrl held at its level
vt2 trim2 0 {t2*vdd}
vt1 trim1 0 {t1*vdd}
vt0 trim0 0 {t0*vdd}
vctrl vctrl 0 {level*vdd}

* after one quiet period, up and down pulses that start together: both of wshort,
* then both of wlong, then up of wlong with down of wshort. they reach the pins
* through kit inverters, as the pfd drives them, so the sources are inverted.
.param a={period+lead} b={2*period+lead} c={3*period+lead}
vsup sup 0 pwl(0 {vdd} {a} {vdd} {a+15p} 0 {a+wshort} 0 {a+wshort+15p} {vdd}
+ {b} {vdd} {b+15p} 0 {b+wlong} 0 {b+wlong+15p} {vdd} {c} {vdd} {c+15p} 0 {c+wlong} 0 {c+wlong+15p} {vdd})
vsupb supb 0 pwl(0 0 {a} 0 {a+15p} {vdd} {a+wshort} {vdd} {a+wshort+15p} 0
+ {b} 0 {b+15p} {vdd} {b+wlong} {vdd} {b+wlong+15p} 0 {c} 0 {c+15p} {vdd} {c+wlong} {vdd} {c+wlong+15p} 0)
vsdn sdn 0 pwl(0 {vdd} {a} {vdd} {a+15p} 0 {a+wshort} 0 {a+wshort+15p} {vdd}
+ {b} {vdd} {b+15p} 0 {b+wlong} 0 {b+wlong+15p} {vdd} {c} {vdd} {c+15p} 0 {c+wshort} 0 {c+wshort+15p} {vdd})
vsdnb sdnb 0 pwl(0 0 {a} 0 {a+15p} {vdd} {a+wshort} {vdd} {a+wshort+15p} 0
+ {b} 0 {b+15p} {vdd} {b+wlong} {vdd} {b+wlong+15p} 0 {c} 0 {c+15p} {vdd} {c+wshort} {vdd} {c+wshort+15p} 0)
Nup_p up sup vdd vdd pmos_lvt nfin=3 delvtrand=0
Nup_n up sup 0 0 nmos_lvt nfin=3 delvtrand=0
Nupb_p upb supb vdd vdd pmos_lvt nfin=3 delvtrand=0
Nupb_n upb supb 0 0 nmos_lvt nfin=3 delvtrand=0
Ndn_p dn sdn vdd vdd pmos_lvt nfin=3 delvtrand=0
Ndn_n dn sdn 0 0 nmos_lvt nfin=3 delvtrand=0
Ndnb_p dnb sdnb vdd vdd pmos_lvt nfin=3 delvtrand=0
Ndnb_n dnb sdnb 0 0 nmos_lvt nfin=3 delvtrand=0

xcp up upb dn dnb trim2 trim1 trim0 nbias pbias vctrl vddc 0 cp

* wires between blocks
Cw_up up 0 {1f*wirescale}
Cw_upb upb 0 {1f*wirescale}
Cw_dn dn 0 {1f*wirescale}
Cw_dnb dnb 0 {1f*wirescale}

.save v(up) v(dn) v(vctrl) i(vctrl) i(vpump) v(xcp.dump) v(xcp.ng)
.tran 1p {4*period} 0 10p
.end
