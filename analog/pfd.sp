* pfd
.subckt pfd ref div hold up upb dn dnb vdd vss

* reference flop
Nrf1 rfs rst vdd vdd pmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)} $ series reset pmos keeps reset off the precharge
Nrf2 rfa ref rfs vdd pmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)} $ three fins in the flops and more in the reset, so the wire loads weigh little
Nrf3 rfa rst vss vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Nrf4 rfb rfa vdd vdd pmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Nrf5 rfb ref rfn vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Nrf6 rfn rfa vss vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Nrf7 up rfb vdd vdd pmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)} $ drives a steering gate and the reset nand
Nrf8 up rfb vss vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Nrf9 upb up vdd vdd pmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)} $ drives a steering gate
Nrf10 upb up vss vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}

* divider flop
Ndv1 dvs rst vdd vdd pmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Ndv2 dva div dvs vdd pmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Ndv3 dva rst vss vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Ndv4 dvb dva vdd vdd pmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Ndv5 dvb div dvn vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Ndv6 dvn dva vss vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Ndv7 dn dvb vdd vdd pmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Ndv8 dn dvb vss vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Ndv9 dnb dn vdd vdd pmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}
Ndv10 dnb dn vss vss nmos_lvt nfin=3 m=1 delvtrand={mismatch*0.020/sqrt(3*1)*agauss(0,1,1)}

* reset, held by hold
Nr1 both up vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)} $ the nand, inverter and nor set the 27 to 47 ps reset pulse
Nr2 both dn vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nr3 both up rs vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nr4 rs dn vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nr5 rd1 both vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nr6 rd1 both vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nr11 rn hold vdd vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nr12 rstb rd1 rn vdd pmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nr13 rstb rd1 vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nr14 rstb hold vss vss nmos_lvt nfin=4 m=1 delvtrand={mismatch*0.020/sqrt(4*1)*agauss(0,1,1)}
Nr15 rst rstb vdd vdd pmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)} $ drives four flop gates
Nr16 rst rstb vss vss nmos_lvt nfin=5 m=1 delvtrand={mismatch*0.020/sqrt(5*1)*agauss(0,1,1)}

* wire loads
Cw_rfs rfs vss {0.15f*wirescale}
Cw_rst rst vss {0.15f*wirescale}
Cw_rfa rfa vss {0.15f*wirescale}
Cw_rfb rfb vss {0.15f*wirescale}
Cw_rfn rfn vss {0.15f*wirescale}
Cw_dvs dvs vss {0.15f*wirescale}
Cw_dva dva vss {0.15f*wirescale}
Cw_dvb dvb vss {0.15f*wirescale}
Cw_dvn dvn vss {0.15f*wirescale}
Cw_both both vss {0.15f*wirescale}
Cw_rs rs vss {0.15f*wirescale}
Cw_rd1 rd1 vss {0.15f*wirescale}
Cw_rn rn vss {0.15f*wirescale}
Cw_rstb rstb vss {0.15f*wirescale}
.ends pfd
