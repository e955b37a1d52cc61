* track_arbiter
.subckt track_arbiter outp outn smp pbias pfine coarse4 coarse3 coarse2 coarse1 coarse0 trim5 trim4 trim3 trim2 trim1 trim0 late vdd vss

* quarter copy of ring_source into the replica's own vring, which must not be ring B's: the
* pulse draws ring B's vring down by some 70 mV, which would slow the replica and not ring B's
* forced low time; the stacks keep their length at a quarter of the fins
Nof1 xof1 pbias vdd vdd pmos_lvt nfin=13 m=5 delvtrand={mismatch*0.020/sqrt(13*5)*agauss(0,1,1)}
Nof2 xof2 pbias xof1 vdd pmos_lvt nfin=13 m=5 delvtrand={mismatch*0.020/sqrt(13*5)*agauss(0,1,1)}
Nof3 xof3 pbias xof2 vdd pmos_lvt nfin=13 m=5 delvtrand={mismatch*0.020/sqrt(13*5)*agauss(0,1,1)}
Nof4 xof4 pbias xof3 vdd pmos_lvt nfin=13 m=5 delvtrand={mismatch*0.020/sqrt(13*5)*agauss(0,1,1)}
Nof5 xof5 pbias xof4 vdd pmos_lvt nfin=13 m=5 delvtrand={mismatch*0.020/sqrt(13*5)*agauss(0,1,1)}
Nof6 xof6 pbias xof5 vdd pmos_lvt nfin=13 m=5 delvtrand={mismatch*0.020/sqrt(13*5)*agauss(0,1,1)}
Nof7 xof7 pbias xof6 vdd pmos_lvt nfin=13 m=5 delvtrand={mismatch*0.020/sqrt(13*5)*agauss(0,1,1)}
Nof8 vrep pbias xof7 vdd pmos_lvt nfin=13 m=5 delvtrand={mismatch*0.020/sqrt(13*5)*agauss(0,1,1)}

* coarse legs, always on and steered to vrep or to vss as in the ring
Nc0s1 xc01 pbias vdd vdd pmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Nc0s2 xc02 pbias xc01 vdd pmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Nc0s3 xc03 pbias xc02 vdd pmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Nc0s4 xc04 pbias xc03 vdd pmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Nc0s5 xc05 pbias xc04 vdd pmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Nc0s6 xc06 pbias xc05 vdd pmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Nc0s7 xc07 pbias xc06 vdd pmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Nc0s8 dk0 pbias xc07 vdd pmos_lvt nfin=10 m=1 delvtrand={mismatch*0.020/sqrt(10*1)*agauss(0,1,1)}
Nc0on vrep sn0 dk0 vdd pmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Nc0off vss coarse0 dk0 vdd pmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Nc0ip sn0 coarse0 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nc0in sn0 coarse0 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}

Nc1s1 xc11 pbias vdd vdd pmos_lvt nfin=10 m=2 delvtrand={mismatch*0.020/sqrt(10*2)*agauss(0,1,1)}
Nc1s2 xc12 pbias xc11 vdd pmos_lvt nfin=10 m=2 delvtrand={mismatch*0.020/sqrt(10*2)*agauss(0,1,1)}
Nc1s3 xc13 pbias xc12 vdd pmos_lvt nfin=10 m=2 delvtrand={mismatch*0.020/sqrt(10*2)*agauss(0,1,1)}
Nc1s4 xc14 pbias xc13 vdd pmos_lvt nfin=10 m=2 delvtrand={mismatch*0.020/sqrt(10*2)*agauss(0,1,1)}
Nc1s5 xc15 pbias xc14 vdd pmos_lvt nfin=10 m=2 delvtrand={mismatch*0.020/sqrt(10*2)*agauss(0,1,1)}
Nc1s6 xc16 pbias xc15 vdd pmos_lvt nfin=10 m=2 delvtrand={mismatch*0.020/sqrt(10*2)*agauss(0,1,1)}
Nc1s7 xc17 pbias xc16 vdd pmos_lvt nfin=10 m=2 delvtrand={mismatch*0.020/sqrt(10*2)*agauss(0,1,1)}
Nc1s8 dk1 pbias xc17 vdd pmos_lvt nfin=10 m=2 delvtrand={mismatch*0.020/sqrt(10*2)*agauss(0,1,1)}
Nc1on vrep sn1 dk1 vdd pmos_lvt nfin=8 m=2 delvtrand={mismatch*0.020/sqrt(8*2)*agauss(0,1,1)}
Nc1off vss coarse1 dk1 vdd pmos_lvt nfin=3 m=2 delvtrand={mismatch*0.020/sqrt(3*2)*agauss(0,1,1)}
Nc1ip sn1 coarse1 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nc1in sn1 coarse1 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}

