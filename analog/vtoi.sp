* vtoi
.subckt vtoi vctrl vmid pfine pbias vdd vss

* tail reference, 2.5 lsb of pbias units
Nrt1 xrt pbias vdd vdd pmos_lvt nfin=4 m=5 delvtrand={mismatch*0.020/sqrt(4*5)*agauss(0,1,1)}
Nrt2 ntail pbias xrt vdd pmos_lvt nfin=4 m=5 delvtrand={mismatch*0.020/sqrt(4*5)*agauss(0,1,1)}
Ntd ntail ntail vss vss nmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}

* split tails of single devices, which keep their current down to 0.1 V
Nta sa ntail vss vss nmos_lvt nfin=16 m=4 delvtrand={mismatch*0.020/sqrt(16*4)*agauss(0,1,1)}
Ntb sb ntail vss vss nmos_lvt nfin=16 m=4 delvtrand={mismatch*0.020/sqrt(16*4)*agauss(0,1,1)}

* pair and degeneration
Npa pfine vctrl sa vss nmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Npb dmid vmid sb vss nmos_lvt nfin=16 m=8 delvtrand={mismatch*0.020/sqrt(16*8)*agauss(0,1,1)}
Ndeg sa vdd sb vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* output diode at half the unit density for headroom, 1:1 with the ring fine legs, and its twin on the vmid side
Nfd1 xfd pfine vdd vdd pmos_lvt nfin=4 m=10 delvtrand={mismatch*0.020/sqrt(4*10)*agauss(0,1,1)}
Nfd2 pfine pfine xfd vdd pmos_lvt nfin=4 m=10 delvtrand={mismatch*0.020/sqrt(4*10)*agauss(0,1,1)}
Nmd1 xmd dmid vdd vdd pmos_lvt nfin=4 m=10 delvtrand={mismatch*0.020/sqrt(4*10)*agauss(0,1,1)}
Nmd2 dmid dmid xmd vdd pmos_lvt nfin=4 m=10 delvtrand={mismatch*0.020/sqrt(4*10)*agauss(0,1,1)}

* wire loads
Cw_xrt xrt vss {0.15f*wirescale}
Cw_ntail ntail vss {0.15f*wirescale}
Cw_sa sa vss {0.15f*wirescale}
Cw_sb sb vss {0.15f*wirescale}
Cw_dmid dmid vss {0.15f*wirescale}
Cw_xfd xfd vss {0.15f*wirescale}
Cw_xmd xmd vss {0.15f*wirescale}
.ends
