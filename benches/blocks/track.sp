* track bench
.include corner.sp
.include analog/track.sp
.option method=trap

vsupply vdd 0 {vdd}
vdut vddt 0 {vdd}
vrail rail 0 {vring}

* ring node stand-in, an inverter on a vring rail at 5 GHz
vsdata sdata 0 pulse(0 {vdd} 0 15p 15p {tdata/2-15p} {tdata})
Ndrv_p node sdata rail vdd pmos_lvt nfin={drivep} delvtrand=0
Ndrv_n node sdata 0 0 nmos_lvt nfin={driven} delvtrand=0
Cnode node 0 8f
Cw_outp node 0 {1f*wirescale}
vpin node outp 0

* inj through a kit inverter, its period long by step so that each pulse lands on the
* other edge of outp, one step later than the last
vsinj sinj 0 pulse({vdd} 0 {first} 15p 15p 70p {4.1n+step})
Ninj_p inj sinj vdd vdd pmos_lvt nfin=12 delvtrand=0
Ninj_n inj sinj 0 0 nmos_lvt nfin=12 delvtrand=0

* injection gate of the ring and the wire to it
Ngate 0 inj 0 0 nmos_lvt nfin=16 m=4 delvtrand=0
Cw_inj inj 0 {1f*wirescale}

xtrack inj outp late vddt 0 track

* controller input and wire
Nlate_p lateb late vdd vdd pmos_lvt nfin=2 delvtrand=0
Nlate_n lateb late 0 0 nmos_lvt nfin=2 delvtrand=0
Cw_late late 0 {1f*wirescale}

.tran 1p {tstop} 0 1p
.end
