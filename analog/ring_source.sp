* ring_source
.subckt ring_source pbias pfine coarse4 coarse3 coarse2 coarse1 coarse0 trim5 trim4 trim3 trim2 trim1 trim0 vring vdd vss

* lsb of 2.5 units, offset 6.5 lsb
* a stack of eight at four times the fins of a stack of two carries the same current with a quarter
* of its threshold spread, which the matching between the rings needs
Nof1 xof1 pbias vdd vdd pmos_lvt nfin=52 m=5 delvtrand={mismatch*0.020/sqrt(52*5)*agauss(0,1,1)}
Nof2 xof2 pbias xof1 vdd pmos_lvt nfin=52 m=5 delvtrand={mismatch*0.020/sqrt(52*5)*agauss(0,1,1)}
Nof3 xof3 pbias xof2 vdd pmos_lvt nfin=52 m=5 delvtrand={mismatch*0.020/sqrt(52*5)*agauss(0,1,1)}
Nof4 xof4 pbias xof3 vdd pmos_lvt nfin=52 m=5 delvtrand={mismatch*0.020/sqrt(52*5)*agauss(0,1,1)}
Nof5 xof5 pbias xof4 vdd pmos_lvt nfin=52 m=5 delvtrand={mismatch*0.020/sqrt(52*5)*agauss(0,1,1)}
Nof6 xof6 pbias xof5 vdd pmos_lvt nfin=52 m=5 delvtrand={mismatch*0.020/sqrt(52*5)*agauss(0,1,1)}
Nof7 xof7 pbias xof6 vdd pmos_lvt nfin=52 m=5 delvtrand={mismatch*0.020/sqrt(52*5)*agauss(0,1,1)}
Nof8 vring pbias xof7 vdd pmos_lvt nfin=52 m=5 delvtrand={mismatch*0.020/sqrt(52*5)*agauss(0,1,1)}

* coarse legs, always on, steered to vring or to vss
* switched gates on stacks this large would kick pbias at every band step; the dump device at
* 12 fins an lsb holds an idle dk near vring, so a leg that turns on barely moves its stack
Nc0s1 xc01 pbias vdd vdd pmos_lvt nfin=40 m=1 delvtrand={mismatch*0.020/sqrt(40*1)*agauss(0,1,1)}
Nc0s2 xc02 pbias xc01 vdd pmos_lvt nfin=40 m=1 delvtrand={mismatch*0.020/sqrt(40*1)*agauss(0,1,1)}
Nc0s3 xc03 pbias xc02 vdd pmos_lvt nfin=40 m=1 delvtrand={mismatch*0.020/sqrt(40*1)*agauss(0,1,1)}
Nc0s4 xc04 pbias xc03 vdd pmos_lvt nfin=40 m=1 delvtrand={mismatch*0.020/sqrt(40*1)*agauss(0,1,1)}
Nc0s5 xc05 pbias xc04 vdd pmos_lvt nfin=40 m=1 delvtrand={mismatch*0.020/sqrt(40*1)*agauss(0,1,1)}
Nc0s6 xc06 pbias xc05 vdd pmos_lvt nfin=40 m=1 delvtrand={mismatch*0.020/sqrt(40*1)*agauss(0,1,1)}
Nc0s7 xc07 pbias xc06 vdd pmos_lvt nfin=40 m=1 delvtrand={mismatch*0.020/sqrt(40*1)*agauss(0,1,1)}
Nc0s8 dk0 pbias xc07 vdd pmos_lvt nfin=40 m=1 delvtrand={mismatch*0.020/sqrt(40*1)*agauss(0,1,1)}
Nc0on vring sn0 dk0 vdd pmos_lvt nfin=32 m=1 delvtrand={mismatch*0.020/sqrt(32*1)*agauss(0,1,1)}
Nc0off vss coarse0 dk0 vdd pmos_lvt nfin=12 m=1 delvtrand={mismatch*0.020/sqrt(12*1)*agauss(0,1,1)}
Nc0ip sn0 coarse0 vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc0in sn0 coarse0 vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