Nc2s1 xc21 pbias vdd vdd pmos_lvt nfin=10 m=4 delvtrand={mismatch*0.020/sqrt(10*4)*agauss(0,1,1)}
Nc2s2 xc22 pbias xc21 vdd pmos_lvt nfin=10 m=4 delvtrand={mismatch*0.020/sqrt(10*4)*agauss(0,1,1)}
Nc2s3 xc23 pbias xc22 vdd pmos_lvt nfin=10 m=4 delvtrand={mismatch*0.020/sqrt(10*4)*agauss(0,1,1)}
Nc2s4 xc24 pbias xc23 vdd pmos_lvt nfin=10 m=4 delvtrand={mismatch*0.020/sqrt(10*4)*agauss(0,1,1)}
Nc2s5 xc25 pbias xc24 vdd pmos_lvt nfin=10 m=4 delvtrand={mismatch*0.020/sqrt(10*4)*agauss(0,1,1)}
Nc2s6 xc26 pbias xc25 vdd pmos_lvt nfin=10 m=4 delvtrand={mismatch*0.020/sqrt(10*4)*agauss(0,1,1)}
Nc2s7 xc27 pbias xc26 vdd pmos_lvt nfin=10 m=4 delvtrand={mismatch*0.020/sqrt(10*4)*agauss(0,1,1)}
Nc2s8 dk2 pbias xc27 vdd pmos_lvt nfin=10 m=4 delvtrand={mismatch*0.020/sqrt(10*4)*agauss(0,1,1)}
Nc2on vrep sn2 dk2 vdd pmos_lvt nfin=8 m=4 delvtrand={mismatch*0.020/sqrt(8*4)*agauss(0,1,1)}
Nc2off vss coarse2 dk2 vdd pmos_lvt nfin=3 m=4 delvtrand={mismatch*0.020/sqrt(3*4)*agauss(0,1,1)}
Nc2ip sn2 coarse2 vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nc2in sn2 coarse2 vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}

Nc3s1 xc31 pbias vdd vdd pmos_lvt nfin=10 m=8 delvtrand={mismatch*0.020/sqrt(10*8)*agauss(0,1,1)}
Nc3s2 xc32 pbias xc31 vdd pmos_lvt nfin=10 m=8 delvtrand={mismatch*0.020/sqrt(10*8)*agauss(0,1,1)}
Nc3s3 xc33 pbias xc32 vdd pmos_lvt nfin=10 m=8 delvtrand={mismatch*0.020/sqrt(10*8)*agauss(0,1,1)}
Nc3s4 xc34 pbias xc33 vdd pmos_lvt nfin=10 m=8 delvtrand={mismatch*0.020/sqrt(10*8)*agauss(0,1,1)}
Nc3s5 xc35 pbias xc34 vdd pmos_lvt nfin=10 m=8 delvtrand={mismatch*0.020/sqrt(10*8)*agauss(0,1,1)}
Nc3s6 xc36 pbias xc35 vdd pmos_lvt nfin=10 m=8 delvtrand={mismatch*0.020/sqrt(10*8)*agauss(0,1,1)}
Nc3s7 xc37 pbias xc36 vdd pmos_lvt nfin=10 m=8 delvtrand={mismatch*0.020/sqrt(10*8)*agauss(0,1,1)}
Nc3s8 dk3 pbias xc37 vdd pmos_lvt nfin=10 m=8 delvtrand={mismatch*0.020/sqrt(10*8)*agauss(0,1,1)}
Nc3on vrep sn3 dk3 vdd pmos_lvt nfin=8 m=8 delvtrand={mismatch*0.020/sqrt(8*8)*agauss(0,1,1)}
Nc3off vss coarse3 dk3 vdd pmos_lvt nfin=3 m=8 delvtrand={mismatch*0.020/sqrt(3*8)*agauss(0,1,1)}
Nc3ip sn3 coarse3 vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nc3in sn3 coarse3 vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

