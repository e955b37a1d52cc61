* cp bench
.include corner.sp
.include analog/cp.sp

vsupply vdd 0 {vdd}
vhi hi 0 {vdd}

ibn vdd nbias 20u
Nbn1 nbias nbias nbn 0 nmos_lvt nfin=4 delvtrand=0
Nbn2 nbn nbias 0 0 nmos_lvt nfin=4 delvtrand=0
ibp pbias 0 20u
Nbp1 pbias pbias pbp vdd pmos_lvt nfin=4 delvtrand=0
Nbp2 pbp pbias vdd vdd pmos_lvt nfin=4 delvtrand=0

* one pump up and one down at trims 0, 3 and 7, each into its own ammeter on the swept vctrl
vsweep vctrl 0 {0.5*vdd}
vup0 vctrl u0 0
vdn0 vctrl d0 0
vup3 vctrl u3 0
vdn3 vctrl d3 0
vup7 vctrl u7 0
vdn7 vctrl d7 0
xup0 hi 0 0 hi 0 0 0 nbias pbias u0 vdd 0 cp
xdn0 0 hi hi 0 0 0 0 nbias pbias d0 vdd 0 cp
xup3 hi 0 0 hi 0 hi hi nbias pbias u3 vdd 0 cp
xdn3 0 hi hi 0 0 hi hi nbias pbias d3 vdd 0 cp
xup7 hi 0 0 hi hi hi hi nbias pbias u7 vdd 0 cp
xdn7 0 hi hi 0 hi hi hi nbias pbias d7 vdd 0 cp

* an idle pump at trim 3 on its own supply
vidle vddi 0 {vdd}
xidle 0 hi 0 hi 0 hi hi nbias pbias vctrl vddi 0 cp

.dc vsweep 0.15 0.6 0.005
.end
