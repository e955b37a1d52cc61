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

* cross-coupled latch, stacks of two of 64 fins: the former gate load at a quarter of its strength,
* which quarters its share of the frequency spread between the rings
Nlpp1 xlpp outn vring vring pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nlpp2 outp outn xlpp vring pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nlnp2 outp outn xlnp vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nlnp1 xlnp outn vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nlpn1 xlpn outp vring vring pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nlpn2 outn outp xlpn vring pmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nlnn2 outn outp xlnn vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}
Nlnn1 xlnn outp vss vss nmos_lvt nfin=32 m=2 delvtrand={mismatch*0.020/sqrt(32*2)*agauss(0,1,1)}

* injection switches, outp to vss and outn up to vring, each sized to overpower its
* side's inverter and latch within the pulse at ss; the pull-up has only vdd - vring of drive
Nip outp injp vss vss nmos_lvt nfin=32 m=4 delvtrand={mismatch*0.020/sqrt(32*4)*agauss(0,1,1)}
Nin outn injn vring vss nmos_lvt nfin=32 m=8 delvtrand={mismatch*0.020/sqrt(32*8)*agauss(0,1,1)}

* wire loads
Cw_xpp xpp vss {0.15f*wirescale}
Cw_xnp xnp vss {0.15f*wirescale}
Cw_xpn xpn vss {0.15f*wirescale}
Cw_xnn xnn vss {0.15f*wirescale}
Cw_xlpp xlpp vss {0.15f*wirescale}
Cw_xlnp xlnp vss {0.15f*wirescale}
Cw_xlpn xlpn vss {0.15f*wirescale}
Cw_xlnn xlnn vss {0.15f*wirescale}
.ends