Nc4s1 xc41 pbias vdd vdd pmos_lvt nfin=10 m=16 delvtrand={mismatch*0.020/sqrt(10*16)*agauss(0,1,1)}
Nc4s2 xc42 pbias xc41 vdd pmos_lvt nfin=10 m=16 delvtrand={mismatch*0.020/sqrt(10*16)*agauss(0,1,1)}
Nc4s3 xc43 pbias xc42 vdd pmos_lvt nfin=10 m=16 delvtrand={mismatch*0.020/sqrt(10*16)*agauss(0,1,1)}
Nc4s4 xc44 pbias xc43 vdd pmos_lvt nfin=10 m=16 delvtrand={mismatch*0.020/sqrt(10*16)*agauss(0,1,1)}
Nc4s5 xc45 pbias xc44 vdd pmos_lvt nfin=10 m=16 delvtrand={mismatch*0.020/sqrt(10*16)*agauss(0,1,1)}
Nc4s6 xc46 pbias xc45 vdd pmos_lvt nfin=10 m=16 delvtrand={mismatch*0.020/sqrt(10*16)*agauss(0,1,1)}
Nc4s7 xc47 pbias xc46 vdd pmos_lvt nfin=10 m=16 delvtrand={mismatch*0.020/sqrt(10*16)*agauss(0,1,1)}
Nc4s8 dk4 pbias xc47 vdd pmos_lvt nfin=10 m=16 delvtrand={mismatch*0.020/sqrt(10*16)*agauss(0,1,1)}
Nc4on vrep sn4 dk4 vdd pmos_lvt nfin=8 m=16 delvtrand={mismatch*0.020/sqrt(8*16)*agauss(0,1,1)}
Nc4off vss coarse4 dk4 vdd pmos_lvt nfin=3 m=16 delvtrand={mismatch*0.020/sqrt(3*16)*agauss(0,1,1)}
Nc4ip sn4 coarse4 vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nc4in sn4 coarse4 vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* fine leg on pfine
Nf1 xf1 pfine vdd vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}
Nf2 xf2 pfine xf1 vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}
Nf3 xf3 pfine xf2 vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}
Nf4 xf4 pfine xf3 vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}
Nf5 xf5 pfine xf4 vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}
Nf6 xf6 pfine xf5 vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}
Nf7 xf7 pfine xf6 vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}
Nf8 vrep pfine xf7 vdd pmos_lvt nfin=10 m=7 delvtrand={mismatch*0.020/sqrt(10*7)*agauss(0,1,1)}

* trim: the ring's own code steps from a full-size dac, a quarter of each into vrep;
* the sign sink has 8 fins for the quarter of 34, 6 % short of it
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
Ntp1 xtp tsum vdd vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Ntp2 tsum tsum xtp vdd pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nto1 xto tsum vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nto2 vrep tsum xto vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Ntn xtn ntrim vss vss nmos_lvt nfin=8 m=1 delvtrand={mismatch*0.020/sqrt(8*1)*agauss(0,1,1)}
Ntns vrep trim5 xtn vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

* replica stages, a quarter of ring_stage with its switches held off for their drain load;
* a, b and c stand for ring B's stages 2, 3 and 1, so c's output cp falls half a ring period
* after outp rises and rises half a period after outp falls
* stage a, as ring stage 2 on outn and outp
Nampp1 axpp outn vrep vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nampp2 an outn axpp vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Namnp2 an outn axnp vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Namnp1 axnp outn vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nampn1 axpn outp vrep vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nampn2 ap outp axpn vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Namnn2 ap outp axnn vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Namnn1 axnn outp vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nalpp1 axlpp ap vrep vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nalpp2 an ap axlpp vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nalnp2 an ap axlnp vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nalnp1 axlnp ap vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nalpn1 axlpn an vrep vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nalpn2 ap an axlpn vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nalnn2 ap an axlnn vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nalnn1 axlnn an vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Naip an vss vss vss nmos_lvt nfin=32 m=1 delvtrand={mismatch*0.020/sqrt(32*1)*agauss(0,1,1)}
Nain ap vss vrep vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}

* stage b, as ring stage 3
Nbmpp1 bxpp ap vrep vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nbmpp2 bp ap bxpp vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nbmnp2 bp ap bxnp vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nbmnp1 bxnp ap vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nbmpn1 bxpn an vrep vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nbmpn2 bn an bxpn vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nbmnn2 bn an bxnn vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nbmnn1 bxnn an vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nblpp1 bxlpp bn vrep vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nblpp2 bp bn bxlpp vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nblnp2 bp bn bxlnp vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nblnp1 bxlnp bn vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nblpn1 bxlpn bp vrep vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nblpn2 bn bp bxlpn vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nblnn2 bn bp bxlnn vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nblnn1 bxlnn bp vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nbip bp vss vss vss nmos_lvt nfin=32 m=1 delvtrand={mismatch*0.020/sqrt(32*1)*agauss(0,1,1)}
Nbin bn vss vrep vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}

