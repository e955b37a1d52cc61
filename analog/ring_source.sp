* ring_source
.subckt ring_source pbias pfine coarse4 coarse3 coarse2 coarse1 coarse0 trim5 trim4 trim3 trim2 trim1 trim0 vring vdd vss

* lsb of 2.5 units (nfin=10 at the unit density), offset 6.5 lsb
Nof1 xof pbias vdd vdd pmos_lvt nfin=13 m=5 delvtrand={mismatch*0.020/sqrt(13*5)*agauss(0,1,1)}
Nof2 vring pbias xof vdd pmos_lvt nfin=13 m=5 delvtrand={mismatch*0.020/sqrt(13*5)*agauss(0,1,1)}

* coarse legs, gates switched between pbias and vdd so that no switch sits in the current path
* 8-fin pass devices turn a leg on as fast as the pull-ups turn one off, so a band step settles in 0.5 ns
Nck0 gc0 coarse0 pbias vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nco0 gc0 coarse0 vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc01 xc0 gc0 vdd vdd pmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Nc02 vring gc0 xc0 vdd pmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Nck1 gc1 coarse1 pbias vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nco1 gc1 coarse1 vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc11 xc1 gc1 vdd vdd pmos_lvt nfin=10 m=2 delvtrand={mismatch*0.020/sqrt(10*2)*agauss(0,1,1)}
Nc12 vring gc1 xc1 vdd pmos_lvt nfin=10 m=2 delvtrand={mismatch*0.020/sqrt(10*2)*agauss(0,1,1)}
Nck2 gc2 coarse2 pbias vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nco2 gc2 coarse2 vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc21 xc2 gc2 vdd vdd pmos_lvt nfin=10 m=4 delvtrand={mismatch*0.020/sqrt(10*4)*agauss(0,1,1)}
Nc22 vring gc2 xc2 vdd pmos_lvt nfin=10 m=4 delvtrand={mismatch*0.020/sqrt(10*4)*agauss(0,1,1)}
Nck3 gc3 coarse3 pbias vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nco3 gc3 coarse3 vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc31 xc3 gc3 vdd vdd pmos_lvt nfin=10 m=8 delvtrand={mismatch*0.020/sqrt(10*8)*agauss(0,1,1)}
Nc32 vring gc3 xc3 vdd pmos_lvt nfin=10 m=8 delvtrand={mismatch*0.020/sqrt(10*8)*agauss(0,1,1)}
Nck4 gc4 coarse4 pbias vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nco4 gc4 coarse4 vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc41 xc4 gc4 vdd vdd pmos_lvt nfin=10 m=16 delvtrand={mismatch*0.020/sqrt(10*16)*agauss(0,1,1)}
Nc42 vring gc4 xc4 vdd pmos_lvt nfin=10 m=16 delvtrand={mismatch*0.020/sqrt(10*16)*agauss(0,1,1)}

* fine leg, 1:1 with the pfine diode at half the unit density
Nf1 xf pfine vdd vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}
Nf2 vring pfine xf vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}

* trim step 5 uA / 11, zero current at code 000000
Ntr1 xtr pbias vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ntr2 ntrim pbias xtr vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Ntd ntrim ntrim vss vss nmos_lvt nfin=11 m=1 delvtrand={mismatch*0.020/sqrt(11*1)*agauss(0,1,1)}
Ntl0 xt0 ntrim vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nts0 tsum trim0 xt0 vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Ntl1 xt1 ntrim vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nts1 tsum trim1 xt1 vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Ntl2 xt2 ntrim vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nts2 tsum trim2 xt2 vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Ntl3 xt3 ntrim vss vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nts3 tsum trim3 xt3 vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Ntl4 xt4 ntrim vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nts4 tsum trim4 xt4 vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
* stacked mirror into vring, so its drain sees about the diode's own vds
Ntp1 xtp tsum vdd vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Ntp2 tsum tsum xtp vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nto1 xto tsum vdd vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nto2 vring tsum xto vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}

* sign bit sinks 32 steps from vring, drawn with 34 fins so that the step from 111111 to 000000
* stays positive for vring of 0.33 to 0.43 V at every corner
Ntn xtn ntrim vss vss nmos_lvt nfin=34 m=1 delvtrand={mismatch*0.020/sqrt(34*1)*agauss(0,1,1)}
Ntns vring trim5 xtn vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}

* wire loads
Cw_xof xof vss {0.15f*wirescale}
Cw_gc0 gc0 vss {0.15f*wirescale}
Cw_xc0 xc0 vss {0.15f*wirescale}
Cw_gc1 gc1 vss {0.15f*wirescale}
Cw_xc1 xc1 vss {0.15f*wirescale}
Cw_gc2 gc2 vss {0.15f*wirescale}
Cw_xc2 xc2 vss {0.15f*wirescale}
Cw_gc3 gc3 vss {0.15f*wirescale}
Cw_xc3 xc3 vss {0.15f*wirescale}
Cw_gc4 gc4 vss {0.15f*wirescale}
Cw_xc4 xc4 vss {0.15f*wirescale}
Cw_xf xf vss {0.15f*wirescale}
Cw_xt0 xt0 vss {0.15f*wirescale}
Cw_xt1 xt1 vss {0.15f*wirescale}
Cw_xt2 xt2 vss {0.15f*wirescale}
Cw_xt3 xt3 vss {0.15f*wirescale}
Cw_xt4 xt4 vss {0.15f*wirescale}
Cw_xtr xtr vss {0.15f*wirescale}
Cw_ntrim ntrim vss {0.15f*wirescale}
Cw_tsum tsum vss {0.15f*wirescale}
Cw_xtp xtp vss {0.15f*wirescale}
Cw_xto xto vss {0.15f*wirescale}
Cw_xtn xtn vss {0.15f*wirescale}
.ends
