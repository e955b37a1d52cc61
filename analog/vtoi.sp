* vtoi
.subckt vtoi vctrl vmid pfine pbias vdd vss

* tail reference, 3.5 lsb of pbias units
Nrt1 xrt pbias vdd vdd pmos_lvt nfin=5 m=7 delvtrand={mismatch*0.020/sqrt(5*7)*agauss(0,1,1)}
Nrt2 ntail pbias xrt vdd pmos_lvt nfin=5 m=7 delvtrand={mismatch*0.020/sqrt(5*7)*agauss(0,1,1)}
Ntd ntail ntail vss vss nmos_lvt nfin=16 m=14 delvtrand={mismatch*0.020/sqrt(16*14)*agauss(0,1,1)}

* split tails of single devices, which keep their current down to 0.1 V
Nta sa ntail vss vss nmos_lvt nfin=16 m=7 delvtrand={mismatch*0.020/sqrt(16*7)*agauss(0,1,1)}
Ntb sb ntail vss vss nmos_lvt nfin=16 m=7 delvtrand={mismatch*0.020/sqrt(16*7)*agauss(0,1,1)}

* pair and degeneration
* an 11-fin degeneration keeps sb high enough at full steering to cut off the vmid side at ss
Npa pfine vctrl sa vss nmos_lvt nfin=16 m=11 delvtrand={mismatch*0.020/sqrt(16*11)*agauss(0,1,1)}
Npb dmid vmid sb vss nmos_lvt nfin=16 m=11 delvtrand={mismatch*0.020/sqrt(16*11)*agauss(0,1,1)}
Ndeg sa vdd sb vss nmos_lvt nfin=11 m=1 delvtrand={mismatch*0.020/sqrt(11*1)*agauss(0,1,1)}

* output diode at half the unit density for headroom, 1:1 with the ring fine legs
* twin diode on the vmid side keeps the pair drains matched
Nfd1 xfd pfine vdd vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}
Nfd2 pfine pfine xfd vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}
Nmd1 xmd dmid vdd vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}
Nmd2 dmid dmid xmd vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}

* vmid comes from a 1 meg divider, and a full vctrl step couples about 70 mV into it through the pair;
* the capacitor holds vmid, so the fine current does not creep for microseconds after a step
Cmid vmid vss {0.5p*cscale}

* wire loads
Cw_xrt xrt vss {0.15f*wirescale}
Cw_ntail ntail vss {0.15f*wirescale}
Cw_sa sa vss {0.15f*wirescale}
Cw_sb sb vss {0.15f*wirescale}
Cw_dmid dmid vss {0.15f*wirescale}
Cw_xfd xfd vss {0.15f*wirescale}
Cw_xmd xmd vss {0.15f*wirescale}
.ends