* stage c, as ring stage 1
Ncmpp1 cxpp bp vrep vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ncmpp2 cp bp cxpp vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ncmnp2 cp bp cxnp vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ncmnp1 cxnp bp vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ncmpn1 cxpn bn vrep vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ncmpn2 cn bn cxpn vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ncmnn2 cn bn cxnn vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ncmnn1 cxnn bn vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nclpp1 cxlpp cn vrep vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nclpp2 cp cn cxlpp vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nclnp2 cp cn cxlnp vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nclnp1 cxlnp cn vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nclpn1 cxlpn cp vrep vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nclpn2 cn cp cxlpn vrep pmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nclnn2 cn cp cxlnn vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Nclnn1 cxlnn cp vss vss nmos_lvt nfin=16 m=1 delvtrand={mismatch*0.020/sqrt(16*1)*agauss(0,1,1)}
Ncip cp vss vss vss nmos_lvt nfin=32 m=1 delvtrand={mismatch*0.020/sqrt(32*1)*agauss(0,1,1)}
Ncin cn vss vrep vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}

* gate load of a quarter of ring stage 2's input on cp and cn, the load that stage c drives in the
* ring; plain gates with their channels on vrep and vss, as inverters would add their own switching
* current to vrep and slow the replica
Ndpp1 vrep cn vrep vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ndpp2 vrep cn vrep vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ndpn2 vss cn vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ndpn1 vss cn vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ndnp1 vrep cp vrep vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ndnp2 vrep cp vrep vrep pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ndnn2 vss cp vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Ndnn1 vss cp vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}

* the rest of outp's and outn's load, in part: a quarter of the buffer's 16 pMOS fins and of the
* flop's 7 and this arbiter's 6 on outp, less the arbiter's full 6 on cp, and a gate load that stands
* for the quarter of stage a's input (4 devices of 64 fins) but is cut to 4 devices of 5 fins; that
* centres the race at N = 20, where the pulse slows the replica by 3 to 6 ps through ring B's
* vring and outn and lengthens outp's low time at zero error by 1.5 to 4 ps, but not at N = 14 or
* 24, where the two differ by up to 6 ps
Nmpp1 vrep cp vrep vrep pmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nmpp2 vrep cp vrep vrep pmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nmpn2 vss cp vss vss nmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nmpn1 vss cp vss vss nmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nmpb vdd cp vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nmnp1 vrep cn vrep vrep pmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nmnp2 vrep cn vrep vrep pmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nmnn2 vss cn vss vss nmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nmnn1 vss cn vss vss nmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}
Nmnb vdd cn vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* arbiter
* reset while smp is high, that is while the pulse runs and both inputs are low
Nrst_p rstb smp vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nrst_n rstb smp vss vss nmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
* skewed inverters take the 0 to vring inputs, threshold 0.24 to 0.27 V, below the top of the swing;
* alike on both sides
Nia_p1 ia_x1 outp vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nia_p2 ia_x2 outp ia_x1 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nia_p3 ia outp ia_x2 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nia_n ia outp vss vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Nib_p1 ib_x1 cp vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nib_p2 ib_x2 cp ib_x1 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nib_p3 ib cp ib_x2 vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nib_n ib cp vss vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
* sticky latches, s set by the first rise after the reset and held to the next pulse
Nsa_p1 sa ia vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nsa_p2 sa ra vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nsa_n2 sa ia sa_x vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nsa_n1 sa_x ra vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nra_p1 ra rstb vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nra_p2 ra sa vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nra_n2 ra rstb ra_x vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nra_n1 ra_x sa vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nsb_p1 sb ib vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nsb_p2 sb rb vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nsb_n2 sb ib sb_x vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nsb_n1 sb_x rb vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nrb_p1 rb rstb vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nrb_p2 rb sb vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nrb_n2 rb rstb rb_x vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nrb_n1 rb_x sb vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
* mutual exclusion, g low on the side that was set first; 2 and 4 fins resolve a tie in a few ps
Nga_p1 ga sa vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nga_p2 ga gb vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nga_n2 ga sa ga_x vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nga_n1 ga_x gb vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Ngb_p1 gb sb vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ngb_p2 gb ga vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Ngb_n2 gb sb gb_x vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Ngb_n1 gb_x ga vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
* output latch, set when outp rose first (ring B slow), cleared when cp did, held through the reset
Nqa_p1 qa ga vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nqa_p2 qa qb vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nqa_n2 qa ga qa_x vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nqa_n1 qa_x qb vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nqb_p1 qb gb vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nqb_p2 qb qa vdd vdd pmos_lvt nfin=1 m=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Nqb_n2 qb gb qb_x vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nqb_n1 qb_x qa vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
* output, late high for a slow ring B as the track flop gives it
Nout_p late qb vdd vdd pmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
Nout_n late qb vss vss nmos_lvt nfin=2 m=1 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}