Nc1s1 xc11 pbias vdd vdd pmos_lvt nfin=40 m=2 delvtrand={mismatch*0.020/sqrt(40*2)*agauss(0,1,1)}
Nc1s2 xc12 pbias xc11 vdd pmos_lvt nfin=40 m=2 delvtrand={mismatch*0.020/sqrt(40*2)*agauss(0,1,1)}
Nc1s3 xc13 pbias xc12 vdd pmos_lvt nfin=40 m=2 delvtrand={mismatch*0.020/sqrt(40*2)*agauss(0,1,1)}
Nc1s4 xc14 pbias xc13 vdd pmos_lvt nfin=40 m=2 delvtrand={mismatch*0.020/sqrt(40*2)*agauss(0,1,1)}
Nc1s5 xc15 pbias xc14 vdd pmos_lvt nfin=40 m=2 delvtrand={mismatch*0.020/sqrt(40*2)*agauss(0,1,1)}
Nc1s6 xc16 pbias xc15 vdd pmos_lvt nfin=40 m=2 delvtrand={mismatch*0.020/sqrt(40*2)*agauss(0,1,1)}
Nc1s7 xc17 pbias xc16 vdd pmos_lvt nfin=40 m=2 delvtrand={mismatch*0.020/sqrt(40*2)*agauss(0,1,1)}
Nc1s8 dk1 pbias xc17 vdd pmos_lvt nfin=40 m=2 delvtrand={mismatch*0.020/sqrt(40*2)*agauss(0,1,1)}
Nc1on vring sn1 dk1 vdd pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nc1off vss coarse1 dk1 vdd pmos_lvt nfin=12 m=2 delvtrand={mismatch*0.020/sqrt(12*2)*agauss(0,1,1)}
Nc1ip sn1 coarse1 vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc1in sn1 coarse1 vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

Nc2s1 xc21 pbias vdd vdd pmos_lvt nfin=40 m=4 delvtrand={mismatch*0.020/sqrt(40*4)*agauss(0,1,1)}
Nc2s2 xc22 pbias xc21 vdd pmos_lvt nfin=40 m=4 delvtrand={mismatch*0.020/sqrt(40*4)*agauss(0,1,1)}
Nc2s3 xc23 pbias xc22 vdd pmos_lvt nfin=40 m=4 delvtrand={mismatch*0.020/sqrt(40*4)*agauss(0,1,1)}
Nc2s4 xc24 pbias xc23 vdd pmos_lvt nfin=40 m=4 delvtrand={mismatch*0.020/sqrt(40*4)*agauss(0,1,1)}
Nc2s5 xc25 pbias xc24 vdd pmos_lvt nfin=40 m=4 delvtrand={mismatch*0.020/sqrt(40*4)*agauss(0,1,1)}
Nc2s6 xc26 pbias xc25 vdd pmos_lvt nfin=40 m=4 delvtrand={mismatch*0.020/sqrt(40*4)*agauss(0,1,1)}
Nc2s7 xc27 pbias xc26 vdd pmos_lvt nfin=40 m=4 delvtrand={mismatch*0.020/sqrt(40*4)*agauss(0,1,1)}
Nc2s8 dk2 pbias xc27 vdd pmos_lvt nfin=40 m=4 delvtrand={mismatch*0.020/sqrt(40*4)*agauss(0,1,1)}
Nc2on vring sn2 dk2 vdd pmos_lvt nfin=32 m=4 delvtrand={mismatch*0.020/sqrt(32*4)*agauss(0,1,1)}
Nc2off vss coarse2 dk2 vdd pmos_lvt nfin=12 m=4 delvtrand={mismatch*0.020/sqrt(12*4)*agauss(0,1,1)}
Nc2ip sn2 coarse2 vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nc2in sn2 coarse2 vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

Nc3s1 xc31 pbias vdd vdd pmos_lvt nfin=40 m=8 delvtrand={mismatch*0.020/sqrt(40*8)*agauss(0,1,1)}
Nc3s2 xc32 pbias xc31 vdd pmos_lvt nfin=40 m=8 delvtrand={mismatch*0.020/sqrt(40*8)*agauss(0,1,1)}
Nc3s3 xc33 pbias xc32 vdd pmos_lvt nfin=40 m=8 delvtrand={mismatch*0.020/sqrt(40*8)*agauss(0,1,1)}
Nc3s4 xc34 pbias xc33 vdd pmos_lvt nfin=40 m=8 delvtrand={mismatch*0.020/sqrt(40*8)*agauss(0,1,1)}
Nc3s5 xc35 pbias xc34 vdd pmos_lvt nfin=40 m=8 delvtrand={mismatch*0.020/sqrt(40*8)*agauss(0,1,1)}
Nc3s6 xc36 pbias xc35 vdd pmos_lvt nfin=40 m=8 delvtrand={mismatch*0.020/sqrt(40*8)*agauss(0,1,1)}
Nc3s7 xc37 pbias xc36 vdd pmos_lvt nfin=40 m=8 delvtrand={mismatch*0.020/sqrt(40*8)*agauss(0,1,1)}
Nc3s8 dk3 pbias xc37 vdd pmos_lvt nfin=40 m=8 delvtrand={mismatch*0.020/sqrt(40*8)*agauss(0,1,1)}
Nc3on vring sn3 dk3 vdd pmos_lvt nfin=32 m=8 delvtrand={mismatch*0.020/sqrt(32*8)*agauss(0,1,1)}
Nc3off vss coarse3 dk3 vdd pmos_lvt nfin=12 m=8 delvtrand={mismatch*0.020/sqrt(12*8)*agauss(0,1,1)}
Nc3ip sn3 coarse3 vdd vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nc3in sn3 coarse3 vss vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}

