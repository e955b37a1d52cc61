* pfd bench
.include corner.sp
.include analog/pfd.sp
.include analog/cp.sp
.option method=trap

vsupply vdd 0 {vdd}
vdut vddd 0 {vdd}
vpump vddc 0 {vdd}
vtrim hi 0 {vdd}

* bias lines, one unit of each from 20 uA as in the bias block
ibn vdd nbias 20u
Nbn1 nbias nbias nbn 0 nmos_lvt nfin=4 delvtrand=0
Nbn2 nbn nbias 0 0 nmos_lvt nfin=4 delvtrand=0
ibp pbias 0 20u
Nbp1 pbias pbias pbp vdd pmos_lvt nfin=4 delvtrand=0
Nbp2 pbp pbias vdd vdd pmos_lvt nfin=4 delvtrand=0

* reference, divider and hold through kit inverters, so the sources are inverted
* the divider period is short by step, so its edge walks across the reference edge
vsref sref 0 pulse({vdd} 0 {first} 15p 15p {2n-15p} 4n)
vsdiv sdiv 0 pulse({vdd} 0 {first+lead} 15p 15p {2n-15p} {4n-step})
vshold shold 0 pwl(0 0 0.5n 0 0.515n {vdd} {holdon} {vdd} {holdon+15p} 0)
Nref_p refd sref vdd vdd pmos_lvt nfin=3 delvtrand=0
Nref_n refd sref 0 0 nmos_lvt nfin=3 delvtrand=0
Ndiv_p divd sdiv vdd vdd pmos_lvt nfin=3 delvtrand=0
Ndiv_n divd sdiv 0 0 nmos_lvt nfin=3 delvtrand=0
Nhold_p hold shold vdd vdd pmos_lvt nfin=4 delvtrand=0
Nhold_n hold shold 0 0 nmos_lvt nfin=4 delvtrand=0
vmref refd ref 0
vmdiv divd div 0

xpfd ref div hold up upb dn dnb vddd 0 pfd

* pump at trim 3 into vctrl held at vfraction of the supply
xcp up upb dn dnb 0 hi hi nbias pbias vctrl vddc 0 cp
vctrl vctrl 0 {vfraction*vdd}

* wires between blocks
Cw_ref refd 0 {1f*wirescale}
Cw_div divd 0 {1f*wirescale}
Cw_hold hold 0 {1f*wirescale}
Cw_up up 0 {1f*wirescale}
Cw_upb upb 0 {1f*wirescale}
Cw_dn dn 0 {1f*wirescale}
Cw_dnb dnb 0 {1f*wirescale}

.tran 0.5p {tstop} 0 1p
.end
