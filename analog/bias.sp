* bias
.subckt bias iref pbias nbias vdd vss

* input diode in weak inversion, the reference of the ptat core
Nri iref iref vdd vdd pmos_lvt nfin=16 m=6 delvtrand={mismatch*0.020/sqrt(16*6)*agauss(0,1,1)}

* fixed share of the nbias diode current, 25 uA
Nrf nbias iref vdd vdd pmos_lvt nfin=16 m=7 delvtrand={mismatch*0.020/sqrt(16*7)*agauss(0,1,1)}

* ptat share, 16 uA at 25 C: four times the input diode's fins, with the difference of their gate voltages across rpt
* rising 23 % from 0 to 100 C, so the nbias diode current rises 12 %
Nrt nbias iref xrt vdd pmos_lvt nfin=16 m=24 delvtrand={mismatch*0.020/sqrt(16*24)*agauss(0,1,1)}
Rpt vdd xrt {3k*rscale}

* nbias diode, two units to lower the line impedance
Nbn2 nbias nbias xbn vss nmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nbn1 xbn nbias vss vss nmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}

* pbias diode, two units
Nrp1 xrp nbias vss vss nmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nrp2 pbias nbias xrp vss nmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nbp2 pbias pbias xbp vdd pmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nbp1 xbp pbias vdd vdd pmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}

* wire loads
Cw_xrt xrt vss {0.15f*wirescale}
Cw_xbn xbn vss {0.15f*wirescale}
Cw_xrp xrp vss {0.15f*wirescale}
Cw_xbp xbp vss {0.15f*wirescale}
.ends
