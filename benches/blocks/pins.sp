* pin loads
.include corner.sp
.include analog/pfd.sp
.include analog/cp.sp
.include analog/preset.sp

vsupply vdd 0 {vdd}

* each input is held at level times vdd with a 1 V small signal on top
* hold stays high, because the flops have no operating point with hold low and both clocks static
vref ref 0 0
vdiv div 0 0
vhold hold 0 dc {vdd} ac 1
xpfd ref div hold up upb dn dnb vdd 0 pfd

ibn vdd nbias 20u
Nbn1 nbias nbias nbn 0 nmos_lvt nfin=4 delvtrand=0
Nbn2 nbn nbias 0 0 nmos_lvt nfin=4 delvtrand=0
ibp pbias 0 20u
Nbp1 pbias pbias pbp vdd pmos_lvt nfin=4 delvtrand=0
Nbp2 pbp pbias vdd vdd pmos_lvt nfin=4 delvtrand=0
vup cup 0 dc {level*vdd} ac 1
vupb cupb 0 dc {(1-level)*vdd} ac 1 180
vdn cdn 0 dc {level*vdd} ac 1
vdnb cdnb 0 dc {(1-level)*vdd} ac 1 180
vtrim2 ct2 0 dc {level*vdd} ac 1
vctrl cvctrl 0 {0.5*vdd}
xcp cup cupb cdn cdnb ct2 0 0 nbias pbias cvctrl vdd 0 cp

vp1 p1 0 dc {level*vdd} ac 1
vp0 p0 0 dc {level*vdd} ac 1
vpctrl pvctrl 0 {0.5*vdd}
vpc1 pvc1 0 {0.5*vdd}
xpreset p1 p0 pvctrl pvc1 vmid phold vdd 0 preset

.ac lin 1 100meg 100meg
.end
