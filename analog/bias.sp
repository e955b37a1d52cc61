* bias
.subckt bias iref pbias nbias vdd vss

* input diode in weak inversion, the reference of the ptat legs
Nri iref iref vdd vdd pmos_lvt nfin=16 m=6 delvtrand={mismatch*0.020/sqrt(16*6)*agauss(0,1,1)}

* fixed share, 18 uA
* ptat share, 19 uA at 25 C: four times the input diode's fins, with the difference of their gate voltages across rpt
Nrf nbias iref vdd vdd pmos_lvt nfin=16 m=5 delvtrand={mismatch*0.020/sqrt(16*5)*agauss(0,1,1)}
Nrt nbias iref xrt vdd pmos_lvt nfin=16 m=24 delvtrand={mismatch*0.020/sqrt(16*24)*agauss(0,1,1)}
Rpt vdd xrt {2.4k*rscale}

* nbias diode, two units to lower the line impedance
Nbn2 nbias nbias xbn vss nmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nbn1 xbn nbias vss vss nmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}

* the same two shares into a diode at a quarter of the unit density
* its mirror into pbias then stays saturated with only pbias, 0.2 V at ss, across it
Nrf2 nloc iref vdd vdd pmos_lvt nfin=16 m=5 delvtrand={mismatch*0.020/sqrt(16*5)*agauss(0,1,1)}
Nrt2 nloc iref xrt2 vdd pmos_lvt nfin=16 m=24 delvtrand={mismatch*0.020/sqrt(16*24)*agauss(0,1,1)}
Rpt2 vdd xrt2 {2.4k*rscale}
Nln2 nloc nloc xln vss nmos_lvt nfin=16 m=2 delvtrand={mismatch*0.020/sqrt(16*2)*agauss(0,1,1)}
Nln1 xln nloc vss vss nmos_lvt nfin=16 m=2 delvtrand={mismatch*0.020/sqrt(16*2)*agauss(0,1,1)}

* pbias diode, two units
Nrp1 xrp nloc vss vss nmos_lvt nfin=16 m=2 delvtrand={mismatch*0.020/sqrt(16*2)*agauss(0,1,1)}
Nrp2 pbias nloc xrp vss nmos_lvt nfin=16 m=2 delvtrand={mismatch*0.020/sqrt(16*2)*agauss(0,1,1)}
Nbp2 pbias pbias xbp vdd pmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}
Nbp1 xbp pbias vdd vdd pmos_lvt nfin=4 m=2 delvtrand={mismatch*0.020/sqrt(4*2)*agauss(0,1,1)}

* wire loads
Cw_xrt xrt vss {0.15f*wirescale}
Cw_xrt2 xrt2 vss {0.15f*wirescale}
Cw_nloc nloc vss {0.15f*wirescale}
Cw_xln xln vss {0.15f*wirescale}
Cw_xbn xbn vss {0.15f*wirescale}
Cw_xrp xrp vss {0.15f*wirescale}
Cw_xbp xbp vss {0.15f*wirescale}
.ends