Nc4s1 xc41 pbias vdd vdd pmos_lvt nfin=40 m=16 delvtrand={mismatch*0.020/sqrt(40*16)*agauss(0,1,1)}
Nc4s2 xc42 pbias xc41 vdd pmos_lvt nfin=40 m=16 delvtrand={mismatch*0.020/sqrt(40*16)*agauss(0,1,1)}
Nc4s3 xc43 pbias xc42 vdd pmos_lvt nfin=40 m=16 delvtrand={mismatch*0.020/sqrt(40*16)*agauss(0,1,1)}
Nc4s4 xc44 pbias xc43 vdd pmos_lvt nfin=40 m=16 delvtrand={mismatch*0.020/sqrt(40*16)*agauss(0,1,1)}
Nc4s5 xc45 pbias xc44 vdd pmos_lvt nfin=40 m=16 delvtrand={mismatch*0.020/sqrt(40*16)*agauss(0,1,1)}
Nc4s6 xc46 pbias xc45 vdd pmos_lvt nfin=40 m=16 delvtrand={mismatch*0.020/sqrt(40*16)*agauss(0,1,1)}
Nc4s7 xc47 pbias xc46 vdd pmos_lvt nfin=40 m=16 delvtrand={mismatch*0.020/sqrt(40*16)*agauss(0,1,1)}
Nc4s8 dk4 pbias xc47 vdd pmos_lvt nfin=40 m=16 delvtrand={mismatch*0.020/sqrt(40*16)*agauss(0,1,1)}
Nc4on vring sn4 dk4 vdd pmos_lvt nfin=32 m=16 delvtrand={mismatch*0.020/sqrt(32*16)*agauss(0,1,1)}
Nc4off vss coarse4 dk4 vdd pmos_lvt nfin=12 m=16 delvtrand={mismatch*0.020/sqrt(12*16)*agauss(0,1,1)}
Nc4ip sn4 coarse4 vdd vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nc4in sn4 coarse4 vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}

