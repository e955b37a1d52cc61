* cp step bench
.include corner.sp
.include analog/cp.sp
.option method=trap

vsupply vdd 0 {vdd}
vhi hi 0 {vdd}

* bias lines, one unit of each from 20 uA as in the bias block
ibn vdd nbias 20u
Nbn1 nbias nbias nbn 0 nmos_lvt nfin=4 delvtrand=0
Nbn2 nbn nbias 0 0 nmos_lvt nfin=4 delvtrand=0
ibp pbias 0 20u
Nbp1 pbias pbias pbp vdd pmos_lvt nfin=4 delvtrand=0
Nbp2 pbp pbias vdd vdd pmos_lvt nfin=4 delvtrand=0

* idle pump at trim 3, vctrl stepped from 0.50 to 0.25, 0.75 and back to 0.50 vdd
vctrl vctrl 0 pwl(0 {0.5*vdd} 10n {0.5*vdd} 10.1n {0.25*vdd} 1u {0.25*vdd} 1.0001u {0.75*vdd}
+ 2u {0.75*vdd} 2.0001u {0.5*vdd})
xcp 0 hi 0 hi 0 hi hi nbias pbias vctrl vdd 0 cp

.save v(vctrl) v(xcp.dump) v(xcp.ng)
.tran 10p {tstop} 0 200p
.end
