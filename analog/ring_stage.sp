* ring_stage
.subckt ring_stage inp inn outp outn injp injn vring vss

* inverters, two-device stacks of 256 fins: stage mismatch budget and 1 mA a ring at 5 GHz
Nmpp1 xpp inp vring vring pmos_lvt nfin=32 m=8 delvtrand={mismatch*0.020/sqrt(32*8)*agauss(0,1,1)}
Nmpp2 outp inp xpp vring pmos_lvt nfin=32 m=8 delvtrand={mismatch*0.020/sqrt(32*8)*agauss(0,1,1)}
Nmnp2 outp inp xnp vss nmos_lvt nfin=32 m=8 delvtrand={mismatch*0.020/sqrt(32*8)*agauss(0,1,1)}
Nmnp1 xnp inp vss vss nmos_lvt nfin=32 m=8 delvtrand={mismatch*0.020/sqrt(32*8)*agauss(0,1,1)}
Nmpn1 xpn inn vring vring pmos_lvt nfin=32 m=8 delvtrand={mismatch*0.020/sqrt(32*8)*agauss(0,1,1)}
Nmpn2 outn inn xpn vring pmos_lvt nfin=32 m=8 delvtrand={mismatch*0.020/sqrt(32*8)*agauss(0,1,1)}
Nmnn2 outn inn xnn vss nmos_lvt nfin=32 m=8 delvtrand={mismatch*0.020/sqrt(32*8)*agauss(0,1,1)}
Nmnn1 xnn inn vss vss nmos_lvt nfin=32 m=8 delvtrand={mismatch*0.020/sqrt(32*8)*agauss(0,1,1)}

* cross-coupled latch, half the inverter fins
Nlpp outp outn vring vring pmos_lvt nfin=32 m=4 delvtrand={mismatch*0.020/sqrt(32*4)*agauss(0,1,1)}
Nlnp outp outn vss vss nmos_lvt nfin=32 m=4 delvtrand={mismatch*0.020/sqrt(32*4)*agauss(0,1,1)}
Nlpn outn outp vring vring pmos_lvt nfin=32 m=4 delvtrand={mismatch*0.020/sqrt(32*4)*agauss(0,1,1)}
Nlnn outn outp vss vss nmos_lvt nfin=32 m=4 delvtrand={mismatch*0.020/sqrt(32*4)*agauss(0,1,1)}

* injection switches, outp to vss and outn up to vring, each sized to overpower its
* side's inverter and latch within the pulse at ss; the pull-up has only vdd - vring of drive
Nip outp injp vss vss nmos_lvt nfin=32 m=4 delvtrand={mismatch*0.020/sqrt(32*4)*agauss(0,1,1)}
Nin outn injn vring vss nmos_lvt nfin=32 m=8 delvtrand={mismatch*0.020/sqrt(32*8)*agauss(0,1,1)}

* wire loads
Cw_xpp xpp vss {0.15f*wirescale}
Cw_xnp xnp vss {0.15f*wirescale}
Cw_xpn xpn vss {0.15f*wirescale}
Cw_xnn xnn vss {0.15f*wirescale}
.ends