* fine leg, 1:1 with the pfine diode at half the unit density
Nf1 xf1 pfine vdd vdd pmos_lvt nfin=40 m=7 delvtrand={mismatch*0.020/sqrt(40*7)*agauss(0,1,1)}
Nf2 xf2 pfine xf1 vdd pmos_lvt nfin=40 m=7 delvtrand={mismatch*0.020/sqrt(40*7)*agauss(0,1,1)}
Nf3 xf3 pfine xf2 vdd pmos_lvt nfin=40 m=7 delvtrand={mismatch*0.020/sqrt(40*7)*agauss(0,1,1)}
Nf4 xf4 pfine xf3 vdd pmos_lvt nfin=40 m=7 delvtrand={mismatch*0.020/sqrt(40*7)*agauss(0,1,1)}
Nf5 xf5 pfine xf4 vdd pmos_lvt nfin=40 m=7 delvtrand={mismatch*0.020/sqrt(40*7)*agauss(0,1,1)}
Nf6 xf6 pfine xf5 vdd pmos_lvt nfin=40 m=7 delvtrand={mismatch*0.020/sqrt(40*7)*agauss(0,1,1)}
Nf7 xf7 pfine xf6 vdd pmos_lvt nfin=40 m=7 delvtrand={mismatch*0.020/sqrt(40*7)*agauss(0,1,1)}
Nf8 vring pfine xf7 vdd pmos_lvt nfin=40 m=7 delvtrand={mismatch*0.020/sqrt(40*7)*agauss(0,1,1)}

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
Cw_xof1 xof1 vss {0.15f*wirescale}
Cw_xof2 xof2 vss {0.15f*wirescale}
Cw_xof3 xof3 vss {0.15f*wirescale}
Cw_xof4 xof4 vss {0.15f*wirescale}
Cw_xof5 xof5 vss {0.15f*wirescale}
Cw_xof6 xof6 vss {0.15f*wirescale}
Cw_xof7 xof7 vss {0.15f*wirescale}
Cw_xc01 xc01 vss {0.15f*wirescale}
Cw_xc02 xc02 vss {0.15f*wirescale}
Cw_xc03 xc03 vss {0.15f*wirescale}
Cw_xc04 xc04 vss {0.15f*wirescale}
Cw_xc05 xc05 vss {0.15f*wirescale}
Cw_xc06 xc06 vss {0.15f*wirescale}
Cw_xc07 xc07 vss {0.15f*wirescale}
Cw_dk0 dk0 vss {0.15f*wirescale}
Cw_sn0 sn0 vss {0.15f*wirescale}
Cw_xc11 xc11 vss {0.15f*wirescale}
Cw_xc12 xc12 vss {0.15f*wirescale}
Cw_xc13 xc13 vss {0.15f*wirescale}
Cw_xc14 xc14 vss {0.15f*wirescale}
Cw_xc15 xc15 vss {0.15f*wirescale}
Cw_xc16 xc16 vss {0.15f*wirescale}
Cw_xc17 xc17 vss {0.15f*wirescale}
Cw_dk1 dk1 vss {0.15f*wirescale}
Cw_sn1 sn1 vss {0.15f*wirescale}
Cw_xc21 xc21 vss {0.15f*wirescale}
Cw_xc22 xc22 vss {0.15f*wirescale}
Cw_xc23 xc23 vss {0.15f*wirescale}
Cw_xc24 xc24 vss {0.15f*wirescale}
Cw_xc25 xc25 vss {0.15f*wirescale}
Cw_xc26 xc26 vss {0.15f*wirescale}
Cw_xc27 xc27 vss {0.15f*wirescale}
Cw_dk2 dk2 vss {0.15f*wirescale}
Cw_sn2 sn2 vss {0.15f*wirescale}
Cw_xc31 xc31 vss {0.15f*wirescale}
Cw_xc32 xc32 vss {0.15f*wirescale}
Cw_xc33 xc33 vss {0.15f*wirescale}
Cw_xc34 xc34 vss {0.15f*wirescale}
Cw_xc35 xc35 vss {0.15f*wirescale}
Cw_xc36 xc36 vss {0.15f*wirescale}
Cw_xc37 xc37 vss {0.15f*wirescale}
Cw_dk3 dk3 vss {0.15f*wirescale}
Cw_sn3 sn3 vss {0.15f*wirescale}
Cw_xc41 xc41 vss {0.15f*wirescale}
Cw_xc42 xc42 vss {0.15f*wirescale}
Cw_xc43 xc43 vss {0.15f*wirescale}
Cw_xc44 xc44 vss {0.15f*wirescale}
Cw_xc45 xc45 vss {0.15f*wirescale}
Cw_xc46 xc46 vss {0.15f*wirescale}
Cw_xc47 xc47 vss {0.15f*wirescale}
Cw_dk4 dk4 vss {0.15f*wirescale}
Cw_sn4 sn4 vss {0.15f*wirescale}
Cw_xf1 xf1 vss {0.15f*wirescale}
Cw_xf2 xf2 vss {0.15f*wirescale}
Cw_xf3 xf3 vss {0.15f*wirescale}
Cw_xf4 xf4 vss {0.15f*wirescale}
Cw_xf5 xf5 vss {0.15f*wirescale}
Cw_xf6 xf6 vss {0.15f*wirescale}
Cw_xf7 xf7 vss {0.15f*wirescale}
Cw_xtr xtr vss {0.15f*wirescale}
Cw_ntrim ntrim vss {0.15f*wirescale}
Cw_tsum tsum vss {0.15f*wirescale}
Cw_xtp xtp vss {0.15f*wirescale}
Cw_xto xto vss {0.15f*wirescale}
Cw_xtn xtn vss {0.15f*wirescale}
Cw_xt0 xt0 vss {0.15f*wirescale}
Cw_xt1 xt1 vss {0.15f*wirescale}
Cw_xt2 xt2 vss {0.15f*wirescale}
Cw_xt3 xt3 vss {0.15f*wirescale}
Cw_xt4 xt4 vss {0.15f*wirescale}
.ends