* replica nets carry a quarter of the 1 fF of each ring net and of vring, and cp and cn a quarter of
* the 2 fF of outp and outn, the local 0.15 fF included
Cw_vrep vrep vss {0.25f*wirescale}
Cw_ap ap vss {0.25f*wirescale}
Cw_an an vss {0.25f*wirescale}
Cw_bp bp vss {0.25f*wirescale}
Cw_bn bn vss {0.25f*wirescale}
Cw_cp cp vss {0.5f*wirescale}
Cw_cn cn vss {0.5f*wirescale}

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
Cw_axpp axpp vss {0.15f*wirescale}
Cw_axnp axnp vss {0.15f*wirescale}
Cw_axpn axpn vss {0.15f*wirescale}
Cw_axnn axnn vss {0.15f*wirescale}
Cw_axlpp axlpp vss {0.15f*wirescale}
Cw_axlnp axlnp vss {0.15f*wirescale}
Cw_axlpn axlpn vss {0.15f*wirescale}
Cw_axlnn axlnn vss {0.15f*wirescale}
Cw_bxpp bxpp vss {0.15f*wirescale}
Cw_bxnp bxnp vss {0.15f*wirescale}
Cw_bxpn bxpn vss {0.15f*wirescale}
Cw_bxnn bxnn vss {0.15f*wirescale}
Cw_bxlpp bxlpp vss {0.15f*wirescale}
Cw_bxlnp bxlnp vss {0.15f*wirescale}
Cw_bxlpn bxlpn vss {0.15f*wirescale}
Cw_bxlnn bxlnn vss {0.15f*wirescale}
Cw_cxpp cxpp vss {0.15f*wirescale}
Cw_cxnp cxnp vss {0.15f*wirescale}
Cw_cxpn cxpn vss {0.15f*wirescale}
Cw_cxnn cxnn vss {0.15f*wirescale}
Cw_cxlpp cxlpp vss {0.15f*wirescale}
Cw_cxlnp cxlnp vss {0.15f*wirescale}
Cw_cxlpn cxlpn vss {0.15f*wirescale}
Cw_cxlnn cxlnn vss {0.15f*wirescale}
Cw_ia_x1 ia_x1 vss {0.15f*wirescale}
Cw_ia_x2 ia_x2 vss {0.15f*wirescale}
Cw_ib_x1 ib_x1 vss {0.15f*wirescale}
Cw_ib_x2 ib_x2 vss {0.15f*wirescale}
Cw_ia ia vss {0.15f*wirescale}
Cw_sa sa vss {0.15f*wirescale}
Cw_ra ra vss {0.15f*wirescale}
Cw_sa_x sa_x vss {0.15f*wirescale}
Cw_ra_x ra_x vss {0.15f*wirescale}
Cw_ib ib vss {0.15f*wirescale}
Cw_sb sb vss {0.15f*wirescale}
Cw_rb rb vss {0.15f*wirescale}
Cw_sb_x sb_x vss {0.15f*wirescale}
Cw_rb_x rb_x vss {0.15f*wirescale}
Cw_ga ga vss {0.15f*wirescale}
Cw_ga_x ga_x vss {0.15f*wirescale}
Cw_gb gb vss {0.15f*wirescale}
Cw_gb_x gb_x vss {0.15f*wirescale}
Cw_qa qa vss {0.15f*wirescale}
Cw_qa_x qa_x vss {0.15f*wirescale}
Cw_qb qb vss {0.15f*wirescale}
Cw_qb_x qb_x vss {0.15f*wirescale}
Cw_rstb rstb vss {0.15f*wirescale}
.ends
