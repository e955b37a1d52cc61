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

* smp through an inverter of the pulse generator's size, its period long by step so that
* each sample lands on the other edge of outp, one step later than the last
vssmp ssmp 0 pulse({vdd} 0 {first} 15p 15p 70p {4.1n+step})
Nsmp_p smp ssmp vdd vdd pmos_lvt nfin=5 delvtrand=0
Nsmp_n smp ssmp 0 0 nmos_lvt nfin=4 delvtrand=0
Cw_smp smp 0 {1f*wirescale}

xtrack smp outp late vddt 0 track

* controller input and wire
Nlate_p lateb late vdd vdd pmos_lvt nfin=2 delvtrand=0
Nlate_n lateb late 0 0 nmos_lvt nfin=2 delvtrand=0
Cw_late late 0 {1f*wirescale}

.tran 1p {tstop} 0 1p
.end
