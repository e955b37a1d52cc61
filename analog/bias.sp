* bias
.subckt bias iref pbias nbias vdd vss

* input diode, one unit
Nri1 xri iref vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nri2 iref iref xri vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}

* nbias diode, two units to lower the line impedance
Nrn1 xrn iref vdd vdd pmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nrn2 nbias iref xrn vdd pmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nbn2 nbias nbias xbn vss nmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nbn1 xbn nbias vss vss nmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}

* pbias diode, two units
Nrp1 xrp nbias vss vss nmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nrp2 pbias nbias xrp vss nmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nbp2 pbias pbias xbp vdd pmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nbp1 xbp pbias vdd vdd pmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}

* wire loads
Cw_xri xri vss {0.15f*wirescale}
Cw_xrn xrn vss {0.15f*wirescale}
Cw_xbn xbn vss {0.15f*wirescale}
Cw_xrp xrp vss {0.15f*wirescale}
Cw_xbp xbp vss {0.15f*wirescale}
.ends
